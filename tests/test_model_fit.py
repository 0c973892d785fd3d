import math
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import model_fit as fit  # noqa: E402

# KNOWN LINE
# D = 0.6 ns + 400 ns.unit / (50 + 24 c0 + 48 c1 + 96 c2 + 192 c3 + If(c) f), If 1 below coarse 6 and 2 from it
KNOWN = {"line_fixed_ns": 0.6, "line_gain": 400.0, "base_current": 50.0, "fine_weight_low": 1.0,
         "fine_weight_high": 2.0, "fine_law_code": 6, "coarse_weight0": 24.0, "coarse_weight1": 48.0,
         "coarse_weight2": 96.0, "coarse_weight3": 192.0}
LAW = (6, 1.0)  # the known line's law code and low level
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


# DAC FIT
# The known DAC gives 0.5 uA a unit, so its currents are KNOWN's in units of 0.5 uA.
UNIT_A = 0.5e-6
WEIGHTS = {name: KNOWN[name] for name in ("coarse_weight0", "coarse_weight1", "coarse_weight2", "coarse_weight3",
                                          "fine_weight_low", "fine_weight_high", "fine_law_code")}


def known_currents(constants=KNOWN, unit=UNIT_A):
    return [(c, f, fit.code_current(constants, c, f) * unit) for c, f in CODES]


def test_dac_fit_gives_back_its_weights():
    weights, unit, base, worst = fit.fit_dac(known_currents(), LAW)
    assert unit == pytest.approx(UNIT_A, rel=1e-9)
    assert base == pytest.approx(50.0, rel=1e-9)
    assert worst < 1e-9
    for name, value in WEIGHTS.items():
        assert weights[name] == pytest.approx(value, rel=1e-9), name


def test_dac_fit_counts_in_the_laws_low_level():
    weights, unit, base, _ = fit.fit_dac(known_currents(), (6, 0.5))
    assert unit == pytest.approx(2 * UNIT_A, rel=1e-9)
    assert weights["fine_weight_low"] == 0.5
    assert weights["fine_weight_high"] == pytest.approx(1.0, rel=1e-9)
    assert weights["coarse_weight3"] == pytest.approx(96.0, rel=1e-9)
    assert base == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("change", [{"coarse_weight3": 384.0}, {"coarse_weight1": 24.0, "coarse_weight0": 48.0},
                                    {"fine_weight_high": 1.0}, {"fine_weight_high": 4.0},
                                    {"coarse_weight2": 192.0, "coarse_weight3": 96.0}])
def test_dac_fit_tells_each_weight_apart(change):
    weights, _, _, _ = fit.fit_dac(known_currents(KNOWN | change), LAW)
    for name, value in (WEIGHTS | change).items():
        assert weights[name] == pytest.approx(value, rel=1e-9), name


def test_dac_fit_splits_the_fine_levels_at_the_law_code():
    # Read with the split at coarse 7, coarse 6 falls under the low level, which leaves a residual of
    # the level's difference over 32 codes.
    _, _, _, worst = fit.fit_dac(known_currents(), (7, 1.0))
    assert worst > 5.0
    swapped = KNOWN | {"fine_weight_low": 2.0, "fine_weight_high": 1.0}
    weights, unit, _, _ = fit.fit_dac(known_currents(swapped), (6, 2.0))
    assert unit == pytest.approx(UNIT_A, rel=1e-9)
    assert weights["fine_weight_high"] == pytest.approx(1.0, rel=1e-9)


def test_dac_fit_reports_a_current_off_its_law():
    # Two units on coarse 6 alone, of which the least squares leaves about a quarter at that code
    currents = known_currents()
    coarse, fine, amperes = currents[3]
    currents[3] = (coarse, fine, amperes + 2 * UNIT_A)
    _, _, _, worst = fit.fit_dac(currents, LAW)
    assert 0.25 < worst < 2.0


def test_dac_fit_needs_fine_codes_on_both_sides_of_the_law_code():
    currents = [point for point in known_currents() if point[0] < 6 or point[1] == 32] + [(9, 32, 1e-4), (10, 32, 1.1e-4)]
    with pytest.raises(fit.FitError, match="from coarse 6 hold one fine code"):
        fit.fit_dac(currents, LAW)


def test_dac_fit_takes_the_law_from_the_dac_script():
    law = fit.hop_table.load_law()
    assert fit.dac_law() == (law.FINE_LAW_CODE, law.FINE_LOW_UNITS / law.FINE_REFERENCE_UNITS)


