import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "dac_figures.py"

spec = importlib.util.spec_from_file_location("dac_figures", SCRIPT)
dac_figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_figures)

UNIT = 200e-9
OFFSET = 30e-6
STEPS = (5e-9, 25e-9, 45e-9)


# SYNTHETIC RUNS
def ramp(units):
    """Copy currents for unit sizes given in LSB, as the sweep turns them on in order."""
    currents = [OFFSET]
    for size in units:
        currents.append(currents[-1] + size * UNIT)
    return currents


def currents_file(nfet, pfet=None, lock=7, steps=STEPS):
    pfet = nfet if pfet is None else pfet
    lines = [f"lock {lock}", "trial 8 2016.5", "trial 4 2726.9", "trial 2 2298.4", "trial 1 2487.7"]
    if steps is not None:
        lines.append("steps " + " ".join(f"{time:g}" for time in steps))
    lines += [f"code {code} {n:.6e} {p:.6e}" for code, (n, p) in enumerate(zip(nfet, pfet))]
    return "\n".join(lines) + "\n"


def settle_wave(time_constant_n=1e-9, time_constant_p=1e-9, fine_step=0.3e-3, coarse_step=7e-3):
    """First-order steps of vbn (up) and vbp (down) at the two step times."""
    rows = ["time v(vbn) v(vbp)"]
    time = 0.0
    while time <= STEPS[2] + 1e-15:
        vbn, vbp = 0.7, 0.65
        for start, size in ((STEPS[0], fine_step), (STEPS[1], coarse_step)):
            if time > start:
                vbn += size * (1 - math.exp(-(time - start) / time_constant_n))
                vbp -= 1.6 * size * (1 - math.exp(-(time - start) / time_constant_p))
        rows.append(f"{time:.12e} {vbn:.12e} {vbp:.12e}")
        time += 10e-12
    return "\n".join(rows) + "\n"


def figures(currents_text, waves_text=None):
    values = dac_figures.figures(currents_text, settle_wave() if waves_text is None else waves_text)
    return dict(values)


# LINEARITY
def test_ideal_ramp_has_no_error():
    result = figures(currents_file(ramp([1.0] * 63)))
    assert result["dnl_lsb"] == pytest.approx(0, abs=1e-4)
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-4)
    assert result["unit_na"] == pytest.approx(200, rel=1e-4)
    assert result["monotonic"] == 1
    assert result["lock_coarse"] == 7


def test_one_double_unit_gives_its_dnl():
    units = [1.0] * 63
    units[31] = 2.0
    result = figures(currents_file(ramp(units)))
    assert result["dnl_lsb"] == pytest.approx(2 * 63 / 64 - 1, rel=1e-4)
    # Against the end-point line, code 31 sits 31/64 LSB low and code 32 as far high.
    assert result["inl_lsb"] == pytest.approx(31 / 64, rel=1e-4)


def test_worst_dnl_is_taken_over_both_signs_and_both_copies():
    wide = [1.0] * 63
    wide[10] = 1.3
    narrow = [1.0] * 63
    narrow[40] = 0.4
    expected = 1 - 0.4 / (62.4 / 63)
    for nfet, pfet in ((wide, narrow), (narrow, wide)):
        result = figures(currents_file(ramp(nfet), ramp(pfet)))
        assert result["dnl_lsb"] == pytest.approx(expected, rel=1e-3)


def test_worst_dnl_is_taken_in_either_order_of_codes():
    for wide_at, narrow_at in ((10, 40), (40, 10)):
        for wide, narrow in ((1.8, 0.7), (1.2, 0.3)):
            units = [1.0] * 63
            units[wide_at] = wide
            units[narrow_at] = narrow
            lsb = (61 + wide + narrow) / 63
            expected = max(wide / lsb - 1, 1 - narrow / lsb)
            assert figures(currents_file(ramp(units)))["dnl_lsb"] == pytest.approx(expected, rel=1e-3)


def test_a_falling_step_is_not_monotonic():
    units = [1.0] * 63
    units[20] = -0.2
    assert figures(currents_file(ramp(units)))["monotonic"] == 0
    assert figures(currents_file(ramp([1.0] * 63), ramp(units)))["monotonic"] == 0


def test_current_that_falls_over_the_range_fails():
    with pytest.raises(dac_figures.DacError, match="does not rise"):
        figures(currents_file(list(reversed(ramp([1.0] * 63)))))


# SETTLING
def test_first_order_step_settles_in_four_point_six_time_constants():
    result = figures(currents_file(ramp([1.0] * 63)), settle_wave(1e-9, 1e-9))
    assert result["settle_fine_ns"] == pytest.approx(math.log(100), abs=0.05)
    assert result["settle_coarse_ns"] == pytest.approx(math.log(100), abs=0.05)


def test_slower_node_sets_the_settling_in_either_order():
    for fast, slow in ((0.5e-9, 1e-9), (1e-9, 0.5e-9)):
        result = figures(currents_file(ramp([1.0] * 63)), settle_wave(fast, slow))
        assert result["settle_fine_ns"] == pytest.approx(math.log(100), abs=0.05)


def test_twice_the_time_constant_doubles_the_settling():
    result = figures(currents_file(ramp([1.0] * 63)), settle_wave(2e-9, 2e-9))
    assert result["settle_fine_ns"] == pytest.approx(2 * math.log(100), abs=0.1)


def test_no_step_in_the_wave_fails():
    with pytest.raises(dac_figures.DacError, match="no step"):
        figures(currents_file(ramp([1.0] * 63)), settle_wave(fine_step=0.0))


# BROKEN INPUT
def test_missing_code_fails():
    text = currents_file(ramp([1.0] * 63)).replace("code 40 ", "# code 40 ")
    with pytest.raises(dac_figures.DacError):
        figures(text)
    lines = [line for line in currents_file(ramp([1.0] * 63)).splitlines() if not line.startswith("code 40 ")]
    with pytest.raises(dac_figures.DacError, match="no current at fine code 40"):
        figures("\n".join(lines))


def test_incomplete_run_fails():
    with pytest.raises(dac_figures.DacError, match="not understood"):
        figures("incomplete run\n")


def test_missing_lock_or_steps_fails():
    text = currents_file(ramp([1.0] * 63))
    with pytest.raises(dac_figures.DacError, match="no lock"):
        figures(text.replace("lock 7\n", ""))
    with pytest.raises(dac_figures.DacError, match="no settling step"):
        figures(currents_file(ramp([1.0] * 63), steps=None))


def test_garbled_current_fails():
    text = currents_file(ramp([1.0] * 63)).replace("code 12 ", "code 12 nan ", 1)
    with pytest.raises(dac_figures.DacError):
        figures(text)


def test_garbled_or_short_wave_fails():
    with pytest.raises(dac_figures.DacError, match="header"):
        figures(currents_file(ramp([1.0] * 63)), "time v(vbn)\n0 0.7\n")
    with pytest.raises(dac_figures.DacError, match="ends before"):
        short = "\n".join(settle_wave().splitlines()[:3000]) + "\n"
        figures(currents_file(ramp([1.0] * 63)), short)


def test_script_fails_without_its_files(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "dac_figures" in run.stderr


def test_script_prints_figures(tmp_path):
    (tmp_path / "dac_currents.txt").write_text(currents_file(ramp([1.0] * 63)))
    (tmp_path / "dac_settle.txt").write_text(settle_wave())
    run = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, env={"SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True, check=True)
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["dnl_lsb", "inl_lsb", "unit_na", "monotonic", "lock_coarse", "settle_fine_ns",
                     "settle_coarse_ns"]
