import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

VDD = 1.8
PERIOD = 2.5e-9
SIGNALS = plots.CODE_SIGNALS + ("locked",)


# SYNTHETIC LINE TABLE
def line_delay(coarse, fine):
    return 8000.0 / (1 + 0.1 * (24 * coarse + fine) / 24)


def line_table(path, lock=(3, 41), drop=(), extra="", clock=True):
    codes = {(coarse, fine) for coarse in range(16) for fine in (0, 31, 32, 63)} | {lock}
    lines = [f"lock {lock[0]} {lock[1]}"]
    lines += [f"code {c} {f} {line_delay(c, f):.2f}" for c, f in sorted(codes) if (c, f) not in drop]
    if clock:
        lines.append(f"clock {lock[0]} {lock[1]} {line_delay(*lock) + 30:.2f}")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_line_table(tmp_path):
    delays, lock, lock_delay = plots.read_line_table(line_table(tmp_path / "line_delays.txt"))
    assert lock == (3, 41)
    assert lock_delay == pytest.approx(line_delay(3, 41) + 30, abs=0.01)
    bands = plots.tuning_bands(delays)
    assert sorted(bands) == list(range(16))
    assert bands[0][0] == (0, pytest.approx(8.0))
    assert bands[15][-1] == (15 * 24 + 63, pytest.approx(line_delay(15, 63) / 1000, abs=1e-5))
    assert [x for x, _ in bands[3]] == [72, 72 + 31, 72 + 32, 72 + 41, 72 + 63]


def test_line_table_without_running_clock_lock(tmp_path):
    with pytest.raises(plots.PlotError, match="no running-clock delay for the lock code 3/41"):
        plots.read_line_table(line_table(tmp_path / "line_delays.txt", clock=False))
    missing = line_table(tmp_path / "lost.txt", clock=False, extra="clock 3 41 missing\n")
    with pytest.raises(plots.PlotError, match="no running-clock delay"):
        plots.read_line_table(missing)


def test_units_weigh_coarse_by_24():
    assert plots.units(1, 0) == 24
    assert plots.units(0, 1) == 1
    assert plots.units(15, 63) == 423


@pytest.mark.parametrize("drop", [(7, 63), (0, 0), (15, 32)])
def test_line_table_short(tmp_path, drop):
    with pytest.raises(plots.PlotError, match=f"no delay for coarse {drop[0]} fine {drop[1]}"):
        plots.read_line_table(line_table(tmp_path / "line_delays.txt", drop=[drop]))


def test_line_table_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="not understood"):
        plots.read_line_table(line_table(tmp_path / "line_delays.txt", extra="code 4 12 2.3e3ps\n"))


def test_line_table_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot read"):
        plots.read_line_table(tmp_path / "line_delays.txt")


@pytest.mark.parametrize("pairs, reason", [
    (["tt=a", "tt=b"], "given twice"),
    (["tt"], "CORNER=PATH"),
    (["=a"], "CORNER=PATH"),
])
def test_corner_paths_refused(pairs, reason):
    with pytest.raises(plots.PlotError, match=reason):
        plots.corner_paths(pairs)


# SYNTHETIC CODE WORDS
def code_levels(coarse, fine, locked):
    bits = [(coarse >> shift) & 1 for shift in (3, 2, 1, 0)]
    return [VDD * bit for bit in bits] + [VDD * fine, VDD * int(locked)]


def codes_file(path, words, order=SIGNALS, prefix="v(", suffix=")"):
    lines = [" ".join(["time"] + [f"{prefix}{name}{suffix}" for name in order])]
    for index, word in enumerate(words):
        levels = dict(zip(SIGNALS, code_levels(*word)))
        lines.append(" ".join([f"{index * 1e-9:.6e}"] + [f"{levels[name]:.6e}" for name in order]))
    path.write_text("\n".join(lines) + "\n")
    return path


WORDS = [(1, 0, False), (1, 0, False), (8, 1, False), (3, 41, False), (3, 42, True), (3, 42, True)]