@pytest.mark.parametrize("currents, words", [
    (known_currents()[:7], "codes"),
    (known_currents() + [(16, 0, 1e-4)], "no DAC code"),
    ([(c, f, 0.0 if (c, f) == (4, 32) else i) for c, f, i in known_currents()], "coarse 4 fine 32 is 0 A"),
    ([(c, f, math.nan if (c, f) == (0, 0) else i) for c, f, i in known_currents()], "coarse 0 fine 0 is nan A"),
    ([(c, f, i * (0.1 if c & 4 else 1.0)) for c, f, i in known_currents()], "coarse bit 2 adds no current"),
    ([(c, f, 1e-5) for c, f, _ in known_currents()], "a fine unit adds"),
])
def test_dac_fit_refuses_a_missing_or_garbled_current(currents, words):
    with pytest.raises(fit.FitError, match=words):
        fit.fit_dac(currents, LAW)


# LINE FIT
def test_fit_recovers_a_known_line():
    constants, rms = fit.fit_line(known_points(), WEIGHTS)
    assert rms < 1e-6
    for name, value in KNOWN.items():
        assert constants[name] == pytest.approx(value, rel=1e-4), name


def test_fit_holds_the_dacs_weights():
    # A DAC whose MSB is read at twice its weight no longer fits the delays.
    constants, rms = fit.fit_line(known_points(), WEIGHTS | {"coarse_weight3": 384.0})
    assert constants["coarse_weight3"] == 384.0
    assert rms > 0.05


def test_fit_reports_its_residual():
    points = known_points()
    coarse, fine, delay = points[3]
    points[3] = (coarse, fine, delay + 0.010)
    _, rms = fit.fit_line(points, WEIGHTS)
    assert 0.001 < rms < 0.005


def test_fit_needs_enough_codes():
    with pytest.raises(fit.FitError, match="codes"):
        fit.fit_line(known_points()[:3], WEIGHTS)


@pytest.mark.parametrize("point, words", [((16, 0, 3.0), "no DAC code"), ((0, 64, 3.0), "no DAC code"),
                                          ((0, 0, -1.0), "out of range")])
def test_fit_refuses_points_out_of_range(point, words):
    with pytest.raises(fit.FitError, match=words):
        fit.fit_line(known_points() + [point], WEIGHTS)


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


def test_bias_start_reads_the_final_delay_from_a_slow_tail():
    start, rise, _ = fit.bias_start(bias_delays(150e-9, 40e-9, end=380e-9), 20e-9, 0.6e-9)
    assert start == pytest.approx(150e-9, rel=0.01)
    assert rise == pytest.approx(40e-9, rel=0.02)


def test_settled_value_of_a_known_tail():
    assert fit.settled_value([2.0 + 0.5 * 0.98 ** n for n in range(100)]) == pytest.approx(2.0, abs=1e-9)
    assert fit.settled_value([2.0 - 0.5 * 0.98 ** n for n in range(100)]) == pytest.approx(2.0, abs=1e-9)
    with pytest.raises(fit.FitError, match="does not settle"):
        fit.settled_value([2.0 + 0.001 * n for n in range(100)])


def test_settled_value_of_a_settled_tail_with_scatter():
    # 6 ps of scatter on 2 ns, the time step's noise on the bias run at ff, around a still delay
    scatter = [0.006, -0.004, 0.002, -0.006, 0.001, -0.002, 0.005]
    values = [2.0 + scatter[n % 7] for n in range(75)]
    assert fit.settled_value(values) == pytest.approx(2.0, abs=0.006)
    with pytest.raises(fit.FitError, match="does not settle"):
        fit.settled_value([value + 0.002 * n for n, value in enumerate(values)])


# The last 40 clean delays in ps of the model bench's bias run at ff on commit c15a02f, where vbn,
# vbp, iref and fref were still to 10 uV from 300 ns on and the last edges dipped by up to 12 ps.
FF_TAIL_PS = [2023.6, 2023.8, 2023.4, 2019.6, 2020.3, 2021.2, 2022.8, 2023.1, 2023.0, 2022.9, 2022.9, 2022.9,
              2022.9, 2022.9, 2023.0, 2022.9, 2023.0, 2022.0, 2022.6, 2022.2, 2022.4, 2022.2, 2022.2, 2022.2,
              2022.2, 2022.2, 2022.1, 2022.2, 2022.1, 2022.2, 2022.3, 2022.0, 2022.1, 2022.0, 2019.3, 2022.3,
              2020.4, 2009.8, 2016.8, 2019.6]


def test_settled_value_of_a_still_tail_with_late_dips():
    values = [value * 1e-3 for value in FF_TAIL_PS]
    assert fit.settled_value(values) == pytest.approx(2.0206, abs=0.002)
    with pytest.raises(fit.FitError, match="does not settle"):
        fit.settled_value([value + 0.005 * n for n, value in enumerate(values)])


def test_bias_start_refuses_an_unsettled_or_short_run():
    with pytest.raises(fit.FitError, match="within 2%"):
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
    return {name: float(index) for index, name in enumerate(fit.CONSTANT_NAMES)} | {"format": 3.0}


