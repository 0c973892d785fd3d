import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def measurement_lines(deck):
    text = (ROOT / "bench" / deck).read_text()
    return [line for line in text.splitlines() if line.startswith((".param", ".meas"))]


def run(tmp_path, deck, sources, stop):
    lines = ["known-answer measurement run", ".param vdd=1.8", *sources,
             *measurement_lines(deck), f".tran 2p {stop} 0 5p", ".end"]
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
        if match:
            figures[match.group(1)] = match.group(2)
    return figures


def value(figures, name):
    return float(figures[name])


def pulse(node, delay, rise, fall, width, period):
    """Rising crossing at delay + rise/2, falling crossing at delay + rise + width + fall/2."""
    return f"V{node.replace('.', '_')} {node} 0 pulse(0 1.8 {delay} {rise} {fall} {width} {period})"


def holder(instance, source):
    """A source on an inner node, so that a deck can probe v(instance.node)."""
    return [f".subckt holder_{instance}", source, ".ends", f"X{instance} holder_{instance}"]


# BUFFERS

def buffer_sources(bank_rise, bank_fall, bank_clk_constant=False):
    sources = [
        pulse("ref_in", "1n", "100p", "100p", "1.15n", "2.5n"),
        # rise 100 ps later, fall 160 ps later
        pulse("ref_buf", "1.1n", "100p", "100p", "1.21n", "2.5n"),
        pulse("p0", "1.5n", "100p", "100p", "1.15n", "2.5n"),
        pulse("p8", "1.52n", "100p", "100p", "1.15n", "2.5n"),
        # rise 100 ps after P0, fall 150 ps after
        pulse("pd_clk", "1.6n", "100p", "100p", "1.2n", "2.5n"),
        pulse("pd_data", "1.65n", "100p", "100p", "1.15n", "2.5n"),
    ]
    if bank_clk_constant:
        sources.append("Vbank_clk bank_clk 0 0")
    else:
        # falling crossing at 2.875 ns whatever the edge times
        width = 2.875e-9 - 1.7e-9 - bank_rise - bank_fall / 2
        sources.append(pulse("bank_clk", "1.7n", bank_rise, bank_fall, width, "2.5n"))
    return sources


@pytest.mark.parametrize("bank_rise, bank_fall", [(150e-12, 50e-12), (50e-12, 150e-12)])
def test_buffer_figures(tmp_path, bank_rise, bank_fall):
    figures = run(tmp_path, "buffers.sp", buffer_sources(bank_rise, bank_fall), "17n")
    assert value(figures, "inbuf_delay_rise_ps") == pytest.approx(100, abs=0.5)
    assert value(figures, "inbuf_delay_fall_ps") == pytest.approx(160, abs=0.5)
    assert value(figures, "inbuf_delay_ps") == pytest.approx(130, abs=0.5)
    assert value(figures, "inbuf_duty_out_pct") == pytest.approx(52.4, abs=0.05)
    assert value(figures, "clkbuf_delay_rise_ps") == pytest.approx(100, abs=0.5)
    assert value(figures, "clkbuf_delay_fall_ps") == pytest.approx(150, abs=0.5)
    rise_delay = (1.7e-9 + bank_rise / 2 - 1.55e-9) * 1e12
    assert value(figures, "bank_delay_rise_ps") == pytest.approx(rise_delay, abs=0.5)
    assert value(figures, "bank_delay_fall_ps") == pytest.approx(75, abs=0.5)
    # a linear ramp spends 80% of its time between 10 and 90%
    assert value(figures, "bank_edge_rise_ps") == pytest.approx(0.8 * bank_rise * 1e12, abs=0.5)
    assert value(figures, "bank_edge_fall_ps") == pytest.approx(0.8 * bank_fall * 1e12, abs=0.5)
    assert value(figures, "pair_mismatch_ps") == pytest.approx(30, abs=0.5)


def test_buffer_figures_fail_without_bank_edges(tmp_path):
    figures = run(tmp_path, "buffers.sp", buffer_sources(0, 0, bank_clk_constant=True), "17n")
    for name in ("bank_delay_rise_ps", "bank_delay_fall_ps", "bank_edge_rise_ps", "bank_edge_fall_ps"):
        assert figures[name] == "failed"
    assert value(figures, "inbuf_delay_ps") == pytest.approx(130, abs=0.5)
    assert value(figures, "clkbuf_delay_rise_ps") == pytest.approx(100, abs=0.5)


