import re
import subprocess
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


@pytest.mark.parametrize("check", ["unknown", "starved", "locked"])
def test_assertions_fire(checker, check):
    code, text = run(checker, check)
    assert code == 0
    assert values(text, "assertions")[0] > 0


# PARAMETER FILE
@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("lag_ns 2.0\n", ""), "gives no lag_ns"),
    (lambda text: text + "lag_ns 3\n", "twice"),
    (lambda text: text + "speed 2\n", "unknown constant"),
    (lambda text: text.replace("format 1", "format 2"), "format"),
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
# With the known weights every hop moves the current by exactly one fine LSB. Two LSB more on the
# coarse MSB make the 7 to 8 hop move three, up and down, while every other hop stays at one.
@pytest.fixture(scope="module")
def model_top(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model_top") / "model.vvp"
    sources = ["model/mandl_model_top.sv", "model/mandl_analog.sv", "rtl/mandl_logic.sv", "rtl/mandl_ctrl.sv",
               "rtl/mandl_regs.sv"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "mandl_model_top", "-o", str(binary),
                    *(str(ROOT / source) for source in sources)], check=True)
    return binary


@pytest.mark.parametrize("carry_error, worst, assertions", [(0, 1.0, 0), (2, 3.0, 2)])
def test_hop_case(model_top, tmp_path, carry_error, worst, assertions):
    path = tmp_path / "constants.txt"
    path.write_text(KNOWN.read_text().replace("coarse_weight3 192", f"coarse_weight3 {192 + carry_error}"))
    done = subprocess.run(["vvp", "-n", str(model_top), f"+constants={path}", "+seed=1"],
                          capture_output=True, text=True)
    assert done.returncode == 0
    assert values(done.stdout, "hops_checked") == [30]
    assert values(done.stdout, "hop_worst_lsb") == pytest.approx([worst], abs=1e-3)
    assert values(done.stdout, "hop_assertions") == [assertions]
    moved = re.findall(r"^HOP ASSERTION from (\d+)/\d+ to (\d+)/\d+", done.stdout, re.M)
    assert moved == ([("7", "8"), ("8", "7")] if assertions else [])
