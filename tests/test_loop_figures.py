import bisect
import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "loop_figures.py"

PERIOD = 2.5e-9
VDD = 1.8
BUFFER_DELAY = 150e-12
TOLERANCE = 1e-3  # ps


# SYNTHETIC LOOP RUN
def pulse_corners(rising, high, rise, fall, vdd):
    corners = [(0.0, 0.0)]
    for middle in rising:
        falling = middle + high
        corners += [
            (middle - rise / 2, 0.0),
            (middle + rise / 2, vdd),
            (falling - fall / 2, vdd),
            (falling + fall / 2, 0.0),
        ]
    return corners


def level(corners, times, time):
    index = bisect.bisect_right(times, time)
    if index == len(corners):
        return corners[-1][1]
    (t0, v0), (t1, v1) = corners[index - 1], corners[index]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def write_taps(path, waves, stop=None, names=("time", "v(ref)", "v(p0)", "v(p8)")):
    # Every corner is a sample, so linear interpolation between samples is exact.
    stop = stop or max(corners[-1][0] for corners in waves) + PERIOD
    grid = {round(time, 16) for corners in waves for time, _ in corners}
    spacing = random.Random(20)
    time = 0.0
    while time < stop:
        grid.add(round(time, 16))
        time += PERIOD / spacing.uniform(4, 16)
    grid = {time for time in grid if time < stop} | {stop}

    lookup = [[time for time, _ in corners] for corners in waves]
    lines = [" ".join(f"{name:<19}" for name in names)]
    for time in sorted(grid):
        values = [time] + [level(corners, times, time) for corners, times in zip(waves, lookup)]
        lines.append(" ".join(f"{value: .12e}" for value in values))
    path.write_text("\n".join(lines) + "\n")
    return path


def loop_run(path, cycles=260, lag=7e-12, dither=5e-12, early=40e-12, extra=None, drop=(),
             vdd=VDD, p8_rise=70e-12, stop=None):
    """P8 lands one period after the P0 edge that launched it, lag late, alternating by dither."""
    extra = extra or {}
    reference = [1e-9 + n * PERIOD for n in range(cycles)]
    tap0 = [time + BUFFER_DELAY for time in reference]
    count = cycles - 2
    tap8 = []
    for n in range(count):
        if n in drop:
            continue
        offset = lag + (dither if n % 2 == 0 else -dither) + extra.get(n, 0.0)
        if n < count - 200:
            offset += early
        tap8.append(tap0[n] + PERIOD + offset)

    # Unequal high times and edge rates, so a falling edge gives another answer.
    waves = [
        pulse_corners(reference, 1.25e-9, 60e-12, 60e-12, vdd),
        pulse_corners(tap0, 1.20e-9, 50e-12, 40e-12, vdd),
        pulse_corners(tap8, 1.10e-9, p8_rise, 30e-12, vdd),
    ]
    return write_taps(path, waves, stop)