def test_constants_round_trip(tmp_path):
    path = tmp_path / "c.txt"
    fit.write_constants(full_constants(), path, ["fitted at tt"])
    text = path.read_text()
    assert text.startswith("# fitted at tt\n")
    assert fit.read_constants(text) == full_constants()


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("lag_ns 11\n", ""), "no lag_ns"),
    (lambda text: text + "lag_ns 3\n", "twice"),
    (lambda text: text.replace("lag_ns 11", "lag_ns nine"), "no number"),
    (lambda text: text + "speed 2\n", "not understood"),
    (lambda text: text.replace("format 3", "format 2"), "format 2, not 3"),
    (lambda text: text.replace("dcc_window_ps 23\n", ""), "no dcc_window_ps"),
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


# DUTY SETTLING
DUTY_TEXT = """hop_assertions = 0
duty at 400 MHz and 40%: settled 2.220 us after lock, code 60
duty at 400 MHz and 60%: settled 2.140 us after lock, code 4
duty at 200 MHz and 45%: settled 2.800 us after lock, code 47
duty at 200 MHz and 55%: settled 2.680 us after lock, code 18
duty_settle_us = 2.800
"""


def test_duty_cases_and_worst():
    assert fit.duty_cases(DUTY_TEXT) == {(400, 40): (2.22, 60), (400, 60): (2.14, 4), (200, 45): (2.8, 47),
                                         (200, 55): (2.68, 18)}
    assert fit.duty_settle(DUTY_TEXT) == 2.8


# The slowest case first and last, with the model's worst line to match
@pytest.mark.parametrize("first, last", [(4.1, 1.3), (1.3, 4.1)])
def test_duty_worst_in_either_order(first, last):
    text = (f"duty at 400 MHz and 40%: settled {first:.3f} us after lock, code 58\n"
            "duty at 400 MHz and 60%: settled 2.000 us after lock, code 6\n"
            "duty at 200 MHz and 45%: settled 2.500 us after lock, code 45\n"
            f"duty at 200 MHz and 55%: settled {last:.3f} us after lock, code 19\n"
            "duty_settle_us = 4.100\n")
    assert fit.duty_settle(text) == 4.1


def test_duty_case_that_did_not_settle_gives_no_figure():
    text = DUTY_TEXT.replace("settled 2.140 us after lock, code 4",
                             "not settled, duty_locked low 1024 clk_logic cycles after lock, code 0")
    text = text.replace("duty_settle_us = 2.800", "duty_settle_us not given, as a case did not settle")
    assert fit.duty_cases(text)[(400, 60)] == (None, "duty_locked low 1024 clk_logic cycles after lock, code 0")
    assert fit.duty_settle(text) is None


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("duty at 200 MHz and 55%: settled 2.680 us after lock, code 18\n", ""),
     "no duty case at 200 MHz and 55%"),
    (lambda text: text.replace("settled 2.140 us", "settled soon"), "not understood"),
    (lambda text: text.replace("400 MHz and 60%", "400 MHz and 50%"), "not one of the row's"),
    (lambda text: text + "duty at 400 MHz and 40%: settled 1.000 us after lock, code 60\n", "twice"),
    (lambda text: text.replace("duty_settle_us = 2.800\n", ""), "0 duty_settle_us lines"),
    (lambda text: text.replace("duty_settle_us = 2.800", "duty_settle_us = fast"), "not understood"),
    (lambda text: text.replace("duty_settle_us = 2.800", "duty_settle_us = 2.680"), "not the worst"),
    (lambda text: text.replace("duty_settle_us = 2.800", "duty_settle_us not given, as a case did not settle"),
     "not the worst"),
    (lambda text: text.replace("settled 2.140 us after lock, code 4", "not settled, no lock within 20 us"),
     "not the worst"),
    (lambda text: text.replace("settled 2.140 us after lock, code 4", "not settled, no lock within 20 us")
     .replace("duty_settle_us = 2.800", "duty_settle_us = 0.000"), "not the worst"),
])
def test_duty_settle_refuses_missing_garbled_or_inconsistent_lines(change, words):
    with pytest.raises(fit.FitError, match=words):
        fit.duty_settle(change(DUTY_TEXT))


# STEP RESPONSE
def settling(step, rate, cycles, final=2.0):
    """An error that falls by rate a cycle from the step to a final level."""
    return [max(final, step - rate * n) if rate > 0 else min(final, step - rate * n) for n in range(cycles)]


def test_step_error_of_a_slower_model():
    transistor = settling(200.0, 2.5, 200)
    model = settling(200.0, 2.0, 200)
    percent = fit.step_error(transistor, model, 200.0)
    # The gap is widest where the transistors settle, at cycle 79: 200 - 2 * 79 - 2 = 40 ps, less the averaging.
    gaps = [abs(sum(model[k:k + 8]) - sum(transistor[k:k + 8])) / 8 for k in range(0, 193, 8)]
    assert percent == pytest.approx(100 * max(gaps) / 200.0)
    assert 15.0 < percent < 25.0


