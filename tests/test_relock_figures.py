import subprocess
import sys
from pathlib import Path

import pytest

from test_loop_figures import pulse_corners, write_taps

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "relock_figures.py"

VDD = 1.8
BUFFER_DELAY = 150e-12
TOLERANCE = 1e-3  # ps
NS_TOLERANCE = 1e-3  # ns


# SYNTHETIC RELOCK RUN
def relock_run(folder, first_period=2.5e-9, period=5e-9, first_cycles=200, cycles_after=300,
               ramp=60, settle_extra=0, lag=6e-12, dither=8e-12, flag=None, window=80, log=None):
    """The line holds the first period until the step, then ramps to the new period over ramp cycles,
    and then dithers by dither about lag. settle_extra cycles after the ramp sit 40 ps late."""
    reference = [2e-9 + n * first_period for n in range(first_cycles)]
    step = reference[-1] + first_period
    reference += [step + n * period for n in range(cycles_after)]
    tap0 = [time + BUFFER_DELAY for time in reference]

    tap8 = []
    for n, launch in enumerate(tap0[:-2]):
        after = n - first_cycles
        if after < 0:
            delay = first_period + lag + (dither if n % 2 else -dither)
        elif after < ramp:
            delay = first_period + (period - first_period) * after / ramp
        else:
            delay = period + lag + (dither if n % 2 else -dither) + (40e-12 if after < ramp + settle_extra else 0.0)
        tap8.append(launch + delay)

    # Each P8 pulse is narrower than the shorter period, so the pulses never overlap.
    high = min(first_period, period) * 0.45
    waves = [
        pulse_corners(reference, high, 60e-12, 60e-12, VDD),
        pulse_corners(tap0, high, 50e-12, 40e-12, VDD),
        pulse_corners(tap8, high, 70e-12, 30e-12, VDD),
    ]
    stop = reference[-1] + period / 2
    write_taps(folder / "loop_taps.txt", waves, stop)

    # Lock flag: (time, level) corners, by default high before the step, low 300 ns after it and
    # high again 900 ns after it
    flag = flag if flag is not None else [(0.3e-6, 1), (step + 0.3e-6, 0), (step + 0.9e-6, 1)]
    write_codes(folder / "loop_codes.txt", flag, stop)

    log = log if log is not None else [f"reference_step_ns   =  {step * 1e9:.6e}", f"window_cycles       =  {window:.6e}"]
    (folder / "run.log").write_text("\n".join(["Circuit: mandl relock", *log, "power_mw = 4.2"]) + "\n")
    return step


def write_codes(path, flag, stop):
    rows = ["time v(coarse3) units v(locked)"]
    # Times are kept in whole picoseconds, so that no two rows print the same time.
    picoseconds = {1000 * n for n in range(int(stop / 1e-9) + 1)}
    picoseconds |= {round(t * 1e12) for t, _ in flag} | {round(t * 1e12) + 50 for t, _ in flag}
    for time in (ps * 1e-12 for ps in sorted(picoseconds)):
        level = 0
        for moment, value in flag:
            if time >= moment + 50e-12:
                level = value
        rows.append(f"{time:.12e} 0 {30 * VDD:.6e} {level * VDD:.6e}")
    path.write_text("\n".join(rows) + "\n")


