import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CLK_CAP_FF = 5.0
D_CAP_FF = 3.0
OFFSET_STEP_PS = 80 / 2**11  # bisection over +-40 ps in 11 halvings
BANK_STEP_PS = 1000 / 2**11  # bisection over -200 to 800 ps in 11 halvings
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
               name="flop", clk="clk_pin", meter="vclk_meter", d="d_pin", q="q",
               output="normal"):
    """A flop that captures d when it leads clk by more than minus the flip skew.

    The flip skew (d minus clk) is flip_low_ps while q is low and flip_high_ps
    while q is high. q crosses half supply exactly rise_delay_ps or
    fall_delay_ps after clk does, with a 60 ps linear ramp. The clk edge is
    read from the current in the meter that feeds the clk pin, which carries
    CLK_CAP_FF.
    """
    assert abs(flip_low_ps) < edge_ps and abs(flip_high_ps) < edge_ps
    timer, sample, decision, memory = (f"{name}_{part}" for part in ("timer", "sample", "decision", "memory"))
    rise_low = overlap(flip_low_ps, edge_ps)
    rise_high = overlap(flip_high_ps, edge_ps)
    threshold = (f"(v({d}) > v(vdd)/2 ? (v({memory}) > 0.5 ? {rise_high} : {rise_low})"
                 f" : (v({memory}) > 0.5 ? {1 - rise_high} : {1 - rise_low}))")
    delay = f"(v({decision}) > 0.5 ? {rise_delay_ps / 1000} : {fall_delay_ps / 1000})"
    weight = f"min(max((v({timer}) - {delay})/0.06 + 0.5, 0), 1)"
    level = f"(v({memory})*(1 - {weight}) + v({decision})*{weight})"
    outputs = {
        "normal": f"B{name}_q {q} 0 v=v(vdd)*{level}",
        "inverted": f"B{name}_q {q} 0 v=v(vdd)*(1 - {level})",
        "stuck": f"R{name}_q {q} 0 1k",
        "missing": None,
    }
    circuit = [
        f"C{name}_clk {clk} 0 {CLK_CAP_FF}f",

        # time since the clk crossing, in ns, cleared while clk is low
        f"B{timer} 0 {timer} i=v({clk})/v(vdd)*1e9 - (v({clk}) < 1m*v(vdd) ? 1e11*v({timer}) : 0)",
        f"C{timer} {timer} 0 1",
        f"R{timer} {timer} 0 1e12",

        # d weighted by the clk slope over the rising clk edge. For equal
        # linear edges this reaches one half exactly when the crossings
        # coincide, and the overlap of the two ramps gives the level for any
        # other skew inside one edge time. Trapezoidal steps integrate these
        # piecewise-linear terms without error.
        f"B{sample} 0 {sample} i=v({d})/v(vdd)*max(i({meter}), 0)/({CLK_CAP_FF}f*v(vdd))"
        f" - (v({clk}) < 1m*v(vdd) && v({timer}) < 1m ? 1e11*v({sample}) : 0)",
        f"C{sample} {sample} 0 1",
        f"R{sample} {sample} 0 1e12",

        # decision taken once d has settled, then copied to the held state
        f"B{decision} 0 {decision} i=(v({timer}) > 0.125 && v({timer}) < 0.185) ? 1e12*((v({sample}) > {threshold} ? 1 : 0) - v({decision})) : 0",
        f"C{decision} {decision} 0 1",
        f"R{decision} {decision} 0 1e12",
        f"B{memory} 0 {memory} i=v({timer}) > 0.45 ? 1e11*(v({decision}) - v({memory})) : 0",
        f"C{memory} {memory} 0 1",
        f"R{memory} {memory} 0 1e12",
    ]
    if outputs[output]:
        circuit.append(outputs[output])
    return circuit


def shifted_source(deck, source, name, node, delay_ps):
    """A copy of the deck's pulse source on node, delay_ps later.

    Copies are used in place of delay elements so that the edges keep their
    breakpoints, which the known flop's integrals rely on.
    """
    for line in (ROOT / "bench" / deck).read_text().splitlines():
        if line.startswith(source + " "):
            head, arguments = line.split("pulse(")
            fields = arguments.rstrip(")").split()
            fields[2] = "{" + fields[2].strip("{}") + f"{delay_ps:+g}p" + "}"
            return f"{name} {node} 0 pulse(" + " ".join(fields) + ")"
    raise AssertionError(f"no source {source} in {deck}")