def test_step_error_is_the_same_for_a_faster_model():
    transistor = settling(200.0, 2.5, 200)
    slower = fit.step_error(transistor, settling(200.0, 2.0, 200), 200.0)
    faster = fit.step_error(settling(200.0, 2.0, 200), transistor, 200.0)
    assert slower == pytest.approx(faster, rel=0.01)


def test_step_error_of_an_offset_and_of_a_sign():
    transistor = settling(-150.0, -3.0, 160, final=-1.0)
    assert fit.step_error(transistor, [value + 15.0 for value in transistor], -150.0) == pytest.approx(10.0)
    assert fit.step_error(transistor, [-value for value in transistor], -150.0) > 150.0


def test_step_error_cancels_a_dither_between_two_codes():
    transistor = settling(100.0, 5.0, 96, final=0.0)
    model = list(transistor)
    for n in range(40, 96):
        transistor[n] = 4.5 if n // 4 % 2 else -4.5
        model[n] = -4.5 if n // 4 % 2 else 4.5
    assert fit.step_error(transistor, model, 100.0) == pytest.approx(0.0, abs=1e-9)


def test_step_error_refuses_short_runs_and_no_step():
    with pytest.raises(fit.FitError, match="too few"):
        fit.step_error([100.0] * 20, [100.0] * 20, 100.0)
    with pytest.raises(fit.FitError, match="model ran"):
        fit.step_error([100.0] * 40, [100.0] * 30, 100.0)
    with pytest.raises(fit.FitError, match="no step"):
        fit.step_error([0.5] * 40, [0.5] * 40, 0.5)


def test_first_step_splits_the_held_preset_from_the_settling():
    trace = [(210.0 + n % 3, 4, 30) for n in range(20)] + [(190.0, 4, 31), (180.0, 4, 32)]
    step, errors = fit.after_first_step(trace)
    assert step == 211.0
    assert errors == [190.0, 180.0]
    # a move of coarse counts as a step too
    trace[20] = (190.0, 5, 30)
    assert fit.after_first_step(trace)[1] == [190.0, 180.0]


def test_trace_from_the_preset():
    trace = [(500.0, 8, 32)] * 3 + [(210.0, 4, 30)] * 2 + [(190.0, 4, 31)]
    assert fit.from_preset(trace, 4, 30) == trace[3:]
    assert fit.from_preset(trace, 8, 32) == trace
    with pytest.raises(fit.FitError, match="never reached"):
        fit.from_preset(trace, 4, 29)


def test_first_step_refuses_a_short_or_a_still_preset():
    with pytest.raises(fit.FitError, match="held for 5"):
        fit.after_first_step([(200.0, 4, 30)] * 5 + [(190.0, 4, 31)])
    with pytest.raises(fit.FitError, match="never moved"):
        fit.after_first_step([(200.0, 4, 30)] * 30)


def codes(*runs):
    """A trace of (error, coarse, units) from (coarse, units, cycles) runs, the error left at 0."""
    return [(0.0, coarse, units) for coarse, units, cycles in runs for _ in range(cycles)]


def test_first_reversal_after_an_upward_and_a_downward_approach():
    up = codes((4, 30, 16), (4, 31, 4), (4, 32, 4), (4, 33, 4), (4, 32, 40))
    assert fit.first_move(up) == 16
    assert fit.first_reversal(up) == 28
    down = codes((4, 33, 16), (4, 32, 4), (4, 31, 4), (4, 32, 40))
    assert fit.first_reversal(down) == 24


def test_a_hop_is_no_reversal():
    # coarse 4 fine 63 and coarse 5 fine 39 carry the same current
    trace = codes((4, 62, 16), (4, 63, 4), (5, 40, 4), (5, 41, 4), (5, 40, 40))
    assert fit.first_reversal(trace) == 28


def test_first_reversal_refuses_a_run_that_never_turns():
    with pytest.raises(fit.FitError, match="never reversed"):
        fit.first_reversal(codes((4, 30, 16), (4, 31, 4), (4, 32, 40)))


def test_settled_dither_and_an_unsettled_tail():
    fit.check_settled(codes((4, 40, 20), (4, 41, 8), (4, 40, 8), (4, 41, 8)))
    with pytest.raises(fit.FitError, match="span 3 fine codes"):
        fit.check_settled(codes((4, 42, 20), (4, 41, 8), (4, 40, 8)))
    with pytest.raises(fit.FitError, match="under 32"):
        fit.check_settled(codes((4, 40, 20)))


def test_reach_to_the_first_reversal_in_either_direction():
    up = codes((4, 30, 16), (4, 31, 4), (4, 32, 4), (4, 33, 4), (4, 34, 4), (4, 33, 32), (4, 32, 16))
    assert fit.reach(up) == 4
    down = codes((4, 34, 16), (4, 33, 4), (4, 32, 4), (4, 31, 4), (4, 32, 16), (4, 31, 16))
    assert fit.reach(down) == 3
    # across a hop, 5/40 is 4/64
    hop = codes((4, 62, 16), (4, 63, 4), (5, 40, 4), (5, 41, 4), (5, 40, 40))
    assert fit.reach(hop) == 3


