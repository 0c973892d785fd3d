import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KNOWN = ROOT / "tests" / "cases" / "model_constants_known.txt"


@pytest.fixture(scope="module")
def checker(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "mandl_analog_check", "-o", str(binary),
                    str(ROOT / "tests" / "mandl_analog_check.sv"), str(ROOT / "model" / "mandl_analog.sv")], check=True)
    return binary


def run(checker, check, constants=KNOWN):
    done = subprocess.run(["vvp", "-n", str(checker), f"+constants={constants}", f"+check={check}"],
                          capture_output=True, text=True)
    return done.returncode, done.stdout


def values(text, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", text, re.M)]


# KNOWN LINE
# At coarse 4, fine 32 the line is 0.6 + 400 / 178 = 2.8472 ns.
def test_delay_and_decision_on_either_side_of_a_period(checker):
    code, text = run(checker, "delay")
    assert code == 0
    assert values(text, "delay_ns") == pytest.approx([2.847191], abs=1e-5)
    # 2.5 ns: long by 347 ps, p8 still low at p0; 3 ns: short by 153 ps, p8 already high
    assert values(text, "error_ps") == pytest.approx([347.191, -152.809], abs=0.01)
    assert values(text, "dec") == [0, 1]
    assert values(text, "assertions") == [0]


def test_bank_at_half_one_and_two_periods(checker):
    code, text = run(checker, "bank")
    assert code == 0
    # samp8 first: UNDER at half a period, clean at one, OVER (samp4 high, samp5 low) at two
    assert re.findall(r"^samp = (\d+)$", text, re.M) == ["00000000", "11110000", "11001100"]


def test_code_step_lag(checker):
    code, text = run(checker, "lag")
    assert code == 0
    assert values(text, "share") == pytest.approx([1 - 0.3679], abs=1e-3)


@pytest.mark.parametrize("check", ["unknown", "starved", "locked", "duty_locked"])
def test_assertions_fire(checker, check):
    code, text = run(checker, check)
    assert code == 0
    assert values(text, "assertions")[0] > 0


# DUTY CORRECTOR
# At coarse 4, fine 32 with the period on the line's delay, a code moves P8's fall by
# 0.0625 * 2.8472 / 16 = 11.122 ps, and the duty flop reads P8 high at the P4 edge only when the
# high time is over T/2.
@pytest.mark.parametrize("check, first, second", [("duty", 33, 31), ("duty_reversed", 31, 33)])
def test_duty_code_moves_the_fall_and_the_duty_flop_follows(checker, check, first, second):
    code, text = run(checker, check)
    assert code == 0
    step = 0.0625 * 2847.191 / 16
    assert values(text, "duty_error_ps") == pytest.approx([(first - 32) * step, (second - 32) * step], abs=0.01)
    assert values(text, "high") == [int(first > 32), int(second > 32)]
    assert values(text, "assertions") == [0]


def test_duty_inside_the_limit_asserts_nothing(checker):
    code, text = run(checker, "duty_locked_near")
    assert code == 0
    assert values(text, "assertions") == [0]


# PARAMETER FILE
@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("lag_ns 2.0\n", ""), "gives no lag_ns"),
    (lambda text: text + "lag_ns 3\n", "twice"),
    (lambda text: text + "speed 2\n", "unknown constant"),
    (lambda text: text.replace("format 3", "format 2"), "format"),
    (lambda text: text.replace("dcc_window_ps 0\n", ""), "gives no dcc_window_ps"),
    (lambda text: text.replace("dcc_step_share 0.0625", "dcc_step_share 0"), "out of its range"),
    (lambda text: text.replace("fine_law_code 6", "fine_law_code 6.5"), "fine_law_code"),
    (lambda text: text.replace("fine_weight_high 2", "fine_weight_high 0"), "out of its range"),
    (lambda text: text.replace("line_gain 400", "line_gain -400"), "out of its range"),
    (lambda text: text.replace("lag_ns 2.0", "lag_ns"), "not understood"),
])
def test_garbled_constants_stop_the_model(checker, tmp_path, change, words):
    path = tmp_path / "constants.txt"
    path.write_text(change(KNOWN.read_text()))
    code, text = run(checker, "delay", path)
    assert code != 0
    assert words in text


