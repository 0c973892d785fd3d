import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model_fit as fit  # noqa: E402

# KNOWN LINE
# D = 0.6 ns + 400 ns.unit / (50 + 24 c0 + 48 c1 + 96 c2 + 192 c3 + f)
KNOWN = {"line_fixed_ns": 0.6, "line_gain": 400.0, "base_current": 50.0, "unit_current": 1.0,
         "coarse_weight0": 24.0, "coarse_weight1": 48.0, "coarse_weight2": 96.0, "coarse_weight3": 192.0}
CODES = [(8, 63), (8, 32), (8, 0), (6, 32), (4, 63), (4, 32), (2, 32), (0, 63), (1, 32), (0, 32), (0, 0)]


def known_points(constants=KNOWN):
    return [(c, f, fit.line_delay(constants, c, f)) for c, f in CODES]


def write(path, text):
    path.write_text(text)
    return path


# WRDATA
def test_wrdata_columns_by_name(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) v(xcore.p0)\n 0 0.1 1.0\n 1e-9 0.2 2.0\n")
    table = fit.read_wrdata(path, ["xcore.p0", "a"])
    assert table["time"] == [0.0, 1e-9]
    assert table["a"] == [0.1, 0.2]
    assert table["xcore.p0"] == [1.0, 2.0]


@pytest.mark.parametrize("text, words", [
    ("", "no header"),
    (" v(a) time\n 0 1\n 1 2\n", "no header"),
    (" time v(b)\n 0 1\n 1 2\n", "0 columns for a"),
    (" time v(a)\n 0 1\n 1\n", "1 fields"),
    (" time v(a)\n 0 1\n 1 x\n", "not numbers"),
    (" time v(a)\n 1 1\n 0 2\n", "back in time"),
    (" time v(a)\n 0 1\n", "no waveform"),
])
def test_wrdata_refuses_garbled_files(tmp_path, text, words):
    with pytest.raises(fit.FitError, match=words):
        fit.read_wrdata(write(tmp_path / "w.txt", text), ["a"])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.read_wrdata(tmp_path / "absent.txt", ["a"])


# CROSSINGS
def test_crossings_interpolate_and_tell_the_edges_apart():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 0.0, 1.8, 1.8, 0.0]
    assert fit.crossings(times, values, 0.9) == [1.5]
    assert fit.crossings(times, values, 0.9, rising=False) == [3.5]
    assert fit.crossings(times, values, 0.45) == [1.25]


def test_follow_edges_takes_each_taps_next_edge():
    taps = [[1.0, 11.0], [2.0, 12.0], [3.0, 13.0], [4.0, 14.0], [5.0, 15.0], [6.0, 16.0], [7.0, 17.0], [8.0, 18.0],
            [9.5, 19.0]]
    assert fit.follow_edges(taps, [0.5, 10.5]) == [[1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0, 9.5],
                                                  [11.0, 12.0, 13.0, 14.0, 15.0, 16.0, 17.0, 18.0, 19.0]]
    # an edge still in the line at the end ends the list
    taps[8] = [9.5]
    assert len(fit.follow_edges(taps, [0.5, 10.5])) == 1
    with pytest.raises(fit.FitError):
        fit.follow_edges(taps[:8], [0.5])


def test_clean_delays_drop_a_pulse_that_died():
    launches = [0.0, 10.0, 20.0]
    edges = [[1.0 + k for k in range(9)], [21.0 + k for k in range(9)], [21.0 + k for k in range(9)]]
    assert fit.clean_delays(launches, edges) == [(0.0, 8.0)]
    edges[1] = [11.0 + k for k in range(9)]
    assert fit.clean_delays(launches, edges) == [(0.0, 8.0), (10.0, 8.0), (20.0, 8.0)]


# LINE FIT
def test_fit_recovers_a_known_line():
    constants, rms = fit.fit_line(known_points())
    assert rms < 1e-6
    for name, value in KNOWN.items():
        assert constants[name] == pytest.approx(value, rel=1e-3), name