def test_step_trace_and_its_faults():
    text = "cycle 0 error_ps 20.5 coarse 4 units 30 locked 0\ncycle 1 error_ps -3.25 coarse 4 units 31 locked 1\n"
    assert fit.step_trace(text + "model_assertions = 0\n") == [(20.5, 4, 30), (-3.25, 4, 31)]
    with pytest.raises(fit.FitError, match="out of order"):
        fit.step_trace(text.replace("cycle 1", "cycle 2"))
    with pytest.raises(fit.FitError, match="not understood"):
        fit.step_trace(text.replace("-3.25", "late"))
    with pytest.raises(fit.FitError, match="no cycles"):
        fit.step_trace("model_assertions = 0\n")


def test_loop_trace_takes_the_nearest_p8_edge_with_its_sign():
    p0 = [0.0, 2.5e-9, 5.0e-9, 7.5e-9]
    p8 = [2.4e-9, 5.03e-9, 7.5e-9]
    trace = fit.loop_trace(p0, p8, lambda t: (4, 30 if t < 6e-9 else 31), 2.0e-9)
    assert [error for error, _, _ in trace] == pytest.approx([-100.0, 30.0, 0.0])
    assert [code for _, *code in trace] == [[4, 30], [4, 30], [4, 31]]
    with pytest.raises(fit.FitError):
        fit.loop_trace(p0, [], lambda t: (0, 0), 0.0)


# SWEEP OF THE CORE
import model  # noqa: E402

RAMP = 20e-12


class Waves:
    """Piecewise-linear rail-to-rail signals, written as a wrdata file."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.edges = {}

    def edge(self, name, moment, level):
        self.edges.setdefault(name, []).append((moment, level))

    def value(self, name, moment):
        level = 0.0
        for start, new in sorted(self.edges.get(name, [])):
            if moment <= start:
                break
            fraction = min(1.0, (moment - start) / RAMP)
            level = level + (new * self.vdd - level) * fraction if fraction < 1.0 else new * self.vdd
        return level

    def write(self, path, names, stop, extra=None, extra_times=()):
        """extra gives a column's header and its value at a time."""
        times = {0.0, stop, *extra_times}
        for name in names:
            for start, _ in self.edges.get(name, []):
                times |= {start, start + RAMP}
        heading, level = extra or (None, None)
        rows = [" time " + " ".join(f"v({name})" for name in names) + (f" {heading}" if extra else "")]
        for moment in sorted(t for t in times if t <= stop):
            rows.append(f" {moment:.12e} " + " ".join(f"{self.value(name, moment):.6e}" for name in names)
                        + (f" {level(moment):.9e}" if extra else ""))
        path.write_text("\n".join(rows) + "\n")


def synthetic_current(segments):
    """The known DAC's current at each code, with a ripple of 20% in each period that only whole periods cancel,
    and a kick at each code step."""
    def level(moment):
        for start, end, coarse, fine, period in reversed(segments):
            if moment >= start:
                mean = fit.code_current(KNOWN, coarse, fine) * UNIT_A
                kick = 2.0 if moment - start < 1e-9 else 1.0
                return mean * kick * (1.1 if (moment - start) % period < period / 2 else 0.9)
        return 0.0

    times = []
    for start, end, _, _, period in segments:
        times += [start + k * period / 2 + shift for k in range(int(round((end - start) / period * 2)) + 1)
                  for shift in (-1e-15, 1e-15)]
        times += [start + 1e-9 - 1e-15, start + 1e-9 + 1e-15]
    return (model.DAC_CURRENT, level), times


def synthetic_sweep(path, segments, stop, vdd=1.8, p0_lag=0.3e-9, clock_lag=0.4e-9, retime=0.1e-9, current=True):
    waves = Waves(vdd)
    index = 0
    for start, end, coarse, fine, period in segments:
        last = end if index < len(segments) - 1 else stop
        delay = fit.line_delay(KNOWN, coarse, fine) * 1e-9
        moment = start
        while moment < last - 1e-15:
            for level, at in ((1, moment), (0, moment + period / 2)):
                waves.edge("ref_in", at, level)
                for tap in range(9):
                    name = "xcore.p0" if tap == 0 else f"p{tap}"
                    waves.edge(name, at + p0_lag + (tap + 1) * delay / 8, level)
            moment += period
        index += 1
    rises = sorted(t for t, level in waves.edges["ref_in"] if level == 1)
    for count, rise in enumerate(rises[1::2]):
        waves.edge("clk_logic", rise + clock_lag, 1 - count % 2)
    clocks = sorted(t for t, level in waves.edges["clk_logic"] if level == 1)
    for count, clock in enumerate(clocks):
        waves.edge("samp1", clock + retime, count % 2)
    names = ["ref_in", "xcore.p0"] + [f"p{k}" for k in range(1, 9)] + ["clk_logic", "dec"] + [f"samp{k}" for k in range(1, 9)]
    extra, times = synthetic_current(segments) if current else (None, ())
    waves.write(path, names, stop, extra, times)


