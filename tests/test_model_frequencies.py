import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import frequency_table  # noqa: E402
import model_fit as fit  # noqa: E402
import model_frequencies as frequencies  # noqa: E402

# D = 0.6 ns + 400 ns.unit / (50 + 24 c + f), from the known constants of tests/cases
KNOWN = fit.read_constants((ROOT / "tests" / "cases" / "model_constants_known.txt").read_text())


# LOCK CODE AND FINE STEP
@pytest.mark.parametrize("period_ns, code", [(2.5, (5, 40)), (5.0, (0, 40)), (3.0, (3, 44))])
def test_search_keeps_each_bit_while_the_line_is_long(period_ns, code):
    coarse, fine = frequencies.search_code(KNOWN, period_ns)
    assert (coarse, fine) == code
    assert fit.line_delay(KNOWN, coarse, fine) > period_ns
    if fine < 63:
        assert fit.line_delay(KNOWN, coarse, fine + 1) < period_ns


def test_fine_step_at_and_around_the_lock_code():
    at, least, largest = frequencies.fine_steps(KNOWN, 5, 40)
    assert at == pytest.approx(400e3 / (210 * 211), rel=1e-9)
    assert least == pytest.approx(400e3 / (214 * 215), rel=1e-9)
    assert largest == pytest.approx(400e3 / (206 * 207), rel=1e-9)


def test_fine_step_grows_about_as_the_square_of_the_period():
    short = frequencies.fine_steps(KNOWN, *frequencies.search_code(KNOWN, 2.5))[0]
    long = frequencies.fine_steps(KNOWN, *frequencies.search_code(KNOWN, 5.0))[0]
    assert long == pytest.approx(400e3 / (90 * 91), rel=1e-9)
    assert 4.5 < long / short < 6.5


def test_fine_step_at_the_band_ends_stays_in_the_band():
    at, least, largest = frequencies.fine_steps(KNOWN, 5, 63)
    assert at == pytest.approx(400e3 / (232 * 233), rel=1e-9)
    assert least == pytest.approx(at)
    assert largest == pytest.approx(400e3 / (229 * 230), rel=1e-9)


DOWN_LANDING_5 = frequencies.fit.hop_table.tables(frequencies.loop.LAW)[1][5] // 8


@pytest.mark.parametrize("code, preset", [((5, 40), (5, 28)), ((5, 3), (4, DOWN_LANDING_5 - 8)), ((0, 11), (0, 23)),
                                          ((0, 12), (0, 0))])
def test_preset_below_or_above_where_coarse_0_has_no_room(code, preset):
    assert frequencies.preset_code(*code) == preset


# SETTLED LOOP
def settling(preset=(5, 28), before=30, lock=80, after=220, error=3.0, dither=6.0, codes=((5, 40), (5, 41))):
    """Held at the preset, then ramping, then locked while it dithers between codes about error."""
    trace = [(500.0, 0, 0, False)] * 5 + [(-200.0, *preset, False)] * before
    trace += [(-100.0 + n, 5, 30 + n % 10, False) for n in range(lock)]
    for n in range(after):
        code = codes[n % len(codes)]
        trace.append((error + (dither / 2 if n % 2 else -dither / 2), *code, True))
    return trace


def test_settled_figures_of_a_known_loop():
    figures = frequencies.settled_figures(settling(), (5, 28))
    assert figures["lock_cycles"] == 30 + 80
    assert figures["phase_error_signed_ps"] == pytest.approx(3.0)
    assert figures["dither_pp_ps"] == pytest.approx(6.0)
    assert figures["visited_codes"] == 2


def test_settled_figures_keep_the_sign():
    figures = frequencies.settled_figures(settling(error=-4.5, dither=13.0), (5, 28))
    assert figures["phase_error_signed_ps"] == pytest.approx(-4.5)
    assert figures["dither_pp_ps"] == pytest.approx(13.0)


@pytest.mark.parametrize("codes, held", [(((5, 40), (5, 40), (5, 41)), (5, 40)), (((5, 41), (5, 40), (5, 41)), (5, 41))])
def test_held_code_is_the_most_visited_in_either_order(codes, held):
    figures = frequencies.settled_figures(settling(codes=codes), (5, 28))
    assert figures["held_code"] == held
    assert figures["visited_codes"] == 2


def test_a_loop_that_never_locks_or_drops_lock_fails():
    trace = settling()
    with pytest.raises(frequencies.FrequencyError, match="never reached"):
        frequencies.settled_figures(trace, (6, 28))
    unlocked = [(error, coarse, units, False) for error, coarse, units, _ in trace]
    with pytest.raises(frequencies.FrequencyError, match="no lock"):
        frequencies.settled_figures(unlocked, (5, 28))
    dropped = list(trace)
    dropped[-30] = (dropped[-30][0], 5, 40, False)
    with pytest.raises(frequencies.FrequencyError, match="drops"):
        frequencies.settled_figures(dropped, (5, 28))
    with pytest.raises(frequencies.FrequencyError, match="under 200"):
        frequencies.settled_figures(settling(after=150), (5, 28))