def test_fit_tells_each_coarse_bit_apart():
    other = dict(KNOWN, coarse_weight1=24.0, coarse_weight0=48.0)
    constants, _ = fit.fit_line(known_points(other))
    assert constants["coarse_weight0"] == pytest.approx(48.0, rel=1e-3)
    assert constants["coarse_weight1"] == pytest.approx(24.0, rel=1e-3)


def test_fit_reports_its_residual():
    points = known_points()
    coarse, fine, delay = points[3]
    points[3] = (coarse, fine, delay + 0.010)
    _, rms = fit.fit_line(points)
    assert 0.001 < rms < 0.005


def test_fit_needs_enough_codes():
    with pytest.raises(fit.FitError, match="codes"):
        fit.fit_line(known_points()[:7])


def test_fit_refuses_a_coarse_bit_that_lengthens_the_line():
    with pytest.raises(fit.FitError, match="coarse bit 2"):
        fit.fit_line(known_points(dict(KNOWN, coarse_weight2=-20.0)))


@pytest.mark.parametrize("point", [(16, 0, 3.0), (0, 64, 3.0), (0, 0, -1.0)])
def test_fit_refuses_points_out_of_range(point):
    with pytest.raises(fit.FitError, match="out of range"):
        fit.fit_line(known_points() + [point])


def test_lag_recovers_a_known_time_constant():
    samples = []
    for before, after in ((300.0, 250.0), (250.0, 180.0), (120.0, 100.0)):
        for tenth in range(1, 60):
            t = tenth / 10
            current = after + (before - after) * math.exp(-t / 1.7)
            ratio = (0.6 + 400.0 / current) / (0.6 + 400.0 / after)
            samples.append((t, before, after, ratio))
    assert fit.fit_lag(samples, KNOWN) == pytest.approx(1.7, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.fit_lag(samples[:3], KNOWN)


# BIAS START
def bias_delays(start, rise, end=600e-9):
    delays = []
    for step in range(1, int(end / 2.5e-9)):
        t = 20e-9 + step * 2.5e-9
        share = 1.0 - math.exp(-(t - 20e-9 - start) / rise) if t - 20e-9 > start else 0.0
        if share > 0.2:
            delays.append((t, 0.6e-9 + 1.4e-9 / share))
    return delays


def test_bias_start_recovers_start_and_rise():
    start, rise, settled = fit.bias_start(bias_delays(150e-9, 20e-9), 20e-9, 0.6e-9)
    assert start == pytest.approx(150e-9, rel=0.01)
    assert rise == pytest.approx(20e-9, rel=0.01)
    # the delay is within 1% of 2 ns once the current is within 0.7/70 of its final value
    expected = 150e-9 + 20e-9 * math.log(1.4 / (0.01 * 2.0) - 1.0)
    assert settled == pytest.approx(expected, abs=2.6e-9)


def test_bias_start_refuses_an_unsettled_or_short_run():
    with pytest.raises(fit.FitError, match="not settled"):
        fit.bias_start(bias_delays(150e-9, 80e-9, end=300e-9), 20e-9, 0.6e-9)
    with pytest.raises(fit.FitError, match="edges"):
        fit.bias_start(bias_delays(150e-9, 20e-9)[:5], 20e-9, 0.6e-9)


# DETECTOR
def test_detector_flip_between_last_high_and_first_low():
    decisions = [(-10.0, 1), (10.0, 0), (0.0, 1), (5.0, 0), (2.5, 1), (3.75, 0)]
    assert fit.detector_flip(decisions) == pytest.approx((3.125, 1.25))
    shuffled = list(decisions)
    random.Random(3).shuffle(shuffled)
    assert fit.detector_flip(shuffled) == pytest.approx((3.125, 1.25))


def test_detector_flip_counts_an_unresolved_output_in_the_window():
    assert fit.detector_flip([(-10.0, 1), (10.0, 0), (0.0, 1), (5.0, None)]) == pytest.approx((5.0, 10.0))


def test_detector_flip_refuses_the_wrong_polarity_or_a_second_flip():
    with pytest.raises(fit.FitError, match="early p8"):
        fit.detector_flip([(-10.0, 0), (10.0, 1), (0.0, 1)])
    with pytest.raises(fit.FitError, match="high again"):
        fit.detector_flip([(-10.0, 1), (-5.0, 0), (5.0, 1), (10.0, 0)])


def test_bands_cover_both_flips_in_either_order():
    assert fit.combine_flips([(2.0, 1.0), (-1.0, 0.5)]) == pytest.approx((0.625, 3.75))
    assert fit.combine_flips([(-1.0, 0.5), (2.0, 1.0)]) == pytest.approx((0.625, 3.75))


# PARAMETER FILE
def full_constants():
    return {name: float(index) for index, name in enumerate(fit.CONSTANT_NAMES)} | {"format": 1.0}


def test_constants_round_trip(tmp_path):
    path = tmp_path / "c.txt"
    fit.write_constants(full_constants(), path, ["fitted at tt"])
    text = path.read_text()
    assert text.startswith("# fitted at tt\n")
    assert fit.read_constants(text) == full_constants()


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("lag_ns 9\n", ""), "no lag_ns"),
    (lambda text: text + "lag_ns 3\n", "twice"),
    (lambda text: text.replace("lag_ns 9", "lag_ns nine"), "no number"),
    (lambda text: text + "speed 2\n", "not understood"),
])
def test_constants_refuse_garbled_files(tmp_path, change, words):
    path = tmp_path / "c.txt"
    fit.write_constants(full_constants(), path)
    with pytest.raises(fit.FitError, match=words):
        fit.read_constants(change(path.read_text()))