def test_sweep_reader_finds_the_known_line(tmp_path):
    segments, stop = model.sweep_plan()
    synthetic_sweep(tmp_path / "sweep.txt", segments, stop)
    found = model.read_sweep(tmp_path / "sweep.txt", segments, 1.8)
    for (coarse, fine, delay) in found["points"]:
        assert delay == pytest.approx(fit.line_delay(KNOWN, coarse, fine), abs=1e-4), (coarse, fine)
    assert [point[:2] for point in found["points"]] == [segment[2:4] for segment in segments]
    assert found["p0_lag_ns"] == pytest.approx(0.3, abs=1e-4)
    assert found["clock_lag_ns"] == pytest.approx(0.4, abs=1e-4)
    assert found["retime_ns"] == pytest.approx(0.1, abs=1e-4)
    assert [point[:2] for point in found["currents"]] == [segment[2:4] for segment in segments]
    for coarse, fine, amperes in found["currents"]:
        assert amperes == pytest.approx(fit.code_current(KNOWN, coarse, fine) * UNIT_A, rel=1e-6), (coarse, fine)
    weights, unit, _, _ = fit.fit_dac(found["currents"], LAW)
    assert unit == pytest.approx(UNIT_A, rel=1e-6)
    for name, value in WEIGHTS.items():
        assert weights[name] == pytest.approx(value, rel=1e-6), name


def test_sweep_reader_fails_without_the_dac_current(tmp_path):
    segments, stop = model.sweep_plan()
    synthetic_sweep(tmp_path / "sweep.txt", segments, stop, current=False)
    with pytest.raises(fit.FitError, match=r"0 columns for @m\.xcore\.xdac"):
        model.read_sweep(tmp_path / "sweep.txt", segments, 1.8)


@pytest.mark.parametrize("garbled, error", [("x", fit.FitError), ("nan", model.BenchError)])
def test_sweep_reader_fails_on_a_garbled_dac_current(tmp_path, garbled, error):
    segments, stop = model.sweep_plan()
    synthetic_sweep(tmp_path / "sweep.txt", segments, stop)
    lines = (tmp_path / "sweep.txt").read_text().split("\n")
    middle = len(lines) // 2
    lines[middle] = " ".join(lines[middle].split()[:-1] + [garbled])
    (tmp_path / "sweep.txt").write_text("\n".join(lines))
    with pytest.raises(error):
        model.read_sweep(tmp_path / "sweep.txt", segments, 1.8)


def test_sweep_reader_fails_on_a_missing_edge(tmp_path):
    segments, stop = model.sweep_plan()
    synthetic_sweep(tmp_path / "sweep.txt", segments, stop)
    lines = (tmp_path / "sweep.txt").read_text().split("\n")
    header = lines[0].split()
    column = header.index("v(p8)")
    cut = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        if fields and float(fields[0]) > segments[-1][0]:
            fields[column] = "0.0"
        cut.append(" ".join(fields))
    (tmp_path / "sweep.txt").write_text("\n".join(cut))
    with pytest.raises(model.BenchError, match="coarse 0 fine 0"):
        model.read_sweep(tmp_path / "sweep.txt", segments, 1.8)


# LOOP DECK
LOOP_TEXT = """mandl closed loop
.include spice/mandl_core.spice
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mandl_logic_cosim.vvp"] delay=300p
.end
"""


def test_loop_deck_runs_its_own_logic_build(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    deck.write_text(LOOP_TEXT)
    monkeypatch.setattr(model, "LOOP_DECK", deck)
    text = model.loop_deck(Path("/run/header.spice"), Path("/run/cells.spice"), tmp_path / "agree_logic.vvp")
    lines = text.split("\n")
    assert lines[0].startswith("mandl agree bench")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert "mandl closed loop" not in text
    assert 'sim_args=["./agree_logic.vvp"] delay=300p' in text
    assert "$ROOT" not in text


def test_loop_deck_finds_the_logic_model_in_an_included_bench_file(tmp_path, monkeypatch):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "rig.spice").write_text(LOOP_TEXT.split("\n")[2] + "\n")
    deck = tmp_path / "loop.sp"
    deck.write_text("mandl closed loop\n.include spice/mandl_core.spice\n.include bench/rig.spice\n.end\n")
    monkeypatch.setattr(model, "LOOP_DECK", deck)
    monkeypatch.setattr(model, "ROOT", tmp_path)
    text = model.loop_deck(Path("h"), Path("n"), tmp_path / "agree_logic.vvp")
    assert 'sim_args=["./agree_logic.vvp"]' in text
    assert ".include spice/mandl_core.spice" in text
    assert "bench/rig.spice" not in text


