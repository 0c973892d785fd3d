import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import line_figures  # noqa: E402

# KNOWN LINE
# D = 600 ps + 200000 ps.uA / I, with I = 24 + 9.6*coarse + 0.4*fine uA.
def model_delay(coarse, fine):
    return 600.0 + 200000.0 / (24.0 + 9.6 * coarse + 0.4 * fine)


def model_table(codes, lock, override=None):
    override = override or {}
    lines = [f"lock {lock[0]} {lock[1]}"]
    for coarse, fine in codes:
        value = override.get((coarse, fine), f"{model_delay(coarse, fine):.4f}")
        lines.append(f"code {coarse} {fine} {value}")
    return "\n".join(lines) + "\n"


def band_codes():
    return [(coarse, fine) for coarse in range(16) for fine in line_figures.BAND_FINES]


def model_lock():
    coarse = max(c for c in range(16) if model_delay(c, 32) >= 2500)
    fine = max(f for f in range(64) if model_delay(coarse, f) >= 2500)
    return coarse, fine


def full_table(override=None):
    lock = model_lock()
    codes = band_codes() + [(lock[0], fine) for fine in range(64)]
    return model_table(sorted(set(codes)), lock, override)


def parse(lines):
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def test_known_line():
    values = parse(line_figures.figures(full_table()))
    lock = model_lock()
    assert values["delay_slowest_ps"] == [pytest.approx(model_delay(0, 0), abs=0.01)]
    assert values["delay_fastest_ps"] == [pytest.approx(model_delay(15, 63), abs=0.01)]
    assert values["lock_coarse"] == [lock[0]]
    assert values["lock_fine"] == [lock[1]]
    first = lock[1] - 3
    expected = [model_delay(lock[0], f) - model_delay(lock[0], f + 1) for f in range(first, first + 8)]
    assert values["fine_step_ps"] == pytest.approx(expected, abs=0.002)
    assert all(step > 0 for step in values["fine_step_ps"])


def test_band_reach_known_values():
    reach = parse(line_figures.figures(full_table()))["band_reach_pct"]
    assert len(reach) == 30
    step = model_delay(0, 32) - model_delay(1, 32)
    upper = model_delay(0, 32) - model_delay(0, 63)
    lower = model_delay(1, 0) - model_delay(1, 31)
    assert reach[0] == pytest.approx(100 * upper / step, abs=0.01)
    assert reach[1] == pytest.approx(100 * lower / step, abs=0.01)
    # a coarse step of 24 fine units against 31 units of reach
    assert 110 < min(reach) < 31 / 24 * 100


def test_halved_fine_range_shows():
    halved = {(c, f): f"{model_delay(c, 32 + (f - 32) / 2):.4f}" for c in range(16) for f in (31, 63)}
    halved.update({(c, 0): f"{model_delay(c, 16):.4f}" for c in range(16)})
    reach = parse(line_figures.figures(full_table(halved)))["band_reach_pct"]
    assert min(reach) < 70


def test_worst_band_reach_either_order():
    # one shrunken band low in the table, then one high in the table
    for coarse in (1, 13):
        shrunk = {(coarse, 63): f"{model_delay(coarse, 47):.4f}"}
        reach = parse(line_figures.figures(full_table(shrunk)))["band_reach_pct"]
        assert min(reach) == pytest.approx(reach[2 * coarse])
        assert min(reach) < 80


def test_reversed_fine_slope_gives_negative_steps():
    reversed_codes = {(c, f): f"{model_delay(c, 63 - f):.4f}" for c in range(16) for f in range(64)}
    codes = [(c, f) for c in range(16) for f in range(64)]
    delays, _ = line_figures.read_table(model_table(codes, (0, 0), reversed_codes))
    lock = line_figures.lock_code(delays)
    values = parse(line_figures.figures(model_table(codes, lock, reversed_codes)))
    assert all(step < 0 for step in values["fine_step_ps"])


def test_swapped_taps_fail():
    flipped = {code: f"{-model_delay(*code):.4f}" for code in band_codes()}
    with pytest.raises(line_figures.TableError, match="not a line delay"):
        line_figures.figures(full_table(flipped))


def test_reversed_coarse_step_fails():
    with pytest.raises(line_figures.TableError, match="does not shorten"):
        line_figures.figures(full_table({(4, 32): f"{model_delay(6, 32):.4f}"}))


def test_missing_edge_fails():
    with pytest.raises(line_figures.TableError, match="no edge"):
        line_figures.figures(full_table({(0, 0): "missing"}))


def test_missing_code_fails():
    text = "\n".join(line for line in full_table().splitlines() if line != f"code 7 32 {model_delay(7, 32):.4f}")
    with pytest.raises(line_figures.TableError, match="coarse 7 fine 32"):
        line_figures.figures(text)


def test_garbled_lines_fail():
    for bad in ("code 3 x 1200", "code 3 31", "delay 3 31 1200", "code 3 31 -5", "code 3 31 nan"):
        with pytest.raises(line_figures.TableError):
            line_figures.figures(full_table() + bad + "\n")


def test_no_lock_line_fails():
    text = "\n".join(full_table().splitlines()[1:])
    with pytest.raises(line_figures.TableError, match="no lock code"):
        line_figures.figures(text)


def test_wrong_lock_code_fails():
    lock = model_lock()
    text = full_table().replace(f"lock {lock[0]} {lock[1]}", f"lock {lock[0]} {lock[1] + 2}")
    with pytest.raises(line_figures.TableError, match="lock code"):
        line_figures.figures(text)


def test_command_on_table(tmp_path):
    table = tmp_path / "line_delays.txt"
    table.write_text(full_table())
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "line_figures.py"), str(table)],
                          capture_output=True, text=True)
    assert done.returncode == 0
    values = parse(done.stdout.splitlines())
    assert values["delay_slowest_ps"] == [pytest.approx(model_delay(0, 0), abs=0.01)]
    assert len(values["fine_step_ps"]) == 8


def test_command_without_table_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "line_figures.py"), str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_fine_msb_dip_is_reported_not_hidden():
    # fine codes from 32 up lose 16 units, as a fine MSB switch that starves would
    def dipped(coarse, fine):
        return model_delay(coarse, fine - 16 if fine >= 32 else fine)

    codes = [(c, f) for c in range(16) for f in range(64)]
    override = {code: f"{dipped(*code):.4f}" for code in codes}
    delays, _ = line_figures.read_table(model_table(codes, (0, 0), override))
    lock = line_figures.lock_code(delays)
    assert lock == (7, 51)
    values = parse(line_figures.figures(model_table(codes, lock, override)))
    assert min(values["band_reach_pct"]) < 110