def single_flop(edge_ps, flip_low, flip_high, rise_delay, fall_delay,
                decide_from="d_pin", d_pin_source="d_source", output="normal"):
    """The retime bench's stand-in: one flop between the clk and d sources."""
    circuit = ["Vdd vdd 0 {vdd}",
               "Vclk_meter clk_source clk_pin 0",
               f"Vd_meter {d_pin_source} d_pin 0",
               f"Cd_pin d_pin 0 {D_CAP_FF}f",
               *known_flop(edge_ps, flip_low, flip_high, rise_delay, fall_delay,
                           d=decide_from, output=output)]
    if d_pin_source != "d_source":
        circuit += [f"V{d_pin_source} {d_pin_source} 0 0", "Rd_source d_source 0 1k"]
    return circuit


# DETECTOR

PD_FIGURES = ("offset_after_low_ps", "offset_after_high_ps", "offset_ps", "buffer_skew_ps",
              "tap_offset_ps", "bank_sample_ps", "clk_to_q_ps", "clk_to_q_near_ps")
CLOCK_BUFFER_PS = 100
BANK_BUFFER_PS = 120


def detector_rig(edge_ps, detector, bank, data_buffer_ps, d_lag_ps=0, held_data_pin=False,
                 detector_output="normal", bank_output="normal", deck="pd.sp"):
    """Taps at the sources, ideal buffers, and known flops for the detector and bank flop 8.

    detector and bank are (flip_low, flip_high, rise_delay, fall_delay) in ps.
    The buffer outputs are copies of the tap sources, delayed by the buffers.
    With held_data_pin the detector pin stays low and the detector decides on P8.
    """
    circuit = ["Vdd vdd 0 {vdd}",
               "Vtap0 clk_source p0 0",
               "Vtap8 d_source p8 0",
               shifted_source(deck, "Vclk", "Vpd_clk", "pd_clk", CLOCK_BUFFER_PS),
               shifted_source(deck, "Vclk", "Vbank_clk", "bank_source", CLOCK_BUFFER_PS + BANK_BUFFER_PS),
               shifted_source(deck, "Vd", "Vpd_data", "pd_data", d_lag_ps + data_buffer_ps),
               "Vclk_meter pd_clk clk_pin 0",
               "Vbank_meter bank_source bank_pin 0",
               f"Cd_pin d_pin 0 {D_CAP_FF}f",
               "Vd_meter 0 d_pin 0" if held_data_pin else "Vd_meter pd_data d_pin 0",
               *known_flop(edge_ps, *detector, name="detector", d="p8" if held_data_pin else "d_pin",
                           q="pd_q", output=detector_output),
               *known_flop(edge_ps, *bank, name="bank", clk="bank_pin", meter="vbank_meter",
                           d="p8", q="bank_q", output=bank_output)]
    return circuit