def run(*arguments, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                            capture_output=True, text=True, env=env or {}, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def measure(path, vdd=VDD, cycles=200):
    result, figures = run("--file", path, "--vdd", vdd, "--cycles", cycles)
    assert result.returncode == 0, result.stderr
    return figures


def refused(path, *arguments, reason):
    if "--cycles" not in arguments and "--log" not in arguments:
        arguments += ("--cycles", 200)
    result, _ = run("--file", path, "--vdd", VDD, *arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert reason in result.stderr
    return result


# KNOWN ANSWERS
def test_late_p8(tmp_path):
    figures = measure(loop_run(tmp_path / "loop_taps.txt"))
    assert figures["phase_error_ps"] == pytest.approx(7.0, abs=TOLERANCE)
    assert figures["phase_error_signed_ps"] == pytest.approx(7.0, abs=TOLERANCE)
    assert figures["dither_pp_ps"] == pytest.approx(10.0, abs=TOLERANCE)
    assert figures["p8_cycles"] == 200


def test_early_p8(tmp_path):
    figures = measure(loop_run(tmp_path / "loop_taps.txt", lag=-7e-12, early=-40e-12))
    assert figures["phase_error_ps"] == pytest.approx(7.0, abs=TOLERANCE)
    assert figures["phase_error_signed_ps"] == pytest.approx(-7.0, abs=TOLERANCE)
    assert figures["dither_pp_ps"] == pytest.approx(10.0, abs=TOLERANCE)


def test_cycle_count(tmp_path):
    # The 40 ps settling offset sits only before the last 200 edges.
    path = loop_run(tmp_path / "loop_taps.txt")
    figures = measure(path, cycles=250)
    assert figures["phase_error_signed_ps"] == pytest.approx(7.0 + 40.0 * 50 / 250, abs=TOLERANCE)
    assert figures["dither_pp_ps"] == pytest.approx(50.0, abs=TOLERANCE)
    assert figures["p8_cycles"] == 250


@pytest.mark.parametrize("first, second", [(20e-12, -12e-12), (-12e-12, 20e-12), (20e-12, 9e-12), (9e-12, 20e-12)])
def test_dither_excursions(tmp_path, first, second):
    path = loop_run(tmp_path / "loop_taps.txt", extra={70: first, 240: second})
    figures = measure(path)
    excursions = [5.0, -5.0, 5.0 + first * 1e12, 5.0 + second * 1e12]
    assert figures["dither_pp_ps"] == pytest.approx(max(excursions) - min(excursions), abs=TOLERANCE)
    assert figures["phase_error_signed_ps"] == pytest.approx(7.0 + (first + second) * 1e12 / 200, abs=TOLERANCE)


def test_slipped_cycle(tmp_path):
    figures = measure(loop_run(tmp_path / "loop_taps.txt", early=0.0, drop={150}))
    assert figures["dither_pp_ps"] == pytest.approx(PERIOD * 1e12 + 10.0, abs=TOLERANCE)


def test_run_ends_between_p8_and_p0(tmp_path):
    # The last P8 edge has its P0 partner 12 ps later, after the last sample.
    last = 1e-9 + 258 * PERIOD + BUFFER_DELAY - 12e-12
    path = loop_run(tmp_path / "loop_taps.txt", lag=-7e-12, early=0.0, stop=last + 3e-12)
    figures = measure(path)
    assert figures["phase_error_signed_ps"] == pytest.approx(-7.0, abs=TOLERANCE)
    assert figures["dither_pp_ps"] == pytest.approx(10.0, abs=TOLERANCE)


def test_environment_and_half_supply(tmp_path):
    # A slower P8 edge moves its crossing unless the threshold is exactly half of 1.71 V.
    loop_run(tmp_path / "loop_taps.txt", vdd=1.71, p8_rise=200e-12)
    write_log(tmp_path / "run.log", "2.000000e+02")
    result, figures = run(env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.71"})
    assert result.returncode == 0, result.stderr
    assert figures["phase_error_signed_ps"] == pytest.approx(7.0, abs=TOLERANCE)
    assert figures["dither_pp_ps"] == pytest.approx(10.0, abs=TOLERANCE)


def test_rising_crossings():
    spec = importlib.util.spec_from_file_location("loop_figures", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    finder = module.RisingEdges(0.9)
    samples = [(0, 1.8), (1, 1.8), (2, 0.0), (3, 0.9), (4, 0.0), (6, 0.9), (7, 0.9), (8, 1.8),
               (9, 1.8), (10, 0.0), (11, 0.6), (12, 1.2), (13, 0.0)]
    for time, value in samples:
        finder.add(time, value)
    assert finder.edges == pytest.approx([6, 11.5], abs=1e-12)


# WINDOW FROM THE RUN LOG
def write_log(path, *values):
    lines = ["Circuit: mandl closed loop", "locked              =  1.000000e+00"]
    lines += [f"window_cycles       =  {value}" for value in values]
    lines += ["power_mw            =  2.430000e+00"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_window_from_log(tmp_path):
    # The last 220 edges hold 40 ps of the settling offset in their first 20.
    path = loop_run(tmp_path / "loop_taps.txt")
    log = write_log(tmp_path / "run.log", "2.200000e+02")
    result, figures = run("--file", path, "--vdd", VDD, "--log", log)
    assert result.returncode == 0, result.stderr
    assert figures["p8_cycles"] == 220
    assert figures["phase_error_signed_ps"] == pytest.approx(7.0 + 40.0 * 20 / 220, abs=TOLERANCE)
    assert figures["dither_pp_ps"] == pytest.approx(50.0, abs=TOLERANCE)


@pytest.mark.parametrize("values, reason", [
    ((), "0 window_cycles lines"),
    (("1.000000e+02", "1.000000e+02"), "2 window_cycles lines"),
    (("failed",), "not a number"),
    (("1.005000e+02",), "not a positive whole count"),
    (("0.000000e+00",), "not a positive whole count"),
    (("-8.000000e+01",), "not a positive whole count"),
])
def test_window_log_refused(tmp_path, values, reason):
    path = loop_run(tmp_path / "loop_taps.txt")
    log = write_log(tmp_path / "run.log", *values)
    refused(path, "--log", log, reason=reason)


def test_window_log_missing(tmp_path):
    path = loop_run(tmp_path / "loop_taps.txt")
    refused(path, "--log", tmp_path / "run.log", reason="cannot open")
    result, _ = run("--file", path, "--vdd", VDD)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and result.stdout == ""


# INPUTS THAT MUST FAIL
def test_missing_file(tmp_path):
    refused(tmp_path / "loop_taps.txt", reason="cannot open")


def test_empty_file(tmp_path):
    path = tmp_path / "loop_taps.txt"
    path.write_text("")
    refused(path, reason="empty")


def test_header_only(tmp_path):
    path = tmp_path / "loop_taps.txt"
    path.write_text(" time v(ref) v(p0) v(p8)\n")
    refused(path, reason="0 data rows")


def test_no_header(tmp_path):
    path = loop_run(tmp_path / "loop_taps.txt")
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[1:]) + "\n")
    refused(path, reason="no header")


def test_missing_column(tmp_path):
    path = loop_run(tmp_path / "loop_taps.txt")
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(p8)", "v(p9)")
    path.write_text("\n".join(lines) + "\n")
    refused(path, reason="no column for p8")


@pytest.mark.parametrize("damage, reason", [
    (lambda fields: fields[:3], "line 1000 has 3 fields"),
    (lambda fields: fields + ["0.0"], "line 1000 has 5 fields"),
    (lambda fields: fields[:2] + ["0.9V"] + fields[3:], "line 1000 holds a field that is not a number"),
    (lambda fields: fields[:3] + ["nan"], "line 1000 holds a value that is not finite"),
])
def test_garbled_line(tmp_path, damage, reason):
    path = loop_run(tmp_path / "loop_taps.txt")
    lines = path.read_text().splitlines()
    lines[999] = " ".join(damage(lines[999].split()))
    path.write_text("\n".join(lines) + "\n")
    refused(path, reason=reason)


@pytest.mark.parametrize("repeat", [False, True])
def test_time_not_increasing(tmp_path, repeat):
    path = loop_run(tmp_path / "loop_taps.txt")
    lines = path.read_text().splitlines()
    if repeat:
        lines[1000] = lines[999]
    else:
        lines[999], lines[1000] = lines[1000], lines[999]
    path.write_text("\n".join(lines) + "\n")
    refused(path, reason="time does not increase at line 1001")


def test_too_few_edges(tmp_path):
    refused(loop_run(tmp_path / "loop_taps.txt", cycles=150), reason="148 P8 rising edges, 200 needed")
    refused(loop_run(tmp_path / "loop_taps.txt"), "--cycles", 259, reason="258 P8 rising edges, 259 needed")


def test_p8_far_from_p0(tmp_path):
    path = loop_run(tmp_path / "loop_taps.txt", lag=0.4 * PERIOD, early=0.0)
    refused(path, reason="no P0 edge within a quarter period")


def test_no_supply_or_folder(tmp_path):
    path = loop_run(tmp_path / "loop_taps.txt")
    result, _ = run("--file", path)
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr and result.stdout == ""
    result, _ = run("--vdd", VDD)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr and result.stdout == ""