def test_missing_constants_file_stops_the_model(checker, tmp_path):
    code, text = run(checker, "delay", tmp_path / "absent.txt")
    assert code != 0
    assert "can't open" in text


# LOCKED RUN COUNT
# Runs of 5 and 12 equal decisions while locked, in both orders; a gap in lock between two runs of
# 6 that a counter without a reset would join; and a run of 19 broken by one reversal.
@pytest.mark.parametrize("check, longest, decisions", [
    ("runs", 12, 17),
    ("runs_reversed", 12, 17),
    ("run_gap", 6, 12),
    ("run_reversal", 19, 27),
])
def test_longest_locked_run(checker, check, longest, decisions):
    code, text = run(checker, check)
    assert code == 0
    assert values(text, "longest_locked_run") == [longest]
    assert values(text, "locked_decisions") == [decisions]


# HOP CASE
# The model's DAC is set to the fine law's weights, and every hop lands on the hop table's entry, so the
# worst hop is the generator's. Two low-level LSB more on the coarse MSB make the 7 to 8 hop move
# further, up and down, and a high level 10% over the law throws out every hop in the high bands.
sys.path.insert(0, str(ROOT / "rtl"))

import mandl_hop_table as hop_table  # noqa: E402

LAW = hop_table.load_law()


@pytest.fixture(scope="module")
def model_top(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model_top") / "model.vvp"
    sources = ["model/mandl_model_top.sv", "model/mandl_analog.sv", "rtl/mandl_logic.sv", "rtl/mandl_ctrl.sv",
               "rtl/mandl_regs.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", "mandl_model_top", "-o", str(binary),
                    *(str(ROOT / source) for source in sources)], check=True)
    return binary


def law_constants(carry_error=0.0, high_factor=1.0):
    weights = {f"coarse_weight{bit}": LAW.coarse_current(1 << bit) for bit in range(4)}
    weights["coarse_weight3"] += carry_error * hop_table.fine_lsb(LAW, 0)
    weights |= {"fine_weight_low": hop_table.fine_lsb(LAW, 0),
                "fine_weight_high": hop_table.fine_lsb(LAW, 15) * high_factor, "fine_law_code": LAW.FINE_LAW_CODE}
    return weights


def expected_hops(weights):
    """Each hop's move in fine LSB of the smaller band, from the table's landing codes."""
    def current(coarse, fine):
        level = weights["fine_weight_high" if coarse >= weights["fine_law_code"] else "fine_weight_low"]
        return sum(weights[f"coarse_weight{bit}"] for bit in range(4) if coarse >> bit & 1) + level * fine

    def lsb(coarse):
        return weights["fine_weight_high" if coarse >= weights["fine_law_code"] else "fine_weight_low"]

    return {(start, end): abs(current(end, after) - current(start, before)) / min(lsb(start), lsb(end))
            for start, end, before, after, _, _ in hop_table.hops(LAW)}