def run(folder, vdd=VDD):
    result = subprocess.run([sys.executable, str(SCRIPT), "--dir", str(folder), "--vdd", str(vdd)],
                            capture_output=True, text=True, env={}, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def measure(folder):
    result, figures = run(folder)
    assert result.returncode == 0, result.stderr
    return figures


def refused(folder, reason):
    result, _ = run(folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr


# KNOWN ANSWERS
def test_down_step(tmp_path):
    step = relock_run(tmp_path)
    figures = measure(tmp_path)
    assert figures["relock_ns"] == pytest.approx(900.05, abs=NS_TOLERANCE)
    assert figures["lock_drop_ns"] == pytest.approx(300.05, abs=NS_TOLERANCE)
    assert figures["phase_error_signed_ps"] == pytest.approx(6.0, abs=TOLERANCE)
    assert figures["dither_pp_ps"] == pytest.approx(16.0, abs=TOLERANCE)
    assert figures["p8_cycles"] == 80

    # The first settled P8 edge is the one launched by the 60th P0 edge after the step.
    settled = step + 60 * 5e-9 + BUFFER_DELAY + 5e-9 + 6e-12 - 8e-12
    assert figures["p8_settle_ns"] == pytest.approx((settled - step) * 1e9, abs=NS_TOLERANCE)
    assert figures["relock_settled_ns"] == pytest.approx(900.05, abs=NS_TOLERANCE)
    assert figures["settle_band_low_ps"] == pytest.approx(6.0 - 8.0 - 5.0, abs=TOLERANCE)
    assert figures["settle_band_high_ps"] == pytest.approx(6.0 + 8.0 + 5.0, abs=TOLERANCE)


def test_up_step_early_p8(tmp_path):
    relock_run(tmp_path, first_period=5e-9, period=2.5e-9, first_cycles=120, cycles_after=500, lag=-9e-12, dither=4e-12)
    figures = measure(tmp_path)
    assert figures["phase_error_ps"] == pytest.approx(9.0, abs=TOLERANCE)
    assert figures["phase_error_signed_ps"] == pytest.approx(-9.0, abs=TOLERANCE)
    assert figures["dither_pp_ps"] == pytest.approx(8.0, abs=TOLERANCE)


@pytest.mark.parametrize("settle_extra, later", [(0, "flag"), (200, "p8")])
def test_relock_is_the_later_of_flag_and_p8(tmp_path, settle_extra, later):
    # 200 cycles 40 ps late after the ramp put the P8 settling at 260 cycles of 5 ns, past the flag.
    step = relock_run(tmp_path, cycles_after=600, settle_extra=settle_extra)
    figures = measure(tmp_path)
    if later == "flag":
        assert figures["p8_settle_ns"] < figures["relock_ns"]
        assert figures["relock_settled_ns"] == pytest.approx(figures["relock_ns"], abs=NS_TOLERANCE)
    else:
        settled = step + 260 * 5e-9 + BUFFER_DELAY + 5e-9 + 6e-12 - 8e-12
        assert figures["p8_settle_ns"] == pytest.approx((settled - step) * 1e9, abs=NS_TOLERANCE)
        assert figures["relock_settled_ns"] == pytest.approx(figures["p8_settle_ns"], abs=NS_TOLERANCE)


# REFUSED INPUTS
def test_no_lock_before_step(tmp_path):
    step = relock_run(tmp_path, flag=[(2e-9 + 250 * 2.5e-9, 1)])
    refused(tmp_path, "had not locked before it")


def test_flag_never_falls(tmp_path):
    relock_run(tmp_path, flag=[(0.3e-6, 1)])
    refused(tmp_path, "never falls")


def test_flag_never_rises_again(tmp_path):
    relock_run(tmp_path, flag=[(0.3e-6, 1), (0.9e-6, 0)])
    refused(tmp_path, "does not rise again")


def test_flag_falls_after_relock(tmp_path):
    relock_run(tmp_path, flag=[(0.3e-6, 1), (0.8e-6, 0), (1.2e-6, 1), (1.5e-6, 0)])
    refused(tmp_path, "falls again")


def test_missing_step_line(tmp_path):
    relock_run(tmp_path, log=["window_cycles = 80"])
    refused(tmp_path, "0 reference_step_ns lines")


def test_garbled_window_line(tmp_path):
    relock_run(tmp_path, log=["reference_step_ns = 502", "window_cycles = eighty"])
    refused(tmp_path, "window_cycles")


def test_step_after_end(tmp_path):
    relock_run(tmp_path, log=["reference_step_ns = 9000", "window_cycles = 80"])
    refused(tmp_path, "after the run's end")


def test_missing_codes(tmp_path):
    relock_run(tmp_path)
    (tmp_path / "loop_codes.txt").unlink()
    refused(tmp_path, "cannot open")


def test_garbled_taps(tmp_path):
    relock_run(tmp_path)
    path = tmp_path / "loop_taps.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(tmp_path, "not a number")


def test_window_longer_than_the_new_frequency(tmp_path):
    relock_run(tmp_path, window=400)
    refused(tmp_path, "needed")
