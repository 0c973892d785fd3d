import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import spacing_figures  # noqa: E402

PERIOD = 2500.0
SPACING = PERIOD / 8
LOCK = (4, 51)
SEARCH = {(8, 32): "1987.79", (5, 32): "2462.46", (4, 51): "2507.43", (4, 52): "2499.08"}


# KNOWN EDGES
# Taps rise T/8 apart from 700 ps and fall 20 ps after their rise, plus an error on each spacing
# (index k between P(k) and P(k+1)) that carries on to every later tap, and a shift of one tap in
# one cycle.
def edge_lines(rise_gap=None, fall_gap=None, cycle_error=None):
    rise_gap = rise_gap or {}
    fall_gap = fall_gap or {}
    cycle_error = cycle_error or {}
    lines = []
    for tap in range(9):
        rise_offset = sum(rise_gap.get(gap, 0.0) for gap in range(tap))
        fall_offset = sum(fall_gap.get(gap, 0.0) for gap in range(tap))
        rises, falls = [], []
        for cycle in range(spacing_figures.CYCLES):
            shift = cycle_error.get((tap, cycle), 0.0)
            rises.append(700.0 + SPACING * tap + rise_offset + shift)
            falls.append(720.0 + SPACING * tap + fall_offset + shift)
        lines.append("rise %d %s" % (tap, " ".join(f"{value:.3f}" for value in rises)))
        lines.append("fall %d %s" % (tap, " ".join(f"{value:.3f}" for value in falls)))
    return lines


def clock_line(code, delay):
    if delay == "missing":
        return f"clock {code[0]} {code[1]} missing"
    return f"clock {code[0]} {code[1]} {delay} {float(delay) - 2500.0:.6g}"


def table(lock=LOCK, search=None, period=PERIOD, edges=None):
    search = SEARCH if search is None else search
    lines = [f"lock {lock[0]} {lock[1]}"]
    lines += [clock_line(code, delay) for code, delay in search.items()]
    lines.append(f"period {period}")
    lines += edge_lines() if edges is None else edges
    return "\n".join(lines) + "\n"


def parse(lines):
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def figures(**keywords):
    return parse(spacing_figures.figures(table(**keywords)))


# SPACING
def test_even_taps_have_no_error():
    values = figures()
    assert values["adjacent_error_ps"] == [0.0]
    assert values["rising_spacing_error_ps"] == [0.0] * 8
    assert values["falling_spacing_error_ps"] == [0.0] * 8
    assert values["p8_p0_ps"] == [pytest.approx(PERIOD, abs=0.01)]


def test_known_errors_with_their_signs_and_edges():
    # P3 rises 6 ps late, and P6 falls 4.5 ps early
    values = figures(edges=edge_lines(rise_gap={2: 6.0, 3: -6.0}, fall_gap={5: -4.5, 6: 4.5}))
    assert values["rising_spacing_error_ps"] == pytest.approx([0, 0, 6, -6, 0, 0, 0, 0], abs=0.01)
    assert values["falling_spacing_error_ps"] == pytest.approx([0, 0, 0, 0, 0, -4.5, 4.5, 0], abs=0.01)
    assert values["rising_error_ps"] == [pytest.approx(6.0, abs=0.01)]
    assert values["falling_error_ps"] == [pytest.approx(4.5, abs=0.01)]
    assert values["adjacent_error_ps"] == [pytest.approx(6.0, abs=0.01)]


def test_spacing_is_held_to_the_measured_period():
    values = figures(period=2510.0)
    assert values["rising_spacing_error_ps"] == pytest.approx([-1.25] * 8, abs=0.01)
    assert values["adjacent_error_ps"] == [pytest.approx(1.25, abs=0.01)]