@pytest.mark.parametrize("detector, bank, data_buffer, d_lag", [
    ((12.3, -7.7, 240, 310), (-15.4, 9.6, 250, 280), 102.5, 7),
    ((7.7, -12.3, 310, 240), (9.6, -15.4, 280, 250), 97.5, -7),
])
def test_detector_figures(tmp_path, detector, bank, data_buffer, d_lag):
    # The P8 source is shifted against the skew parameter, so every
    # figure must be read from the edges to come out right.
    edge = deck_edge_ps("pd.sp")
    circuit = detector_rig(edge, detector, bank, data_buffer, d_lag)
    result, figures = run(tmp_path, "pd.sp", circuit, d_lag)
    assert result.returncode == 0, result.stdout[-2000:]
    assert value(figures, "clk_cap_ff") == pytest.approx(CLK_CAP_FF, abs=0.05)
    assert value(figures, "d_cap_ff") == pytest.approx(D_CAP_FF, abs=0.05)

    flip_low, flip_high, rise_delay, fall_delay = detector
    assert value(figures, "offset_after_low_ps") == pytest.approx(flip_low, abs=OFFSET_STEP_PS)
    assert value(figures, "offset_after_high_ps") == pytest.approx(flip_high, abs=OFFSET_STEP_PS)
    assert value(figures, "offset_ps") == pytest.approx(max(flip_low, flip_high, key=abs), abs=OFFSET_STEP_PS)

    # the data buffer's excess delay, and the tap skew that the flip needs
    skew = data_buffer - CLOCK_BUFFER_PS
    assert value(figures, "buffer_skew_ps") == pytest.approx(skew, abs=0.1)
    tap = max(flip_low - skew, flip_high - skew, key=abs)
    assert value(figures, "tap_offset_ps") == pytest.approx(tap, abs=OFFSET_STEP_PS + 0.1)

    # bank flop 8 flips with P8 at its flip past the bank clock, two buffers after P0
    bank_low, bank_high = bank[0], bank[1]
    samples = [CLOCK_BUFFER_PS + BANK_BUFFER_PS + flip for flip in (bank_low, bank_high)]
    assert value(figures, "bank_sample_after_low_ps") == pytest.approx(samples[0], abs=BANK_STEP_PS + 0.1)
    assert value(figures, "bank_sample_after_high_ps") == pytest.approx(samples[1], abs=BANK_STEP_PS + 0.1)
    assert value(figures, "bank_sample_ps") == pytest.approx(max(samples), abs=BANK_STEP_PS + 0.1)

    assert value(figures, "clk_to_q_ps") == pytest.approx(max(rise_delay, fall_delay), abs=0.5)
    assert value(figures, "clk_to_q_near_ps") == pytest.approx(max(rise_delay, fall_delay), abs=0.5)


@pytest.mark.parametrize("output", ["stuck", "inverted", "missing"])
def test_detector_fails_on_a_broken_q(tmp_path, output):
    circuit = detector_rig(deck_edge_ps("pd.sp"), (12.3, -7.7, 240, 310), (-15.4, 9.6, 250, 280),
                           102.5, detector_output=output)
    result, figures = run(tmp_path, "pd.sp", circuit)
    assert_fails(result, figures, PD_FIGURES)


@pytest.mark.parametrize("output", ["stuck", "missing"])
def test_detector_fails_on_a_broken_bank_flop(tmp_path, output):
    circuit = detector_rig(deck_edge_ps("pd.sp"), (12.3, -7.7, 240, 310), (-15.4, 9.6, 250, 280),
                           102.5, bank_output=output)
    result, figures = run(tmp_path, "pd.sp", circuit)
    assert_fails(result, figures, ("bank_sample_ps", "offset_ps", "clk_to_q_ps"))


def test_detector_fails_without_a_flip_in_the_search(tmp_path):
    circuit = detector_rig(deck_edge_ps("pd.sp"), (12.3, -7.7, 240, 310), (-15.4, 9.6, 250, 280), 160)
    result, figures = run(tmp_path, "pd.sp", circuit)
    assert_fails(result, figures, PD_FIGURES)


def test_detector_fails_without_p8_edges_at_the_pins(tmp_path):
    circuit = detector_rig(deck_edge_ps("pd.sp"), (12.3, -7.7, 240, 310), (-15.4, 9.6, 250, 280),
                           102.5, held_data_pin=True)
    result, figures = run(tmp_path, "pd.sp", circuit)
    assert_fails(result, figures, PD_FIGURES)


# DETECTOR UNDER MISMATCH

MATCH_FIGURES = ("offset_after_low_ps", "offset_after_high_ps", "offset_ps", "buffer_skew_ps", "tap_offset_ps")


@pytest.mark.parametrize("detector, data_buffer, d_lag", [
    ((12.3, -7.7, 240, 310), 102.5, 7),
    ((7.7, -12.3, 310, 240), 97.5, -7),
])
def test_mismatch_detector_figures(tmp_path, detector, data_buffer, d_lag):
    edge = deck_edge_ps("pd_match.sp")
    circuit = detector_rig(edge, detector, (-15.4, 9.6, 250, 280), data_buffer, d_lag, deck="pd_match.sp")
    result, figures = run(tmp_path, "pd_match.sp", circuit, d_lag)
    assert result.returncode == 0, result.stdout[-2000:]
    flip_low, flip_high = detector[0], detector[1]
    assert value(figures, "offset_after_low_ps") == pytest.approx(flip_low, abs=OFFSET_STEP_PS)
    assert value(figures, "offset_after_high_ps") == pytest.approx(flip_high, abs=OFFSET_STEP_PS)
    assert value(figures, "offset_ps") == pytest.approx(max(flip_low, flip_high, key=abs), abs=OFFSET_STEP_PS)
    skew = data_buffer - CLOCK_BUFFER_PS
    assert value(figures, "buffer_skew_ps") == pytest.approx(skew, abs=0.1)
    tap = max(flip_low - skew, flip_high - skew, key=abs)
    assert value(figures, "tap_offset_ps") == pytest.approx(tap, abs=OFFSET_STEP_PS + 0.1)