def test_codes_decoded(tmp_path):
    steps = plots.read_codes(codes_file(tmp_path / "loop_codes.txt", WORDS), VDD)
    assert steps == [(0.0, 1, 0, False), (2e-9, 8, 1, False), (3e-9, 3, 41, False), (4e-9, 3, 42, True),
                     (5e-9, 3, 42, True)]
    assert [plots.units(coarse, fine) for _, coarse, fine, _ in steps] == [24, 193, 113, 114, 114]


def test_codes_by_name_not_position(tmp_path):
    # Columns in reverse order must decode to the same words.
    path = codes_file(tmp_path / "loop_codes.txt", WORDS, order=tuple(reversed(SIGNALS)), prefix="", suffix="")
    assert plots.read_codes(path, VDD) == plots.read_codes(codes_file(tmp_path / "plain.txt", WORDS), VDD)


def test_codes_swapped_bits_caught(tmp_path):
    # A header with coarse3 and coarse0 swapped reads coarse 1 as 8, so the known answer fails.
    order = list(SIGNALS)
    order[0], order[3] = order[3], order[0]
    path = codes_file(tmp_path / "loop_codes.txt", WORDS)
    lines = path.read_text().splitlines()
    lines[0] = " ".join(["time"] + [f"v({name})" for name in order])
    path.write_text("\n".join(lines) + "\n")
    assert plots.read_codes(path, VDD)[0] == (0.0, 8, 0, False)


@pytest.mark.parametrize("edit, reason", [
    (lambda lines: lines[:1] + [lines[1].replace("0.000000e+00", "zero", 1)] + lines[2:], "not a number"),
    (lambda lines: lines[:2] + [lines[2].rsplit(" ", 1)[0]] + lines[3:], "fields"),
    (lambda lines: lines[:3] + [lines[3].replace("1.800000e+00", "5.000000e+00", 1)] + lines[4:], "no logic level"),
    (lambda lines: lines[:4] + [" ".join(lines[4].split()[:5] + ["1.500000e+02"] + lines[4].split()[6:])] + lines[5:],
     "units at 150 V is no logic level"),
    (lambda lines: lines[:4] + [" ".join(lines[4].split()[:5] + ["-2.400000e+01"] + lines[4].split()[6:])] + lines[5:],
     "units at -24 V is no logic level"),
    (lambda lines: [lines[0].replace("v(units)", "v(unit)")] + lines[1:], "no column for units"),
    (lambda lines: [lines[0].replace("v(coarse0)", "v(coarse1)")] + lines[1:], "2 columns for coarse1"),
    (lambda lines: [lines[0].replace("time", "index")] + lines[1:], "naming time"),
    (lambda lines: lines[:3] + [lines[2]] + lines[3:], "does not increase"),
    (lambda lines: lines[:2], "fewer than 2"),
    (lambda lines: [], "naming time"),
])
def test_codes_garbled(tmp_path, edit, reason):
    path = codes_file(tmp_path / "loop_codes.txt", WORDS)
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(plots.PlotError, match=reason):
        plots.read_codes(path, VDD)


def test_codes_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot open"):
        plots.read_codes(tmp_path / "loop_codes.txt", VDD)


# SYNTHETIC TAPS
def taps_file(path, offsets):
    """P8 rises one period after each P0 edge, plus its offset in seconds."""
    tap0 = [1e-9 + n * PERIOD for n in range(len(offsets) + 2)]
    tap8 = [time + PERIOD + offset for time, offset in zip(tap0, offsets)]
    rise = 40e-12

    def level(edges, time):
        for edge in edges:
            if edge - rise / 2 <= time < edge + PERIOD / 2:
                return VDD * min(1.0, (time - edge + rise / 2) / rise)
        return 0.0

    stop = tap0[-1] + PERIOD / 2
    times = sorted({round(k * 5e-12, 15) for k in range(int(stop / 5e-12) + 1)}
                   | {round(edge + sign * rise / 2, 15) for edge in tap0 + tap8 for sign in (-1, 1)})
    lines = ["time ref p0 p8"]
    lines += [f"{time:.12e} {level(tap0, time):.9e} {level(tap0, time):.9e} {level(tap8, time):.9e}"
              for time in times if time <= stop]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("offsets", [
    [60e-12, 30e-12, -25e-12, 7e-12, -7e-12],
    [-7e-12, 7e-12, -25e-12, 30e-12, 60e-12],
])
def test_p8_errors_known(tmp_path, offsets):
    errors = plots.read_errors(taps_file(tmp_path / "loop_taps.txt", offsets), VDD)
    assert [time for time, _ in errors] == pytest.approx(
        [1e-9 + (n + 1) * PERIOD + offset for n, offset in enumerate(offsets)], abs=1e-14)
    assert [error * 1e12 for _, error in errors] == pytest.approx([offset * 1e12 for offset in offsets], abs=0.05)