def test_spacing_is_averaged_over_the_cycles():
    # P5 is 6 ps late in one cycle of three: 2 ps on its spacings, not 6 and not the last cycle's 0
    values = figures(edges=edge_lines(cycle_error={(5, 1): 6.0}))
    assert values["rising_spacing_error_ps"][4:6] == pytest.approx([2.0, -2.0], abs=0.01)
    assert values["falling_spacing_error_ps"][4:6] == pytest.approx([2.0, -2.0], abs=0.01)
    assert values["adjacent_error_ps"] == [pytest.approx(2.0, abs=0.01)]


def test_span_is_p8_less_p0_on_rising_edges():
    values = figures(edges=edge_lines(rise_gap={0: 1.0, 7: 3.0}, fall_gap={7: 6.0}))
    assert values["p8_p0_ps"] == [pytest.approx(PERIOD + 4.0, abs=0.01)]


@pytest.mark.parametrize("rising, falling", [(7.0, 3.0), (3.0, 7.0)])
def test_worst_of_rising_and_falling_either_way(rising, falling):
    values = figures(edges=edge_lines(rise_gap={2: rising, 3: -rising}, fall_gap={6: falling, 7: -falling}))
    assert values["rising_error_ps"] == [pytest.approx(rising, abs=0.01)]
    assert values["falling_error_ps"] == [pytest.approx(falling, abs=0.01)]
    assert values["adjacent_error_ps"] == [pytest.approx(max(rising, falling), abs=0.01)]


@pytest.mark.parametrize("first, second", [(5.0, -9.0), (-9.0, 5.0)])
def test_worst_spacing_takes_the_size_of_either_sign(first, second):
    values = figures(edges=edge_lines(fall_gap={1: first, 5: second}))
    assert values["falling_spacing_error_ps"][1] == pytest.approx(first, abs=0.01)
    assert values["falling_spacing_error_ps"][5] == pytest.approx(second, abs=0.01)
    assert values["falling_error_ps"] == [pytest.approx(9.0, abs=0.01)]
    assert values["adjacent_error_ps"] == [pytest.approx(9.0, abs=0.01)]


@pytest.mark.parametrize("errors", [{1: 4.0, 4: -4.0, 5: 11.0, 6: -11.0}, {1: 11.0, 4: -11.0, 5: 4.0, 6: -4.0}])
def test_worst_of_several_spacings_either_order(errors):
    values = figures(edges=edge_lines(rise_gap=errors))
    assert values["rising_error_ps"] == [pytest.approx(11.0, abs=0.01)]


# HALF PERIOD
def test_half_period_error_is_p4_less_p0_less_half_the_period():
    assert figures()["half_period_error_ps"] == [0.0]
    values = figures(edges=edge_lines(rise_gap={3: 7.0, 4: -7.0}))
    assert values["half_period_error_ps"] == [7.0]
    assert values["half_period_signed_ps"] == [7.0]
    early = figures(edges=edge_lines(rise_gap={3: -4.5, 4: 4.5}))
    assert early["half_period_error_ps"] == [4.5]
    assert early["half_period_signed_ps"] == [-4.5]


def test_half_period_error_reads_rising_edges_only():
    assert figures(edges=edge_lines(fall_gap={3: 9.0, 4: -9.0}))["half_period_error_ps"] == [0.0]


def test_half_period_error_is_held_to_the_measured_period():
    values = figures(period=2510.0)
    assert values["half_period_error_ps"] == [pytest.approx(5.0, abs=1e-9)]
    assert values["half_period_signed_ps"] == [pytest.approx(-5.0, abs=1e-9)]


@pytest.mark.parametrize("shifts, expected", [({0: 3.0, 2: -5.0}, -5.0), ({0: -5.0, 2: 3.0}, -5.0),
                                              ({1: 5.0, 2: -3.0}, 5.0), ({1: -3.0, 2: 5.0}, 5.0)])
def test_half_period_error_takes_the_largest_cycle_with_its_sign(shifts, expected):
    values = figures(edges=edge_lines(cycle_error={(4, cycle): shift for cycle, shift in shifts.items()}))
    assert values["half_period_signed_ps"] == [expected]
    assert values["half_period_error_ps"] == [abs(expected)]