def test_loop_deck_sets_its_parameters(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    deck.write_text(LOOP_TEXT.replace(".end", ".param period=2.5n\n.param stop=1.05u\n.param  cycles = 80\n.end"))
    monkeypatch.setattr(model, "LOOP_DECK", deck)
    text = model.loop_deck(Path("h"), Path("n"), tmp_path / "x.vvp", {"stop": "7.5e-07", "cycles": 64})
    assert ".param stop=7.5e-07" in text and ".param cycles=64" in text and ".param period=2.5n" in text
    assert "1.05u" not in text and "80" not in text
    with pytest.raises(model.BenchError, match="0 .param lines for window"):
        model.loop_deck(Path("h"), Path("n"), tmp_path / "x.vvp", {"window": 1})


def test_loop_deck_needs_exactly_one_logic_model(tmp_path, monkeypatch):
    deck = tmp_path / "loop.sp"
    monkeypatch.setattr(model, "LOOP_DECK", deck)
    for text in (LOOP_TEXT.replace("sim_args", "args"), LOOP_TEXT.replace(".end", LOOP_TEXT.split("\n")[2] + "\n.end")):
        deck.write_text(text)
        with pytest.raises(model.BenchError, match="d_cosim models"):
            model.loop_deck(Path("h"), Path("n"), tmp_path / "x.vvp")


# NGSPICE LOGS
class Finished:
    def __init__(self, code=0):
        self.code = code

    def wait(self):
        return self.code


LOCK_MISSED = """handed_at           =   3.47813e-07
Error: measure  lock_at  when(WHEN) : out of interval
 .meas tran lock_at when v(locked)=    9.000000000000000e-01     rise=1 failed!
Netlist line no. 180:
Undefined parameter [lock_at]
Netlist line no. 180:
 Expression err: lock_at-handed_at)*1e9}
"""


def test_a_measure_that_may_fail_is_no_error_of_the_run(tmp_path):
    (tmp_path / "loop.log").write_text(LOCK_MISSED)
    assert "handed_at" in model.finish_ngspice(tmp_path, ("loop", Finished()), ("lock_at", "lock_after_preset_ns"))
    with pytest.raises(model.BenchError, match="measure  lock_at"):
        model.finish_ngspice(tmp_path, ("loop", Finished()))


def test_other_errors_still_fail_a_run_with_measures_that_may_fail(tmp_path):
    for text in (LOCK_MISSED + "Error: measure  handed_at  when(WHEN) : out of interval\n",
                 LOCK_MISSED + "doAnalyses: TRAN:  Timestep too small\n", LOCK_MISSED.replace("lock_at", "lock_atx")):
        (tmp_path / "loop.log").write_text(text)
        with pytest.raises(model.BenchError, match="ngspice failed in loop"):
            model.finish_ngspice(tmp_path, ("loop", Finished()), ("lock_at",))
    (tmp_path / "loop.log").write_text("handed_at = 1e-7\n")
    with pytest.raises(model.BenchError, match="exit code 1"):
        model.finish_ngspice(tmp_path, ("loop", Finished(1)), ("lock_at",))


# AGREE COMPARISON
def approach(peak, offset=0.0, dithers=2):
    """A run from preset 4/42 with 100 ps of error, 8 ps a code, up to fine code peak in the fast
    gear, then back to 55 and a dither between 54 and 55, each entry (error, coarse, units)."""
    runs = [(42, 16)] + [(code, 4) for code in range(43, peak + 1)]
    runs += [(code, 32) for code in range(peak - 1, 54, -1)] + [(54, 12), (55, 12)] * dithers
    return [(100.0 - 8.0 * (code - 42) + offset, 4, code) for code, cycles in runs for _ in range(cycles)]


def test_compare_of_a_model_that_matches():
    model_run = [(0.0, 8, 32)] * 10 + approach(56, dithers=6)
    figures = model.compare(approach(56), model_run)
    assert figures["step_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["step_initial_ps"] == pytest.approx(100.0)
    assert (figures["reversal_cycle"], figures["model_reversal_cycle"]) == (56, 56)
    assert (figures["reach_units"], figures["model_reach_units"], figures["reach_gap_units"]) == (14, 14, 0)


def test_compare_of_an_offset_and_of_a_longer_reach_in_either_order():
    assert model.compare(approach(56), approach(56, 10.0, 6))["step_error_pct"] == pytest.approx(10.0)
    longer = model.compare(approach(56), approach(57, dithers=6))
    shorter = model.compare(approach(57), approach(56, dithers=6))
    assert (longer["reach_units"], longer["model_reach_units"], longer["reach_gap_units"]) == (14, 15, 1)
    assert (shorter["reach_units"], shorter["model_reach_units"], shorter["reach_gap_units"]) == (15, 14, 1)
    # the first block after the reversal holds 57 and 56 against 55, a code and a half of 8 ps on a 100 ps step
    assert longer["step_error_pct"] == pytest.approx(12.0)
    assert shorter["step_error_pct"] == pytest.approx(12.0)


def test_compare_refuses_a_short_or_unsettled_transistor_run():
    with pytest.raises(model.BenchError, match="after its first reversal"):
        model.compare(approach(56)[:16 + 56 + 40], approach(56, dithers=6))
    unsettled = approach(56)[:16 + 56 + 32] + [(0.0, 4, 58)] * 20
    with pytest.raises(fit.FitError, match="not settled"):
        model.compare(unsettled, approach(56, dithers=6))
    with pytest.raises(fit.FitError, match="never reached the DAC"):
        model.compare(approach(56), [(0.0, 8, 32)] * 200)


# STEP MODEL ASSERTIONS
def step_log(assertions, printed=None):
    lines = [f"cycle {n} error_ps 100.000 coarse 4 units 30 locked 0" for n in range(3)]
    lines += [f"ASSERTION mandl_analog at {300.0 + n:.3f} ns: P8 error 40.0 ps while locked, fine step 8.5 ps"
              for n in range(assertions if printed is None else printed)]
    return "\n".join(lines + [f"model_assertions = {assertions}", ""])


class Ran:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


def settle(tmp_path, monkeypatch, text, **options):
    monkeypatch.setattr(model, "compile_logic", lambda *_: tmp_path / "step.vvp")
    monkeypatch.setattr(model.subprocess, "run", lambda *_, **__: Ran(text))
    return model.model_settling(tmp_path, tmp_path / "constants.txt", 1, 4, 30, 3, **options)


def test_a_settling_log_with_one_assertion_fails(tmp_path, monkeypatch):
    trace, assertions = settle(tmp_path, monkeypatch, step_log(0))
    assert (len(trace), assertions) == (3, 0)
    with pytest.raises(model.BenchError, match="asserted in its settling run"):
        settle(tmp_path, monkeypatch, step_log(1))
    assert "ASSERTION" in (tmp_path / "step.log").read_text()


def test_a_run_that_may_assert_counts_its_assertions(tmp_path, monkeypatch):
    assert settle(tmp_path, monkeypatch, step_log(2), may_assert=True)[1] == 2


@pytest.mark.parametrize("text, words", [(step_log(1, printed=0), "counts 1 assertions and prints 0"),
                                         (step_log(0, printed=1), "counts 0 assertions and prints 1"),
                                         (step_log(0).replace("model_assertions = 0", ""), "no model_assertions")])
def test_a_garbled_assertion_count_fails(tmp_path, monkeypatch, text, words):
    with pytest.raises((model.BenchError, fit.FitError), match=words):
        settle(tmp_path, monkeypatch, text, may_assert=True)


# LOCK CODE OF THE AGREE PRESET
def test_fitted_lock_code_is_the_last_long_code_past_the_detector_offset():
    # Coarse 5 at fine 32 is the last long band, and 0.6 + 400 / (170 + f) crosses 2.5 ns at f = 40.5.
    assert model.fitted_lock_code(KNOWN | {"pd_offset_ps": 0.0}, 2500.0) == (5, 40)
    # A detector that flips 10 ps late wants a longer line, so a lower code, and an early one a higher code.
    assert model.fitted_lock_code(KNOWN | {"pd_offset_ps": 10.0}, 2500.0) == (5, 39)
    assert model.fitted_lock_code(KNOWN | {"pd_offset_ps": -10.0}, 2500.0) == (5, 41)
    assert model.fitted_lock_code(KNOWN | {"pd_offset_ps": 0.0}, 5000.0)[0] < 5


# SWEEP BESIDE THE DETECTOR
class Running:
    def __init__(self):
        self.killed = False

    def poll(self):
        return -9 if self.killed else None

    def kill(self):
        self.killed = True

    def wait(self):
        return -9


def test_a_failed_detector_stops_the_sweep_beside_it(tmp_path, monkeypatch):
    sweep = Running()
    monkeypatch.setattr(model, "start_ngspice", lambda where, name, deck: (name, sweep))

    def broken(*_):
        raise model.BenchError("the detector run ends before its read time")

    monkeypatch.setattr(model, "measure_detector", broken)
    with pytest.raises(model.BenchError, match="read time"):
        model.measure_line(tmp_path, Path("h"), Path("n"), 1.8, beside=True)
    assert sweep.killed


# DUTY CORRECTOR PLAN VALUES
def test_duty_plan_is_9_ps_a_code_at_the_400_mhz_stage_delay():
    assert fit.DUTY_PLAN["dcc_step_share"] * 2500.0 / 16 == pytest.approx(9.0)
    assert fit.DUTY_PLAN["dcc_window_ps"] == 5.0


def test_plan_constants_file_carries_the_duty_plan():
    text = (ROOT / "tests" / "cases" / "analog_constants_plan.txt").read_text()
    constants = fit.read_constants(text)
    for name, value in fit.DUTY_PLAN.items():
        assert constants[name] == pytest.approx(value)