# TABLE
def write_run(path, corner_scale=1.0, skip=None, extra=""):
    lines = ["From the model fitted at tt:"]
    for mhz in frequencies.FREQUENCIES_MHZ:
        values = {"lock_coarse": 5, "lock_fine": 40, "fine_step_ps": 8.5 * corner_scale * (400 / mhz) ** 2,
                  "fine_step_least_ps": 8.1, "fine_step_largest_ps": 9.0, "phase_error_ps": 2.0,
                  "phase_error_signed_ps": -2.0, "dither_pp_ps": 10.0 + mhz / 100, "visited_codes": 2,
                  "lock_after_preset_us": 0.5, "assertions": 0}
        for name, value in values.items():
            if (name, mhz) != skip:
                lines.append(f"{name}_{mhz}mhz = {value:.6g}")
    path.write_text("\n".join(lines) + extra + "\n")
    return path


def test_table_puts_frequency_down_and_corner_across(tmp_path):
    out = tmp_path / "table.md"
    tt, ss = write_run(tmp_path / "tt.log"), write_run(tmp_path / "ss.log", corner_scale=0.5)
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "frequency_table.py"), "--run", f"tt={tt}",
                           "--run", f"ss={ss}", "--out", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "| Frequency | tt | ss |" in text
    assert "| 200 MHz | 34.00 ps | 17.00 ps |" in text
    assert "| 400 MHz | 8.50 ps | 4.25 ps |" in text
    assert "| 250 MHz | 12.50 ps | 12.50 ps |" in text
    assert "| 300 MHz | 5/40 | 5/40 |" in text


def test_table_refuses_a_missing_garbled_or_doubled_figure(tmp_path):
    with pytest.raises(frequency_table.TableError, match="no dither_pp_ps at 300 MHz"):
        frequency_table.read_figures(write_run(tmp_path / "a.log", skip=("dither_pp_ps", 300)))
    with pytest.raises(frequency_table.TableError, match="not a number"):
        frequency_table.read_figures(write_run(tmp_path / "b.log", extra="\nfine_step_ps_250mhz = 8.1.2"))
    with pytest.raises(frequency_table.TableError, match="twice"):
        frequency_table.read_figures(write_run(tmp_path / "c.log", extra="\nfine_step_ps_250mhz = 8.1"))
    with pytest.raises(frequency_table.TableError, match="cannot open"):
        frequency_table.read_figures(tmp_path / "none.log")


def test_table_refuses_a_run_with_assertions(tmp_path):
    path = write_run(tmp_path / "a.log")
    path.write_text(path.read_text().replace("assertions_350mhz = 0", "assertions_350mhz = 2"))
    with pytest.raises(frequency_table.TableError, match="2 model assertions fired at 350 MHz"):
        frequency_table.read_figures(path)


def range_results(dithers, assertions=0):
    return {mhz: {"dither_pp_ps": dither, "assertions": assertions} for mhz, dither in dithers}


@pytest.mark.parametrize("dithers", [((200, 58.4), (300, 40.5), (400, 9.5)),
                                     ((400, 9.5), (300, 40.5), (200, 58.4))])
def test_worst_dither_over_the_range_in_either_order(dithers):
    worst = frequencies.worst_over_range(range_results(dithers))
    assert worst == {"dither_worst_pp_ps": 58.4, "dither_worst_mhz": 200}


def test_worst_dither_refuses_no_run_or_an_assertion():
    with pytest.raises(frequencies.FrequencyError):
        frequencies.worst_over_range({})
    with pytest.raises(frequencies.FrequencyError, match="300"):
        frequencies.worst_over_range({200: {"dither_pp_ps": 5.0, "assertions": 0},
                                      300: {"dither_pp_ps": 4.0, "assertions": 1}})


def test_a_range_without_lock_leaves_the_model_bench_its_other_figures(monkeypatch, capsys):
    import model

    def no_lock(*arguments):
        raise frequencies.FrequencyError("no lock in 5883 cycles after the preset")

    monkeypatch.setattr(frequencies, "across_range", no_lock)
    assert model.dither_across_range(None, KNOWN, None, 1) == {}
    printed = capsys.readouterr()
    assert "not measured (no lock in 5883 cycles" in printed.out
    assert "dither_worst_pp_ps" not in printed.out
    assert "not measured" in printed.err