@pytest.mark.parametrize("output", ["stuck", "inverted", "missing"])
def test_mismatch_detector_fails_on_a_broken_q(tmp_path, output):
    circuit = detector_rig(deck_edge_ps("pd_match.sp"), (12.3, -7.7, 240, 310), (-15.4, 9.6, 250, 280),
                           102.5, detector_output=output, deck="pd_match.sp")
    result, figures = run(tmp_path, "pd_match.sp", circuit)
    assert_fails(result, figures, MATCH_FIGURES)


def test_mismatch_detector_fails_without_p8_edges_at_the_pins(tmp_path):
    circuit = detector_rig(deck_edge_ps("pd_match.sp"), (12.3, -7.7, 240, 310), (-15.4, 9.6, 250, 280),
                           102.5, held_data_pin=True, deck="pd_match.sp")
    result, figures = run(tmp_path, "pd_match.sp", circuit)
    assert_fails(result, figures, MATCH_FIGURES)


# RETIME FLOP

RETIME_FIGURES = ("setup_rise_ps", "setup_fall_ps", "setup_ps", "setup_margin_ps")


@pytest.mark.parametrize("flip_low, flip_high, rise_delay, fall_delay, d_lag", [
    (-30, -55, 240, 310, 7),
    (-45, 20, 310, 240, -7),
])
def test_retime_figures(tmp_path, flip_low, flip_high, rise_delay, fall_delay, d_lag):
    # A rising d meets a low q and a falling d a high q, so setup_rise_ps is
    # minus flip_low and setup_fall_ps is minus flip_high. The search reports
    # the passing side, up to one step above the flip.
    edge = deck_edge_ps("retime.sp")
    circuit = single_flop(edge, flip_low, flip_high, rise_delay, fall_delay)
    result, figures = run(tmp_path, "retime.sp", circuit, d_lag)
    assert result.returncode == 0, result.stdout[-2000:]
    assert value(figures, "clk_cap_ff") == pytest.approx(CLK_CAP_FF, abs=0.05)
    assert value(figures, "d_cap_ff") == pytest.approx(D_CAP_FF, abs=0.05)
    assert value(figures, "clk_to_q_ps") == pytest.approx(max(rise_delay, fall_delay), abs=0.5)
    for name, flip in (("setup_rise_ps", flip_low), ("setup_fall_ps", flip_high)):
        assert -flip - 0.01 <= value(figures, name) <= -flip + SETUP_STEP_PS + 0.01
    worst = max(-flip_low, -flip_high)
    assert worst - 0.01 <= value(figures, "setup_ps") <= worst + SETUP_STEP_PS + 0.01
    assert value(figures, "setup_margin_ps") == pytest.approx(500 - value(figures, "setup_ps"), abs=0.01)


@pytest.mark.parametrize("output", ["stuck", "inverted", "missing"])
def test_retime_fails_on_a_broken_q(tmp_path, output):
    circuit = single_flop(deck_edge_ps("retime.sp"), -30, -55, 240, 310, output=output)
    result, figures = run(tmp_path, "retime.sp", circuit)
    assert_fails(result, figures, ("clk_to_q_ps", *RETIME_FIGURES))


def test_retime_fails_without_d_edges_at_the_pins(tmp_path):
    circuit = single_flop(deck_edge_ps("retime.sp"), -30, -55, 240, 310,
                          decide_from="d_source", d_pin_source="d_held")
    result, figures = run(tmp_path, "retime.sp", circuit)
    assert_fails(result, figures, RETIME_FIGURES)