def test_half_period_error_of_swapped_p0_and_p4_has_the_opposite_sign():
    rises = {tap: [700.0 + SPACING * tap + (6.0 if tap == 4 else 0.0)] * 3 for tap in range(9)}
    assert spacing_figures.half_period_error(rises, PERIOD) == pytest.approx(6.0, abs=1e-9)
    swapped = dict(rises)
    swapped[0], swapped[4] = rises[4], rises[0]
    assert spacing_figures.half_period_error(swapped, PERIOD) == pytest.approx(-PERIOD - 6.0, abs=1e-9)


@pytest.mark.parametrize("tap", [0, 4])
def test_half_period_error_without_its_tap_fails(tap):
    rises = {other: [700.0 + SPACING * other] * 3 for other in range(9) if other != tap}
    with pytest.raises(spacing_figures.TableError, match=f"tap {tap}"):
        spacing_figures.half_period_error(rises, PERIOD)
    text = "".join(line + "\n" for line in table().splitlines() if not line.startswith(f"rise {tap} "))
    with pytest.raises(spacing_figures.TableError, match=f"tap {tap}"):
        spacing_figures.figures(text)


# LOCK CODE
def test_lock_code_figures():
    values = figures()
    assert values["lock_code"] == [64 * 4 + 51]
    assert (values["lock_coarse"], values["lock_fine"]) == ([4], [51])
    assert values["search_runs"] == [4]


def test_lock_code_not_last_long_fails():
    search = dict(SEARCH)
    search[(4, 52)] = "2501.00"
    with pytest.raises(spacing_figures.TableError, match="not the last long code"):
        spacing_figures.figures(table(search=search))


def test_short_lock_code_fails():
    search = dict(SEARCH)
    search[(4, 51)] = "2499.50"
    with pytest.raises(spacing_figures.TableError, match="short of the period"):
        spacing_figures.figures(table(search=search))


def test_long_next_band_fails():
    search = dict(SEARCH)
    search[(5, 32)] = "2500.00"
    with pytest.raises(spacing_figures.TableError, match="lock band is not coarse 4"):
        spacing_figures.figures(table(search=search))


def test_band_below_fine_32_needs_its_fine_32_long():
    search = {(3, 30): "2503.00", (3, 31): "2496.00", (4, 32): "2300.00"}
    edges = edge_lines()
    with pytest.raises(spacing_figures.TableError, match="no running-clock delay for coarse 3 fine 32"):
        spacing_figures.figures(table(lock=(3, 30), search=search, edges=edges))
    search[(3, 32)] = "2490.00"
    with pytest.raises(spacing_figures.TableError, match="coarse 3 fine 32 is short"):
        spacing_figures.figures(table(lock=(3, 30), search=search, edges=edges))
    search[(3, 32)] = "2505.00"
    assert parse(spacing_figures.figures(table(lock=(3, 30), search=search, edges=edges)))["lock_code"] == [222]


def test_missing_check_code_fails():
    search = dict(SEARCH)
    del search[(5, 32)]
    with pytest.raises(spacing_figures.TableError, match="coarse 5 fine 32"):
        spacing_figures.figures(table(search=search))


def test_lost_edge_at_the_lock_code_fails():
    search = dict(SEARCH)
    search[(4, 51)] = "missing"
    with pytest.raises(spacing_figures.TableError, match="no running-clock edge at the lock code"):
        spacing_figures.figures(table(search=search))


def test_lost_edge_elsewhere_reads_long():
    search = dict(SEARCH)
    search[(4, 52)] = "missing"
    with pytest.raises(spacing_figures.TableError, match="not the last long code"):
        spacing_figures.figures(table(search=search))


