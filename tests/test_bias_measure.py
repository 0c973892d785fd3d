import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import bias_measure  # noqa: E402

VDD = 1.8
EDGE = 2e-6
STEP = 1e-9
STOP = 5e-6
TAU = 20e-9


def write_waves(path, iref_b=10e-6, iref_c=None, en_c=None, vbn_c=None):
    names = bias_measure.COLUMNS
    rows = []
    count = int(round(STOP / STEP)) + 1
    for index in range(count):
        time = index * STEP
        after = max(0.0, time - EDGE)
        started = 1 - math.exp(-after / TAU) if time >= EDGE else 0.0
        values = {
            "time": time,
            "iref_a": 10e-6,
            "iref_b": iref_b,
            "iref_c": iref_c(time) if iref_c else 10e-6 * started,
            "supply_a": 30e-6,
            "supply_c": 30e-6 * started + 1e-12,
            "en_c": en_c(time) if en_c else (VDD if time >= EDGE else 0.0),
            "vbn_c": vbn_c(time) if vbn_c else 0.7 * started,
            "vbp_c": 1.8 - 0.8 * started,
        }
        rows.append(" ".join(f"{values[name]:.9e}" for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def run(path):
    return bias_measure.measure(bias_measure.read_waves(path), VDD)


def test_known_answer(tmp_path):
    figures, failure = run(write_waves(tmp_path / "w.txt"))
    assert failure is None
    assert figures["iref_ua"] == pytest.approx(10.0, rel=1e-6)
    assert figures["supply_ua"] == pytest.approx(30.0, rel=1e-6)
    assert figures["start_ratio"] == pytest.approx(1.0, rel=1e-6)
    assert figures["en_start_ratio"] == pytest.approx(1.0, rel=1e-4)
    # 1% of an exponential is reached after tau * ln(100)
    assert figures["en_settle_ns"] == pytest.approx(TAU * math.log(100) * 1e9, abs=2)


def test_half_current_after_ramp(tmp_path):
    figures, _ = run(write_waves(tmp_path / "w.txt", iref_b=5e-6))
    assert figures["start_ratio"] == pytest.approx(0.5, rel=1e-6)


def test_slowest_signal_sets_settling_in_either_order(tmp_path):
    slow = 3 * TAU
    def late_vbn(time):
        return 0.7 * (1 - math.exp(-(time - EDGE) / slow)) if time >= EDGE else 0.0
    figures, _ = run(write_waves(tmp_path / "a.txt", vbn_c=late_vbn))
    assert figures["en_settle_ns"] == pytest.approx(slow * math.log(100) * 1e9, abs=2)

    def late_iref(time):
        return 10e-6 * (1 - math.exp(-(time - EDGE) / slow)) if time >= EDGE else 0.0
    figures, _ = run(write_waves(tmp_path / "b.txt", iref_c=late_iref))
    assert figures["en_settle_ns"] == pytest.approx(slow * math.log(100) * 1e9, abs=2)


def test_falling_en_is_no_edge(tmp_path):
    path = write_waves(tmp_path / "w.txt", en_c=lambda time: 0.0 if time >= EDGE else VDD)
    with pytest.raises(bias_measure.MeasureError):
        run(path)


def test_missing_en_edge(tmp_path):
    path = write_waves(tmp_path / "w.txt", en_c=lambda time: 0.0)
    with pytest.raises(bias_measure.MeasureError):
        run(path)


def test_reference_that_never_starts(tmp_path):
    figures, failure = run(write_waves(tmp_path / "w.txt", iref_b=0.0, iref_c=lambda time: 0.0))
    assert figures["start_ratio"] == 0.0
    assert figures["en_start_ratio"] == 0.0
    assert "en_settle_ns" not in figures
    assert failure


def test_missing_file(tmp_path):
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.read_waves(tmp_path / "absent.txt")


def test_missing_column(tmp_path):
    path = write_waves(tmp_path / "w.txt")
    text = path.read_text().replace("vbp_c", "other", 1)
    path.write_text(text)
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.read_waves(path)


def test_garbled_line(tmp_path):
    path = write_waves(tmp_path / "w.txt")
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.read_waves(path)


def write_temperatures(path, rows=((-40, "1.2E-05"), (105, "9.0E-06")), header="temp iref_a"):
    path.write_text(header + "\n" + "".join(f"{temp} {current}\n" for temp, current in rows))
    return path


def temperatures(path):
    return bias_measure.temperature_figures(bias_measure.read_temperatures(path))


def test_temperature_known_answer(tmp_path):
    figures = temperatures(write_temperatures(tmp_path / "t.txt"))
    assert figures["iref_cold_ua"] == pytest.approx(12.0, rel=1e-9)
    assert figures["iref_hot_ua"] == pytest.approx(9.0, rel=1e-9)
    assert figures["iref_hot_cold_ratio"] == pytest.approx(0.75, rel=1e-9)


def test_temperature_rows_in_either_order(tmp_path):
    rows = ((105, "1.2E-05"), (-40, "9.0E-06"))
    figures = temperatures(write_temperatures(tmp_path / "t.txt", rows))
    assert figures["iref_cold_ua"] == pytest.approx(9.0, rel=1e-9)
    assert figures["iref_hot_cold_ratio"] == pytest.approx(4 / 3, rel=1e-9)


@pytest.mark.parametrize("rows", [
    ((-40, "1.2E-05"),),
    ((-40, "1.2E-05"), (105, "9.0E-06"), (105, "9.0E-06")),
    ((-40, "1.2E-05"), (27, "9.0E-06")),
    ((-40, "1.2E-05"), (105, "9.0X-06")),
    ((-40, "1.2E-05"), (105, "nan")),
    ((-40, "1.2E-05"), ("105 9.0E-06", "1")),
])
def test_temperature_file_garbled(tmp_path, rows):
    with pytest.raises(bias_measure.MeasureError):
        temperatures(write_temperatures(tmp_path / "t.txt", rows))


def test_temperature_file_without_header(tmp_path):
    with pytest.raises(bias_measure.MeasureError):
        temperatures(write_temperatures(tmp_path / "t.txt", header="temp iref"))


def test_temperature_file_missing(tmp_path):
    with pytest.raises(bias_measure.MeasureError):
        bias_measure.read_temperatures(tmp_path / "absent.txt")


def test_reference_off_at_one_end(tmp_path):
    rows = ((-40, "1.2E-05"), (105, "2.0E-13"))
    with pytest.raises(bias_measure.MeasureError):
        temperatures(write_temperatures(tmp_path / "t.txt", rows))


def test_main_fails_without_vdd(tmp_path, monkeypatch):
    write_waves(tmp_path / "bias_waves.txt")
    write_temperatures(tmp_path / "bias_temperature.txt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert bias_measure.main(["bias_measure.py", str(tmp_path)]) == 1
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bias_measure.main(["bias_measure.py", str(tmp_path)]) == 0


def test_main_fails_without_temperature_file(tmp_path, monkeypatch):
    write_waves(tmp_path / "bias_waves.txt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bias_measure.main(["bias_measure.py", str(tmp_path)]) == 1
