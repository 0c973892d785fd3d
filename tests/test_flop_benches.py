import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CLK_CAP_FF = 5.0
D_CAP_FF = 3.0
OFFSET_STEP_PS = 80 / 2**14  # bisection over +-40 ps in 14 halvings
SETUP_STEP_PS = 1000 / 2**12  # bisection over -300 to 700 ps in 12 halvings


def measurement_lines(deck, d_lag_ps=0):
    """The deck's parameters, sources, analysis and control block, without its circuit."""
    kept = []
    inside = False
    for line in (ROOT / "bench" / deck).read_text().splitlines():
        if line.startswith(".control"):
            inside = True
        if line.startswith("Vd ") and d_lag_ps:
            head, arguments = line.split("pulse(")
            fields = arguments.rstrip(")").split()
            fields[2] = "{" + fields[2].strip("{}") + f"{d_lag_ps:+g}p" + "}"
            line = head + "pulse(" + " ".join(fields) + ")"
        if inside or line.startswith((".param", ".option", ".tran", "Vclk ", "Vd ")):
            kept.append(line)
        if line.startswith(".endc"):
            inside = False
    return kept


def deck_edge_ps(deck):
    match = re.search(r"\bedge=(\d+(?:\.\d+)?)p", (ROOT / "bench" / deck).read_text())
    return float(match.group(1))


def run(tmp_path, deck, circuit, d_lag_ps=0):
    lines = ["known-answer measurement run", ".param vdd=1.8", *circuit,
             *measurement_lines(deck, d_lag_ps), ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+_(?:ps|ff)) = (\S*)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return result, figures


def value(figures, name):
    return float(figures[name])


def assert_fails(result, figures, names):
    assert result.returncode != 0
    assert re.search(r"^error: ", result.stdout, re.M)
    for name in names:
        assert name not in figures


# KNOWN FLOP

def overlap(flip_ps, edge_ps):
    """Integral of d over the clk edge, weighted by the clk slope, for a rising d at skew flip_ps."""
    if flip_ps >= 0:
        return (edge_ps - flip_ps) ** 2 / (2 * edge_ps**2)
    return 1 - (edge_ps + flip_ps) ** 2 / (2 * edge_ps**2)


def known_flop(edge_ps, flip_low_ps, flip_high_ps, rise_delay_ps, fall_delay_ps,
               decide_from="d_pin", d_pin_source="d_source", output="normal"):
    """A flop that captures d when it leads clk at the pins by more than minus the flip skew.

    The flip skew (d minus clk) is flip_low_ps while q is low and flip_high_ps
    while q is high. q crosses half supply exactly rise_delay_ps or
    fall_delay_ps after clk does, with a 60 ps linear ramp.
    """
    assert abs(flip_low_ps) < edge_ps and abs(flip_high_ps) < edge_ps
    rise_low = overlap(flip_low_ps, edge_ps)
    rise_high = overlap(flip_high_ps, edge_ps)
    threshold = (f"(v({decide_from}) > v(vdd)/2 ? (v(memory) > 0.5 ? {rise_high} : {rise_low})"
                 f" : (v(memory) > 0.5 ? {1 - rise_high} : {1 - rise_low}))")
    delay = f"(v(decision) > 0.5 ? {rise_delay_ps / 1000} : {fall_delay_ps / 1000})"
    weight = f"min(max((v(timer) - {delay})/0.06 + 0.5, 0), 1)"
    level = f"(v(memory)*(1 - {weight}) + v(decision)*{weight})"
    outputs = {
        "normal": f"Bq q 0 v=v(vdd)*{level}",
        "inverted": f"Bq q 0 v=v(vdd)*(1 - {level})",
        "stuck": "Rq q 0 1k",
        "missing": None,
    }
    circuit = [
        "Vdd vdd 0 {vdd}",
        "Vclk_meter clk_source clk_pin 0",
        f"Vd_meter {d_pin_source} d_pin 0",
        f"Cclk_pin clk_pin 0 {CLK_CAP_FF}f",
        f"Cd_pin d_pin 0 {D_CAP_FF}f",

        # time since the clk crossing, in ns, cleared while clk is low
        "Btimer 0 timer i=v(clk_pin)/v(vdd)*1e9 - (v(clk_pin) < 1m*v(vdd) ? 1e11*v(timer) : 0)",
        "Ctimer timer 0 1",
        "Rtimer timer 0 1e12",

        # d weighted by the clk slope over the rising clk edge. For equal
        # linear edges this reaches one half exactly when the crossings
        # coincide, and the overlap of the two ramps gives the level for any
        # other skew inside one edge time. Trapezoidal steps integrate these
        # piecewise-linear terms without error.
        f"Bsample 0 sample i=v({decide_from})/v(vdd)*max(i(vclk_meter), 0)/({CLK_CAP_FF}f*v(vdd))"
        " - (v(clk_pin) < 1m*v(vdd) && v(timer) < 1m ? 1e11*v(sample) : 0)",
        "Csample sample 0 1",
        "Rsample sample 0 1e12",

        # decision taken once d has settled, then copied to the held state
        f"Bdecision 0 decision i=(v(timer) > 0.125 && v(timer) < 0.185) ? 1e12*((v(sample) > {threshold} ? 1 : 0) - v(decision)) : 0",
        "Cdecision decision 0 1",
        "Rdecision decision 0 1e12",
        "Bmemory 0 memory i=v(timer) > 0.45 ? 1e11*(v(decision) - v(memory)) : 0",
        "Cmemory memory 0 1",
        "Rmemory memory 0 1e12",
    ]
    if d_pin_source != "d_source":
        circuit += [f"V{d_pin_source} {d_pin_source} 0 0", "Rd_source d_source 0 1k"]
    if outputs[output]:
        circuit.append(outputs[output])
    return circuit