def test_p8_errors_missing(tmp_path):
    with pytest.raises(plots.PlotError, match="cannot open"):
        plots.read_errors(tmp_path / "loop_taps.txt", VDD)


def test_p8_errors_garbled(tmp_path):
    path = taps_file(tmp_path / "loop_taps.txt", [10e-12, 20e-12])
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(plots.PlotError, match="not a number"):
        plots.read_errors(path, VDD)


def test_p8_errors_need_p0():
    with pytest.raises(plots.PlotError, match="1 P0 rising edges"):
        plots.p8_errors({"ref": [], "p0": [1e-9], "p8": [1.1e-9]}, 5e-9)


# LOCK TIME
@pytest.mark.parametrize("text, expected", [
    ("locked = 1\nlock_at             =   9.47744e-07\n", 9.47744e-07),
    ("lock_at             =   failed\n", None),
])
def test_lock_time(tmp_path, text, expected):
    path = tmp_path / "run.log"
    path.write_text(text)
    assert plots.read_lock_time(path) == expected


@pytest.mark.parametrize("text, reason", [("locked = 1\n", "no lock_at"), ("lock_at = soon\n", "lock_at is")])
def test_lock_time_refused(tmp_path, text, reason):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=reason):
        plots.read_lock_time(path)


# COMMAND LINE
def test_no_plot_from_a_missing_table(tmp_path):
    out = tmp_path / "tuning.png"
    good = line_table(tmp_path / "tt.txt")
    result = subprocess.run([sys.executable, str(SCRIPT), "tuning", "--line", f"tt={good}",
                             "--line", f"ss={tmp_path / 'ss.txt'}", "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert not out.exists()



# PHASE NOISE TABLE
PHASE_TABLE = """# Phase noise of P8 at 400 MHz by source in dBc/Hz at tt
offset_hz inbuf cell tapbuf bias dac total
100000 -150.00 -110.50 -149.00 -105.00 -100.00 -98.50
1e+06 -160.00 -120.50 -159.00 -115.00 -110.00 -108.50
"""


def test_phase_noise_table(tmp_path):
    path = tmp_path / "phase_noise.txt"
    path.write_text(PHASE_TABLE)
    offsets, curves = plots.read_phase_noise(path)
    assert offsets == [1e5, 1e6]
    assert curves["dac"] == [-100.0, -110.0]
    assert curves["cell"] == [-110.5, -120.5]
    assert list(curves) == ["inbuf", "cell", "tapbuf", "bias", "dac", "total"]


@pytest.mark.parametrize("text", [PHASE_TABLE.replace("offset_hz", "offset"), PHASE_TABLE.replace(" -98.50", ""),
                                  PHASE_TABLE.replace("-160.00", "low"), PHASE_TABLE.replace("1e+06", "1e+04"),
                                  PHASE_TABLE.split("1e+06")[0]])
def test_phase_noise_table_garbled(tmp_path, text):
    path = tmp_path / "phase_noise.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError):
        plots.read_phase_noise(path)


def test_phase_noise_table_missing(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_phase_noise(tmp_path / "phase_noise.txt")


def test_rms_from_the_run_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("lock_code = 134\nrj_rms_ps = 2.5\n")
    assert plots.read_rms(path) == 2.5
    path.write_text("rj_rms_ps = 2.5\nrj_rms_ps = 2.6\n")
    with pytest.raises(plots.PlotError):
        plots.read_rms(path)