def test_constants_need_every_value(tmp_path):
    constants = full_constants()
    del constants["retime_ns"]
    with pytest.raises(fit.FitError, match="retime_ns"):
        fit.write_constants(constants, tmp_path / "c.txt")


# MODEL OUTPUT
MODEL_TEXT = """lock_time_us = 2.138
lock at 200 MHz after 2.143 us
lock at 220 MHz after 9.500 us
lock at 240 MHz after 1.735 us
relock_us = 1.636
model_assertions = 0
"""


def test_model_figures_and_sweep():
    assert fit.model_figures(MODEL_TEXT, ("lock_time_us", "relock_us", "model_assertions")) == {
        "lock_time_us": 2.138, "relock_us": 1.636, "model_assertions": 0.0}
    assert fit.lock_sweep(MODEL_TEXT) == {200.0: 2.143, 220.0: 9.5, 240.0: 1.735}


def test_sweep_worst_in_either_order():
    forward = "lock at 200 MHz after 2.0 us\nlock at 300 MHz after 7.0 us\n"
    backward = "lock at 300 MHz after 7.0 us\nlock at 200 MHz after 2.0 us\n"
    assert max(fit.lock_sweep(forward).values()) == 7.0
    assert max(fit.lock_sweep(backward).values()) == 7.0


@pytest.mark.parametrize("text, words", [
    ("lock_time_us = 2.1\n", "no relock_us"),
    ("lock_time_us = 2.1\nrelock_us = 1\nrelock_us = 2\n", "twice"),
    ("lock_time_us = 2.1\nrelock_us = fast\n", "no relock_us"),
])
def test_model_figures_refuse_missing_or_doubled_figures(text, words):
    with pytest.raises(fit.FitError, match=words):
        fit.model_figures(text, ("lock_time_us", "relock_us"))


def test_lock_sweep_refuses_garbled_or_empty_lines():
    with pytest.raises(fit.FitError, match="not understood"):
        fit.lock_sweep("lock at 200 MHz after soon\n")
    with pytest.raises(fit.FitError, match="twice"):
        fit.lock_sweep("lock at 200 MHz after 1 us\nlock at 200 MHz after 2 us\n")
    with pytest.raises(fit.FitError, match="no lock"):
        fit.lock_sweep("relock_us = 1\n")