def test_long_run_far_from_the_search_delay_fails():
    # the search read 2507.43 ps at the lock code
    assert figures(edges=edge_lines(rise_gap={7: 17.0}))["p8_p0_ps"] == [pytest.approx(2517.0, abs=0.01)]
    with pytest.raises(spacing_figures.TableError, match="P8-P0"):
        spacing_figures.figures(table(edges=edge_lines(rise_gap={7: -3.0})))


# MISSING AND GARBLED INPUT
def test_incomplete_run_fails():
    with pytest.raises(spacing_figures.TableError, match="not understood"):
        spacing_figures.figures("incomplete run\n")


@pytest.mark.parametrize("dropped", ["lock ", "period ", "rise 4 ", "fall 0 "])
def test_missing_line_fails(dropped):
    text = "".join(line + "\n" for line in table().splitlines() if not line.startswith(dropped))
    with pytest.raises(spacing_figures.TableError):
        spacing_figures.figures(text)


@pytest.mark.parametrize("old, new", [("rise 3 ", "rise 3 nan "), ("period 2500.0", "period 25OO"),
                                      ("clock 4 52 2499.08", "clock 4 52"),
                                      ("clock 4 52 2499.08 -0.92", "clock 4 52 2499.08"),
                                      ("clock 4 52 2499.08 -0.92", "clock 4 52 2499.08 +0.92"),
                                      ("clock 4 52 2499.08 -0.92", "clock 4 52 2499.08 -O.92"), ("rise 9", "rise 9"),
                                      ("lock 4 51", "lock 4 51 0")])
def test_garbled_line_fails(old, new):
    text = table().replace(old, new, 1)
    if old == "rise 9":
        text += "rise 9 1 2 3\n"
    with pytest.raises(spacing_figures.TableError):
        spacing_figures.figures(text)


def test_repeated_tap_fails():
    with pytest.raises(spacing_figures.TableError, match="twice"):
        spacing_figures.figures(table() + edge_lines()[4] + "\n")


def test_edge_from_another_cycle_fails():
    # a pulse lost at P6 puts its edges one period late
    with pytest.raises(spacing_figures.TableError, match="edge lost"):
        spacing_figures.figures(table(edges=edge_lines(fall_gap={5: PERIOD, 6: -PERIOD})))


def test_wrong_period_fails():
    with pytest.raises(spacing_figures.TableError, match="not the 400 MHz reference"):
        spacing_figures.figures(table(period=5000.0))


def test_main_reads_the_run_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "spacing_edges.txt").write_text(table(edges=edge_lines(rise_gap={2: 6.0, 3: -6.0})))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spacing_figures.main(["spacing_figures.py"]) == 0
    output = capsys.readouterr().out
    assert "adjacent_error_ps = 6.00" in output
    assert "half_period_error_ps = 0.00" in output


def test_main_fails_without_a_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spacing_figures.main(["spacing_figures.py"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert spacing_figures.main(["spacing_figures.py"]) == 2


def test_a_delay_that_prints_as_the_period_is_decided_by_its_offset():
    # An ss sample of a CI run: 12/33 was 0.004 ps short, and echo printed it as 2500.
    search = spacing_figures.Table()
    lines = ["lock 12 32", "clock 12 32 2503.38 3.38", "clock 12 33 2500 -0.00388", "clock 13 32 2429.54 -70.46"]
    for count, line in enumerate(lines, 1):
        assert spacing_figures.read_search_line(line.split(), count, search)
    spacing_figures.check_lock(search.clock, search.lock)
    assert search.clock[(12, 33)] < 2500.0

    long_above = spacing_figures.Table()
    for count, line in enumerate(lines[:2] + ["clock 12 33 2500 0.00388"] + lines[3:], 1):
        spacing_figures.read_search_line(line.split(), count, long_above)
    with pytest.raises(spacing_figures.TableError, match="not the last long code"):
        spacing_figures.check_lock(long_above.clock, long_above.lock)