def hop_run(model_top, tmp_path, weights):
    """The model's hop case on the weights given, checked against the table's landing codes; the log and
    the hops over one fine LSB."""
    lines = [line for line in KNOWN.read_text().split("\n")
             if not line.startswith(("coarse_weight", "fine_weight", "fine_law_code"))]
    path = tmp_path / "constants.txt"
    path.write_text("\n".join(lines + [f"{name} {value!r}" for name, value in weights.items()]) + "\n")
    done = subprocess.run(["vvp", "-n", str(model_top), f"+constants={path}", "+seed=1"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    expected = expected_hops(weights)
    over = sorted(hop for hop, moved in expected.items() if moved > 1.0 + 1e-9)
    assert values(done.stdout, "hops_checked") == [30]
    assert values(done.stdout, "hop_worst_lsb") == pytest.approx([max(expected.values())], abs=1e-3)
    assert values(done.stdout, "hop_assertions") == [len(over)]
    moved = re.findall(r"^HOP ASSERTION from (\d+)/\d+ to (\d+)/\d+", done.stdout, re.M)
    assert sorted((int(start), int(end)) for start, end in moved) == over
    return expected, over


@pytest.mark.parametrize("carry_error, high_factor", [(0.0, 1.0), (2.0, 1.0), (0.0, 1.1)])
def test_hop_case(model_top, tmp_path, carry_error, high_factor):
    expected, over = hop_run(model_top, tmp_path, law_constants(carry_error, high_factor))
    if carry_error:
        assert over == [(7, 8), (8, 7)]
    elif high_factor != 1.0:
        assert {hop for hop in expected if min(hop) >= LAW.FINE_LAW_CODE} <= set(over)
    else:
        assert over == []


# HOP CASE ON THE DAC FIT
# The weights come from DAC currents in amperes through the fit that the model bench runs: a DAC
# that follows the law hops within one fine LSB, and one whose fine units carry one reference unit
# at every coarse code, as before the law, fails the hops that the table sets for the law.
sys.path.insert(0, str(ROOT / "bench"))

import model_fit as fit  # noqa: E402

CURRENT_CODES = [(8, 63), (8, 32), (8, 0), (6, 32), (4, 63), (4, 32), (2, 32), (0, 63), (1, 32), (0, 32), (0, 0)]


def dac_currents(fine_low, fine_high, unit_amperes=1.2e-6, base=48.0):
    def units(coarse, fine):
        return (base + LAW.coarse_current(coarse)
                + (fine_high if coarse >= LAW.FINE_LAW_CODE else fine_low) * fine)

    return [(coarse, fine, units(coarse, fine) * unit_amperes) for coarse, fine in CURRENT_CODES]


@pytest.mark.parametrize("levels, failing", [((None, None), False), ((1.0, 1.0), True)])
def test_hop_case_on_fitted_dac_currents(model_top, tmp_path, levels, failing):
    low = levels[0] or hop_table.fine_lsb(LAW, 0)
    high = levels[1] or hop_table.fine_lsb(LAW, 15)
    weights, _, _, _ = fit.fit_dac(dac_currents(low, high))
    _, over = hop_run(model_top, tmp_path, weights)
    assert bool(over) == failing


# DUTY CASES
# On the known line the 400 MHz lock has D = 2.5 ns, so a code moves the fall by 0.0625 * 2500 / 16 =
# 9.77 ps and the 250 ps of 40 or 60% duty take 26 steps. After 8 reversals more, the 34th decision
# raises duty_locked: 4 clk_logic cycles for the first window and 6 (two dropped samples and four
# fresh ones) for each after, 202 cycles of 10 ns. At 200 MHz the step doubles, so 13 steps and 8
# reversals take at least 124 cycles of 20 ns, and the loop's own dither can add a window or two. At a
# share of 0.045 the 400 MHz cases need 36 codes and stop at an end, while the 200 MHz cases need 18.
import model  # noqa: E402


def known_with(tmp_path, **changes):
    text = KNOWN.read_text()
    for name, value in changes.items():
        text = re.sub(rf"(?m)^{name} .*$", f"{name} {value}", text)
    path = tmp_path / "constants.txt"
    path.write_text(text)
    return path


def test_duty_cases_settle_on_the_known_line(tmp_path):
    figures = model.run_model(tmp_path, KNOWN, 1)
    cases = fit.duty_cases((tmp_path / "model.log").read_text())
    for percent, codes in ((40, {57, 58}), (60, {6, 7})):
        assert cases[(400, percent)][0] == pytest.approx(2.02, abs=1e-6)
        assert cases[(400, percent)][1] in codes
    for percent, codes in ((45, {44, 45}), (55, {19, 20})):
        assert 2.48 - 1e-6 <= cases[(200, percent)][0] <= 2.72
        assert cases[(200, percent)][1] in codes
    assert figures["duty_settle_us"] == max(value for value, _ in cases.values())


def test_duty_cases_that_stop_at_an_end_give_no_figure(tmp_path):
    figures = model.run_model(tmp_path, known_with(tmp_path, dcc_step_share=0.045), 1)
    assert "duty_settle_us" not in figures
    cases = fit.duty_cases((tmp_path / "model.log").read_text())
    assert cases[(400, 40)] == (None, "duty_locked low 1024 clk_logic cycles after lock, code 63")
    assert cases[(400, 60)] == (None, "duty_locked low 1024 clk_logic cycles after lock, code 0")
    assert cases[(200, 45)][1] in {49, 50}
    assert cases[(200, 55)][1] in {14, 15}
