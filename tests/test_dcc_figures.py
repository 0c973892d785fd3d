import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import dcc_figures  # noqa: E402

SWEEP = (0, 1, 7, 8, 15, 16, 31, 32, 33, 47, 48, 62, 63)
RISE_PS = 650.0
FALL_PS = 400.0
STEP_PS = 9.0


# KNOWN EDGES
# The falling edge moves STEP_PS a code from FALL_PS at code 0, plus any extra move given for a
# code, which carries on to every higher code. The rising edge stands at RISE_PS plus its own
# shifts, given the same way.
def edge_lines(fall_extra=None, rise_extra=None, codes=SWEEP, swap=False, second_offset=0.0, second_move=None):
    fall_extra = fall_extra or {}
    rise_extra = rise_extra or {}
    lines = []
    for code in codes:
        fall = FALL_PS + STEP_PS * code + sum(value for step, value in fall_extra.items() if step <= code)
        rise = RISE_PS + sum(value for step, value in rise_extra.items() if step <= code)
        if swap:
            rise, fall = fall, rise
        moved = second_offset + (second_move if second_move and code >= second_move[0] else (0, 0.0))[1]
        lines.append(f"edge {code} {rise + second_offset:.3f} {fall + moved:.3f} {rise:.3f} {fall:.3f}")
    lines.append(f"swept {len(codes)}")
    return lines


# KNOWN HOST
# Each reference duty settles on the given code after six trials of a true bisection whose
# decisions read high above that code, and its settled run gives the tap duties.
def host_lines(settled=None, taps=None):
    settled = settled or {0.4: 60, 0.5: 33, 0.6: 5}
    taps = taps or {}
    lines = []
    for duty, target in settled.items():
        lower, upper = 0, 63
        duties = " ".join(f"{value:.5f}" for value in taps.get(duty, [0.5] * 8))
        for _ in range(6):
            code = (lower + upper + 1) // 2
            decision = 1 if code > target else 0
            lines.append(f"trial {duty} {code} {decision} {duties}")
            if decision:
                upper = code - 1
            else:
                lower = code
        lines.append(f"settled {duty} {lower} 0 {duties}")
    return lines


def table(**options):
    host = options.pop("host", None)
    return "\n".join(["lock 7 47"] + edge_lines(**options) + (host if host is not None else host_lines()) + ["done"])


def figures(text):
    lines = dcc_figures.figures(text)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# SWEEP FIGURES
def test_uniform_steps():
    result = figures(table())
    assert result["range_ps"] == pytest.approx(31 * STEP_PS)
    assert result["range_down_ps"] == pytest.approx(32 * STEP_PS)
    assert result["step_ps"] == pytest.approx(STEP_PS)
    assert result["rise_shift_ps"] == pytest.approx(0.0)
    assert result["lock_code"] == 7 * 64 + 47


def test_range_is_the_shorter_way_in_both_orders():
    shorter_down = figures(table(fall_extra={16: -40.0}))
    assert shorter_down["range_ps"] == pytest.approx(32 * STEP_PS - 40.0)
    shorter_up = figures(table(fall_extra={48: -40.0}))
    assert shorter_up["range_ps"] == pytest.approx(31 * STEP_PS - 40.0)


def test_largest_step_in_both_orders():
    early = figures(table(fall_extra={1: 3.0, 48: 1.0}))
    late = figures(table(fall_extra={1: 1.0, 48: 3.0}))
    assert early["step_ps"] == pytest.approx(STEP_PS + 3.0)
    assert late["step_ps"] == pytest.approx(STEP_PS + 3.0)
    assert early["step_least_ps"] == pytest.approx(STEP_PS)


def test_step_doubled_is_seen():
    wide = figures(table(fall_extra={code: STEP_PS for code in range(1, 64)}))
    assert wide["step_ps"] == pytest.approx(2 * STEP_PS)
    assert wide["range_ps"] == pytest.approx(2 * 31 * STEP_PS)


def test_rise_shift_either_sign_and_order():
    up = figures(table(rise_extra={32: 1.5, 8: 0.5}))
    down = figures(table(rise_extra={32: 0.5, 8: -1.5}))
    assert up["rise_shift_ps"] == pytest.approx(1.5)
    assert down["rise_shift_ps"] == pytest.approx(1.5)


def test_swapped_edges_fail():
    # A table with rise and fall exchanged has a falling edge that stands still, so no range.
    with pytest.raises(dcc_figures.TableError):
        figures(table(swap=True))


def test_wrong_sign_fails():
    falling = edge_lines(fall_extra={code: -2 * STEP_PS for code in range(1, 64)})
    with pytest.raises(dcc_figures.TableError):
        figures("\n".join(["lock 7 47"] + falling + host_lines() + ["done"]))


def test_common_drift_between_cycles_is_taken():
    # Every edge 10 ps earlier on the second cycle, as vbn and vbp settle, moves no figure.
    result = figures(table(second_offset=-10.0))
    assert result["step_ps"] == pytest.approx(STEP_PS)
    assert result["range_ps"] == pytest.approx(31 * STEP_PS)


def test_unsettled_move_fails():
    with pytest.raises(dcc_figures.TableError):
        figures(table(second_move=(16, 0.8)))


# HOST FIGURES
def test_duty_error_known_answer():
    taps = {0.4: [0.5] * 7 + [0.508], 0.5: [0.497] + [0.5] * 7, 0.6: [0.5] * 8}
    result = figures(table(host=host_lines(taps=taps)))
    assert result["duty_error_pct"] == pytest.approx(0.8)
    assert result["duty_error_40_pct"] == pytest.approx(0.8)
    assert result["duty_error_50_pct"] == pytest.approx(0.3)
    assert result["settled_code_40"] == 60
    assert result["settled_code_60"] == 5


def test_duty_error_worst_in_both_orders():
    low_first = {0.4: [0.49] * 8, 0.5: [0.5] * 8, 0.6: [0.515] * 8}
    high_first = {0.4: [0.515] * 8, 0.5: [0.5] * 8, 0.6: [0.49] * 8}
    assert figures(table(host=host_lines(taps=low_first)))["duty_error_pct"] == pytest.approx(1.5)
    assert figures(table(host=host_lines(taps=high_first)))["duty_error_pct"] == pytest.approx(1.5)


def test_settled_code_against_trials_fails():
    lines = host_lines()
    lines[6] = lines[6].replace("settled 0.4 60", "settled 0.4 59")
    with pytest.raises(dcc_figures.TableError):
        figures(table(host=lines))


# MISSING OR GARBLED
@pytest.mark.parametrize("drop", ["edge 0 ", "edge 32 ", "edge 63 ", "settled 0.5", "trial 0.6", "done", "lock"])
def test_missing_line_fails(drop):
    text = "\n".join(line for line in table().splitlines() if not line.startswith(drop))
    with pytest.raises(dcc_figures.TableError):
        figures(text)


def test_incomplete_run_fails():
    with pytest.raises(dcc_figures.TableError):
        figures("incomplete run")


def test_garbled_number_fails():
    text = table().replace("edge 16 ", "edge 16 nan ", 1)
    with pytest.raises(dcc_figures.TableError):
        figures(text)


def test_no_adjacent_codes_fails():
    with pytest.raises(dcc_figures.TableError):
        figures(table(codes=(0, 32, 63)))


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert dcc_figures.main(["dcc_figures"]) == 1
    assert "dcc_figures" in capsys.readouterr().err
