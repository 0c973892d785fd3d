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
        pulse("p8", "1.5n", "100p", "100p", "1.15n", "2.5n"),
        pulse("pd_clk", "1.6n", "100p", "100p", "1.15n", "2.5n"),
        pulse("pd_data", "1.63n", "100p", "100p", "1.15n", "2.5n"),
    ]
    if bank_clk_constant:
        sources.append("Vbank_clk bank_clk 0 0")
    else:
        # falling crossing at 2.8 ns + 75 ps whatever the edge times
        width = 2.875e-9 - 1.7e-9 - bank_rise - bank_fall / 2
        sources.append(pulse("bank_clk", "1.7n", bank_rise, bank_fall, width, "2.5n"))
    return sources


@pytest.mark.parametrize("bank_rise, bank_fall", [(150e-12, 50e-12), (50e-12, 150e-12)])
def test_buffer_figures(tmp_path, bank_rise, bank_fall):
    figures = run(tmp_path, "buffers.sp", buffer_sources(bank_rise, bank_fall), "23n")
    assert value(figures, "inbuf_delay_rise_ps") == pytest.approx(100, abs=0.5)
    assert value(figures, "inbuf_delay_fall_ps") == pytest.approx(160, abs=0.5)
    assert value(figures, "inbuf_delay_ps") == pytest.approx(130, abs=0.5)
    assert value(figures, "inbuf_duty_out_pct") == pytest.approx(52.4, abs=0.05)
    rise_delay = (1.7e-9 + bank_rise / 2 - 1.55e-9) * 1e12
    assert value(figures, "clkbuf_delay_rise_ps") == pytest.approx(rise_delay, abs=0.5)
    assert value(figures, "clkbuf_delay_fall_ps") == pytest.approx(75, abs=0.5)
    assert value(figures, "clkbuf_slew_ps") == pytest.approx(120, abs=0.5)
    assert value(figures, "clkbuf_mismatch_ps") == pytest.approx(30, abs=0.5)


def test_buffer_figures_fail_without_bank_edges(tmp_path):
    figures = run(tmp_path, "buffers.sp", buffer_sources(0, 0, bank_clk_constant=True), "23n")
    for name in ("clkbuf_delay_ps", "clkbuf_slew_ps"):
        assert figures[name] == "failed"
    assert value(figures, "inbuf_delay_ps") == pytest.approx(130, abs=0.5)


# DIVIDER

def divider_sources(mid_delay, start_periods, mid_constant=False):
    sources = holder("mid", pulse("ref_buf", "1n", "100p", "100p", "1.15n", "2.5n"))
    if mid_constant:
        sources.append("Vmid_out mid_out 0 0")
    else:
        # 45% duty
        sources.append(pulse("mid_out", mid_delay, "100p", "100p", "4.4n", "10n"))
    sources.append(pulse("slow_out", "1.4n", "100p", "100p", "9.9n", "20n"))
    sources.append(pulse("fast_out", "1.4n", "100p", "100p", "3.9n", "8n"))
    for index, period in enumerate(start_periods, start=1):
        sources.append(pulse(f"start{index}_out", "1.4n", "100p", "100p", f"{period / 2 - 100e-12}", f"{period}"))
    return sources


def test_divider_figures(tmp_path):
    figures = run(tmp_path, "div4.sp", divider_sources("1.4n", [10e-9] * 4), "76n")
    assert value(figures, "out_period_400_ns") == pytest.approx(10, abs=1e-3)
    assert value(figures, "out_period_200_ns") == pytest.approx(20, abs=1e-3)
    assert value(figures, "out_period_500_ns") == pytest.approx(8, abs=1e-3)
    assert value(figures, "duty_pct") == pytest.approx(45, abs=0.05)
    # clock crossing at 1.05 ns, output crossing at 1.45 ns
    assert value(figures, "clk_to_out_ps") == pytest.approx(400, abs=0.5)
    assert value(figures, "started_dividers") == 4


def test_divider_duty_when_a_fall_comes_first(tmp_path):
    # rising crossings at 8.45 ns + 10 k ns, so the first fall after 31 ns precedes the first rise
    figures = run(tmp_path, "div4.sp", divider_sources("8.4n", [10e-9] * 4), "76n")
    assert value(figures, "duty_pct") == pytest.approx(45, abs=0.05)
    assert value(figures, "clk_to_out_ps") == pytest.approx(2400, abs=0.5)


def test_divider_counts_a_wrong_start(tmp_path):
    figures = run(tmp_path, "div4.sp", divider_sources("1.4n", [10e-9, 5e-9, 10e-9, 10e-9]), "76n")
    assert value(figures, "started_dividers") == 3


def test_divider_figures_fail_without_output_edges(tmp_path):
    figures = run(tmp_path, "div4.sp", divider_sources("1.4n", [10e-9] * 4, mid_constant=True), "76n")
    for name in ("out_period_400_ns", "duty_pct", "clk_to_out_ps"):
        assert figures[name] == "failed"