# DETECTOR

PD_FIGURES = ("offset_after_low_ps", "offset_after_high_ps", "offset_ps", "clk_to_q_ps", "clk_to_q_near_ps")


@pytest.mark.parametrize("flip_low, flip_high, rise_delay, fall_delay, d_lag", [
    (12.3, -7.7, 240, 310, 7),
    (7.7, -12.3, 310, 240, -7),
])
def test_detector_figures(tmp_path, flip_low, flip_high, rise_delay, fall_delay, d_lag):
    # The d source is shifted against the skew parameter, so the offset
    # must be read at the pins to come out right.
    edge = deck_edge_ps("pd.sp")
    circuit = known_flop(edge, flip_low, flip_high, rise_delay, fall_delay)
    result, figures = run(tmp_path, "pd.sp", circuit, d_lag)
    assert result.returncode == 0, result.stdout[-2000:]
    assert value(figures, "clk_cap_ff") == pytest.approx(CLK_CAP_FF, abs=0.05)
    assert value(figures, "d_cap_ff") == pytest.approx(D_CAP_FF, abs=0.05)
    assert value(figures, "offset_after_low_ps") == pytest.approx(flip_low, abs=OFFSET_STEP_PS)
    assert value(figures, "offset_after_high_ps") == pytest.approx(flip_high, abs=OFFSET_STEP_PS)
    worst = max(flip_low, flip_high, key=abs)
    assert value(figures, "offset_ps") == pytest.approx(worst, abs=OFFSET_STEP_PS)
    assert value(figures, "clk_to_q_ps") == pytest.approx(max(rise_delay, fall_delay), abs=0.5)
    assert value(figures, "clk_to_q_near_ps") == pytest.approx(max(rise_delay, fall_delay), abs=0.5)


@pytest.mark.parametrize("output", ["stuck", "inverted", "missing"])
def test_detector_fails_on_a_broken_q(tmp_path, output):
    circuit = known_flop(deck_edge_ps("pd.sp"), 12.3, -7.7, 240, 310, output=output)
    result, figures = run(tmp_path, "pd.sp", circuit)
    assert_fails(result, figures, PD_FIGURES)


def test_detector_fails_without_a_flip_in_the_search(tmp_path):
    circuit = known_flop(deck_edge_ps("pd.sp"), 60, -7.7, 240, 310)
    result, figures = run(tmp_path, "pd.sp", circuit)
    assert_fails(result, figures, PD_FIGURES)


def test_detector_fails_without_d_edges_at_the_pins(tmp_path):
    # the flop decides on the source while the d pin is held low
    circuit = known_flop(deck_edge_ps("pd.sp"), 12.3, -7.7, 240, 310,
                         decide_from="d_source", d_pin_source="d_held")
    result, figures = run(tmp_path, "pd.sp", circuit)
    assert_fails(result, figures, PD_FIGURES)


# RETIME FLOP

RETIME_FIGURES = ("setup_rise_ps", "setup_fall_ps", "setup_ps")


@pytest.mark.parametrize("flip_low, flip_high, rise_delay, fall_delay, d_lag", [
    (-30, -55, 240, 310, 7),
    (-45, 20, 310, 240, -7),
])
def test_retime_figures(tmp_path, flip_low, flip_high, rise_delay, fall_delay, d_lag):
    # A rising d meets a low q and a falling d a high q, so setup_rise_ps is
    # minus flip_low and setup_fall_ps is minus flip_high. The search reports
    # the passing side, up to one step above the flip.
    edge = deck_edge_ps("retime.sp")
    circuit = known_flop(edge, flip_low, flip_high, rise_delay, fall_delay)
    result, figures = run(tmp_path, "retime.sp", circuit, d_lag)
    assert result.returncode == 0, result.stdout[-2000:]
    assert value(figures, "clk_cap_ff") == pytest.approx(CLK_CAP_FF, abs=0.05)
    assert value(figures, "d_cap_ff") == pytest.approx(D_CAP_FF, abs=0.05)
    assert value(figures, "clk_to_q_ps") == pytest.approx(max(rise_delay, fall_delay), abs=0.5)
    for name, flip in (("setup_rise_ps", flip_low), ("setup_fall_ps", flip_high)):
        assert -flip - 0.01 <= value(figures, name) <= -flip + SETUP_STEP_PS + 0.01
    worst = max(-flip_low, -flip_high)
    assert worst - 0.01 <= value(figures, "setup_ps") <= worst + SETUP_STEP_PS + 0.01


@pytest.mark.parametrize("output", ["stuck", "inverted", "missing"])
def test_retime_fails_on_a_broken_q(tmp_path, output):
    circuit = known_flop(deck_edge_ps("retime.sp"), -30, -55, 240, 310, output=output)
    result, figures = run(tmp_path, "retime.sp", circuit)
    assert_fails(result, figures, ("clk_to_q_ps", *RETIME_FIGURES))


def test_retime_fails_without_d_edges_at_the_pins(tmp_path):
    circuit = known_flop(deck_edge_ps("retime.sp"), -30, -55, 240, 310,
                         decide_from="d_source", d_pin_source="d_held")
    result, figures = run(tmp_path, "retime.sp", circuit)
    assert_fails(result, figures, RETIME_FIGURES)