# DIVIDER

REFERENCE = {"slow": 5e-9, "mid": 2.5e-9, "fast": 2e-9}


def divider_output(node, period, first="1.4n"):
    """A clean output at 45% duty."""
    return pulse(node, first, "100p", "100p", f"{0.45 * period - 100e-12}", f"{period}")


def alternating_output(node, short, long):
    """Rising edges spaced short, long, short, long, ... from a pair of pulses."""
    period = short + long
    return [pulse(f"{node}_a", "1.4n", "100p", "100p", f"{short / 2}", f"{period}"),
            pulse(f"{node}_b", f"{1.4e-9 + short}", "100p", "100p", f"{short / 2}", f"{period}"),
            f"B{node} {node} 0 v=max(v({node}_a), v({node}_b))"]


def divider_sources(mid_first="1.4n", odd=None, mid_constant=False):
    """Every output divides by four unless odd names an output and its wrong lines."""
    sources = holder("mid", pulse("div_clk", "1n", "100p", "100p", "1.15n", "2.5n"))
    for chain, reference in REFERENCE.items():
        for output in [f"{chain}_out"] + [f"{chain}{index}" for index in range(1, 5)]:
            if odd and output in odd:
                sources += odd[output]
            elif output == "mid_out":
                if mid_constant:
                    sources.append("Vmid_out mid_out 0 0")
                else:
                    sources.append(divider_output(output, 4 * reference, mid_first))
            else:
                sources.append(divider_output(output, 4 * reference))
    return sources


def test_divider_figures(tmp_path):
    figures = run(tmp_path, "div4.sp", divider_sources(), "96n")
    assert value(figures, "out_period_400_ns") == pytest.approx(10, abs=1e-3)
    assert value(figures, "duty_pct") == pytest.approx(45, abs=0.05)
    # clock crossing at 1.05 ns, output crossing at 1.45 ns
    assert value(figures, "clk_to_out_ps") == pytest.approx(400, abs=0.5)
    for name in ("misdivided_200", "misdivided_400", "misdivided_500", "misdivided"):
        assert value(figures, name) == 0


def test_divider_duty_when_a_fall_comes_first(tmp_path):
    # rising crossings at 8.45 ns + 10 k ns, so the first fall after 31 ns precedes the first rise
    figures = run(tmp_path, "div4.sp", divider_sources(mid_first="8.4n"), "96n")
    assert value(figures, "duty_pct") == pytest.approx(45, abs=0.05)
    assert value(figures, "clk_to_out_ps") == pytest.approx(2400, abs=0.5)


@pytest.mark.parametrize("output, chain, wrong", [
    ("mid2", "400", lambda: [divider_output("mid2", 2 * REFERENCE["mid"])]),
    ("slow_out", "200", lambda: [divider_output("slow_out", 5 * REFERENCE["slow"])]),
    ("fast4", "500", lambda: [divider_output("fast4", 3 * REFERENCE["fast"])]),
])
def test_divider_counts_a_wrong_division(tmp_path, output, chain, wrong):
    figures = run(tmp_path, "div4.sp", divider_sources(odd={output: wrong()}), "96n")
    assert value(figures, f"misdivided_{chain}") == 2
    assert value(figures, "misdivided") == 2


def test_divider_checks_each_period(tmp_path):
    # 3 and 5 reference periods average to four over two output periods
    odd = {"fast1": alternating_output("fast1", 3 * REFERENCE["fast"], 5 * REFERENCE["fast"])}
    figures = run(tmp_path, "div4.sp", divider_sources(odd=odd), "96n")
    assert value(figures, "misdivided_500") == 2
    assert value(figures, "misdivided") == 2


def test_divider_figures_fail_without_output_edges(tmp_path):
    figures = run(tmp_path, "div4.sp", divider_sources(mid_constant=True), "96n")
    for name in ("out_period_400_ns", "duty_pct", "clk_to_out_ps", "misdivided_400", "misdivided"):
        assert figures[name] == "failed"
