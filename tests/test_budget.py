import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))

import budget  # noqa: E402
import jitter_budget as jb  # noqa: E402

PERIOD = 2.5e-9
REFERENCE = 1 / PERIOD
LOW, HIGH = jb.BAND


def log_grid(points_a_decade=10):
    count = round(math.log10(HIGH / LOW) * points_a_decade)
    return [LOW * (HIGH / LOW) ** (index / count) for index in range(count + 1)]


# BAND INTEGRAL
def test_white_density_integrates_to_density_times_band():
    frequencies = log_grid()
    assert jb.band_integral(frequencies, [3e-30] * len(frequencies)) == pytest.approx(3e-30 * (HIGH - LOW), rel=1e-9)


def test_flicker_density_integrates_to_the_log_of_the_band():
    frequencies = log_grid(3)
    density = [2e-20 / frequency for frequency in frequencies]
    assert jb.band_integral(frequencies, density) == pytest.approx(2e-20 * math.log(HIGH / LOW), rel=1e-9)


def test_a_density_short_of_the_band_fails():
    frequencies = log_grid()[1:]
    with pytest.raises(jb.BudgetError):
        jb.band_integral(frequencies, [1.0] * len(frequencies))


@pytest.mark.parametrize("bad", [-1e-30, float("nan")])
def test_a_negative_or_missing_density_fails(bad):
    frequencies = log_grid()
    density = [1e-30] * len(frequencies)
    density[4] = bad
    with pytest.raises(jb.BudgetError):
        jb.band_integral(frequencies, density)


# STAGE NODES
# A rectangular sensitivity of height g and width w: G0 = g w, and white noise Sw gives Sw/2 g^2 w.
HEIGHT, WIDTH = 1.2e4, 150e-12
RECTANGLE = ([0.0, 1e-15, WIDTH - 1e-15, WIDTH], [0.0, HEIGHT, HEIGHT, 0.0])
FLAT = ([0.0, WIDTH], [HEIGHT, HEIGHT])


def test_rectangular_sensitivity_gives_its_area():
    assert jb.stage_gain(*FLAT) == pytest.approx(HEIGHT * WIDTH, rel=1e-12)


def test_white_noise_through_a_rectangle_gives_the_closed_form_variance():
    white = 4e-24
    assert jb.stage_white_variance(*FLAT, white) == pytest.approx(white / 2 * HEIGHT ** 2 * WIDTH, rel=1e-12)


def test_white_floor_spreads_the_variance_to_half_the_reference():
    white = 4e-24
    frequencies = log_grid()
    density = jb.stage_density(*FLAT, [0.0] * len(frequencies), white, 1, REFERENCE)
    variance = white / 2 * HEIGHT ** 2 * WIDTH
    assert jb.band_integral(frequencies, density) == pytest.approx(variance * (HIGH - LOW) / (REFERENCE / 2), rel=1e-9)


def test_flicker_through_a_sensitivity_that_changes_sign_cancels():
    times = [0.0, 50e-12, 100e-12]
    frequencies = log_grid()
    flicker = [1e-20 / frequency for frequency in frequencies]
    even = jb.stage_density(times, [HEIGHT, HEIGHT, HEIGHT], flicker, 0.0, 1, REFERENCE)
    odd = jb.stage_density(times, [HEIGHT, 0.0, -HEIGHT], flicker, 0.0, 1, REFERENCE)
    assert jb.band_integral(frequencies, even) == pytest.approx((HEIGHT * 100e-12) ** 2 * 1e-20 * math.log(HIGH / LOW))
    assert max(odd) == pytest.approx(0.0, abs=1e-60)


def test_copies_add_in_power():
    frequencies = log_grid()
    one = jb.stage_density(*FLAT, [1e-22] * len(frequencies), 1e-24, 1, REFERENCE)
    nine = jb.stage_density(*FLAT, [1e-22] * len(frequencies), 1e-24, 9, REFERENCE)
    assert jb.rms(frequencies, nine) == pytest.approx(3 * jb.rms(frequencies, one), rel=1e-12)


# RAILS
def test_one_edge_rail_gain_is_flat():
    assert jb.rail_gain([-2e4], PERIOD, 1e5) == pytest.approx(PERIOD * 2e4)
    assert jb.rail_gain([-2e4], PERIOD, 2e8) == pytest.approx(PERIOD * 2e4)


def test_opposite_shifts_on_two_edges_cancel_slowly_and_add_at_half_the_reference():
    shifts = [3e4, -3e4]
    assert jb.rail_gain(shifts, PERIOD, REFERENCE / 2) == pytest.approx(2 * PERIOD * 3e4)
    assert jb.rail_gain(shifts, PERIOD, 1e5) == pytest.approx(2 * PERIOD * 3e4 * math.sin(math.pi * 1e5 * PERIOD))


def test_rail_density_is_gain_squared_times_density():
    assert jb.rail_density([1.0, 2.0], [3.0, 4.0]) == pytest.approx([3.0, 16.0])


def test_rail_density_without_a_gain_for_every_point_fails():
    with pytest.raises(jb.BudgetError):
        jb.rail_density([1.0], [1.0, 2.0])


# FIGURES
def test_phase_noise_of_a_known_density():
    # 1e-30 s^2/Hz at 400 MHz: (2 pi 4e8)^2 1e-30 / 2 = 3.158e-12, -115.0 dBc/Hz
    assert jb.phase_noise_dbc([1e-30], 4e8)[0] == pytest.approx(10 * math.log10(3.1583e-12), abs=0.01)


def parts(line, dac):
    return {"inbuf": 0.1, "cell": line, "tapbuf": 0.2, "bias": 0.5, "dac": dac}


def test_shares_add_in_power():
    grouped = jb.shares(parts(3.0, 4.0))
    assert grouped["line"] == pytest.approx(3.0)
    assert grouped["bias_dac"] == pytest.approx(math.hypot(0.5, 4.0))
    assert grouped["buffers"] == pytest.approx(math.hypot(0.1, 0.2))
    assert grouped["total"] == pytest.approx(math.sqrt(9 + 16 + 0.25 + 0.01 + 0.04))


@pytest.mark.parametrize("line, dac, worst", [(3.0, 4.0, "dac"), (4.0, 3.0, "cell")])
def test_largest_part_in_both_orders(line, dac, worst):
    assert jb.largest(parts(line, dac)) == (worst, max(line, dac))


def test_a_missing_block_fails():
    block_rms = parts(1.0, 1.0)
    del block_rms["bias"]
    with pytest.raises(jb.BudgetError):
        jb.shares(block_rms)


# CODES
def test_code_counts_the_steps_of_the_counter():
    starts = budget.fit.hop_table.band_starts(budget.LAW)
    assert budget.split_code(10) == (0, 10)
    assert budget.split_code(63) == (0, 63)
    assert budget.split_code(64) == (1, starts[1])
    assert budget.split_code(64 + 63 - starts[1]) == (1, 63)
    assert budget.split_code(budget.TOP_CODE) == (15, 63)
    with pytest.raises(budget.BudgetError):
        budget.split_code(budget.TOP_CODE + 1)
    with pytest.raises(budget.BudgetError):
        budget.split_code(-1)


# NOISE FILES
# A stage node of 2 kOhm (onoise over inoise): xmn1 gives 5 nV/rtHz there, 4 of it flicker, so
# 2.5 pA/rtHz referred, 2 of it flicker. xmp1 drives no falling edge.
NAMES = ["frequency", "inoise_spectrum", "onoise.m.xtcell.xmn1.msky130_fd_pr__nfet_01v8",
         "onoise.m.xtcell.xmn1.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.xtcell.xmn1.msky130_fd_pr__nfet_01v8.id",
         "onoise.m.xtcell.xmn2.msky130_fd_pr__nfet_01v8", "onoise.m.xtcell.xmn2.msky130_fd_pr__nfet_01v8.1overf",
         "onoise.m.xtcell.xmp1.msky130_fd_pr__pfet_01v8", "onoise_spectrum"]
ROW = [5e-12, 5e-9, 4e-9, 3e-9, 0.0, 0.0, 6e-9, 1e-8]


def raw_text(names=NAMES, row=ROW, frequencies=(1e5, 1e7, 2e8), count=None):
    lines = ["Title: budget case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {count or len(names)}", f"No. Points: {len(frequencies)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tdensity" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate(frequencies):
        lines.append(f" {point}\t{frequency:.6e}")
        lines += [f"\t{value:.6e}" for value in row]
    return "\n".join(lines) + "\n"


def stage_case(tmp_path, text):
    (tmp_path / "stage_cell_mid.raw").write_text(text)
    node = next(node for node, _ in budget.SWITCHING if node.name == "cell_mid")
    return budget.stage_noise(tmp_path, node)


def test_stage_noise_is_referred_through_the_node_impedance(tmp_path):
    frequencies, flicker, white = stage_case(tmp_path, raw_text())
    assert frequencies == [1e5, 1e7, 2e8]
    assert flicker == pytest.approx([4e-24] * 3, rel=1e-6)
    assert white == pytest.approx(6.25e-24 - 4e-24, rel=1e-6)


def test_stage_noise_without_its_devices_fails(tmp_path):
    names = [name.replace("xmn2", "xmn9") for name in NAMES]
    with pytest.raises(budget.BudgetError):
        stage_case(tmp_path, raw_text(names=names))


@pytest.mark.parametrize("text", [raw_text(count=10), raw_text()[:-40], raw_text().replace("Values:", "Numbers:"),
                                  raw_text().replace("5.000000e-09", "5.0x0e-09")])
def test_a_garbled_noise_file_fails(tmp_path, text):
    with pytest.raises(budget.BudgetError):
        stage_case(tmp_path, text)


def test_a_missing_noise_file_fails(tmp_path):
    node = budget.SWITCHING[0][0]
    with pytest.raises(budget.BudgetError):
        budget.stage_noise(tmp_path, node)


# KICK SHIFTS
def square_waves(edges, stop, vdd=1.8, rise=20e-12):
    """A waveform table with one rising and one falling ramp a period for each named list of rising edges."""
    moments = sorted({0.0, stop} | {time + offset for times in edges.values() for time in times
                                    for offset in (0.0, rise, PERIOD / 2, PERIOD / 2 + rise)})
    table = {"time": moments}
    for name, times in edges.items():
        values = []
        for moment in moments:
            level = 0.0
            for time in times:
                if time <= moment <= time + PERIOD / 2 + rise:
                    up = min(1.0, (moment - time) / rise)
                    down = min(1.0, max(0.0, (moment - time - PERIOD / 2) / rise))
                    level = max(level, up - down)
            values.append(level * vdd)
        table[name] = values
    return table


def kicked_run(shift, cycle=5, cycles=12):
    pad = [(index + 1) * PERIOD for index in range(cycles)]
    p0 = [time + 0.5e-9 for time in pad]
    p8 = [time + 0.5e-9 + PERIOD + (shift if index == cycle else 0.0) for index, time in enumerate(pad)]
    return square_waves({"pad": pad, "p0": p0, "p8": p8}, (cycles + 3) * PERIOD)


def test_a_kick_gives_half_the_plus_minus_difference_per_charge():
    node = budget.SWITCHING[2][0]
    sensitivity, _ = budget.kick_shifts(kicked_run(-1e-12), kicked_run(1e-12), 1.8, [(node, 0.0, 5)], [])
    assert sensitivity[node.name] == [(0.0, pytest.approx(1e-12 / budget.STAGE_CHARGE, rel=1e-6))]


def test_a_late_minus_run_reads_a_negative_sensitivity():
    node = budget.SWITCHING[2][0]
    sensitivity, _ = budget.kick_shifts(kicked_run(2e-12), kicked_run(0.0), 1.8, [(node, 0.0, 5)], [])
    assert sensitivity[node.name][0][1] == pytest.approx(-1e-12 / budget.STAGE_CHARGE, rel=1e-6)


def test_a_kick_on_a_missing_edge_fails():
    node = budget.SWITCHING[2][0]
    with pytest.raises(budget.BudgetError):
        budget.kick_shifts(kicked_run(0.0), kicked_run(0.0), 1.8, [(node, 0.0, 40)], [])


# KICK PLAN
# Delays of each node's edge after its reference edge, in the order the edge passes; the buffer
# and P8 edges arrive after the next reference edge.
NODE_DELAYS = {"xinbuf.mid": 0.04e-9, "in": 0.1e-9, "xline.xc4_mid": 1.47e-9, "xline.tap4": 1.64e-9,
               "xline.xb8_mid": 3.1e-9, "p8": 3.27e-9}


def timing_run(cycles=6):
    pad = [(index + 1) * PERIOD for index in range(cycles)]
    edges = {"pad": pad, "p0": [time + 0.45e-9 for time in pad]}
    edges |= {net: [time + delay for time in pad] for net, delay in NODE_DELAYS.items()}
    waves = square_waves(edges, (cycles + 3) * PERIOD)
    for node, _ in budget.SWITCHING:
        if not node.rising:
            waves[node.net] = [1.8 - value for value in waves[node.net]]
    return waves


def test_each_node_is_kicked_on_the_edge_of_its_own_cycle():
    waves = timing_run()
    kicks, stages, rails, cycles = budget.kick_plan(waves, 1.8)
    starts = {node.name: sorted(time for time, _ in kicks[node.net]) for node, _ in budget.SWITCHING}
    for node, offsets in budget.SWITCHING:
        middle = starts[node.name][len(offsets) // 2] + budget.KICK_RISE + budget.KICK_TOP / 2
        cycle = next(cycle for kicked, offset, cycle in stages if kicked == node and offset == 0.0)
        launch = (cycle + 1) * PERIOD
        assert middle - launch == pytest.approx(NODE_DELAYS[node.net] + 10e-12, abs=12e-12)
    assert len(rails) == 2 and cycles > max(cycle for _, _, cycle in stages) + 2 * budget.RAIL_CYCLES


def test_a_node_that_never_switches_fails():
    waves = timing_run()
    waves["xline.tap4"] = [0.0] * len(waves["time"])
    with pytest.raises(budget.BudgetError):
        budget.kick_plan(waves, 1.8)


# OPERATING POINT
def read_back_follows(lines, analysis):
    start = lines.index(analysis) + 1
    return lines[start:start + len(budget.READ_BACK)] == budget.READ_BACK


def test_the_line_rig_takes_the_shared_nodesets_and_reads_them_back_after_its_run():
    deck = budget.transient_deck("header.spice", "cells.spice", 1.8, 250, 4, {}, [], "waves.txt", False)
    lines = deck.split("\n")
    assert f'.include "{budget.LINE_NODESETS}"' in lines and budget.LINE_NODESETS.is_file()
    assert read_back_follows(lines, "run")
    assert lines.index(".endc") > lines.index("run")


def test_the_noise_rig_reads_its_nodesets_back_after_its_first_operating_point():
    lines = budget.noise_deck("header.spice", "cells.spice", 1.8, 250).split("\n")
    assert f'.include "{budget.NOISE_NODESETS}"' in lines and budget.NOISE_NODESETS.is_file()
    assert read_back_follows(lines, "op")


# LOCK CODE SEARCH
def line_of(points):
    """A P0 to P8 delay for every DAC code, straight between the given (code, ps) points."""
    points = sorted(points)

    def delay(code):
        for (code_a, delay_a), (code_b, delay_b) in zip(points, points[1:]):
            if code_a <= code <= code_b:
                return (delay_a + (delay_b - delay_a) * (code - code_a) / (code_b - code_a)) * 1e-12
        raise AssertionError(f"code {code} is off the test line")
    return delay


def search(monkeypatch, delay):
    runs = []
    monkeypatch.setattr(budget, "start_transient", lambda *args, **kwargs: args[5])
    monkeypatch.setattr(budget, "finish_transient", lambda where, code, probes=(): runs.append(code) or code)
    monkeypatch.setattr(budget, "running_delay", lambda code, vdd: delay(code))
    code, found, _, searched = budget.find_lock_code("here", "", "", 1.8, ())
    return code, found, runs


# The ff line of a CI run, where the two codes nearest the period were both short and the search
# walked up one code a run until it ran out of runs.
FF_LINE = [(0, 9000.0), (164, 2593.46), (170, 2530.72), (175, 2482.01), (180, 2473.32), (232, 2204.12),
           (budget.TOP_CODE, 1400.0)]


def test_the_search_brackets_the_period_on_a_line_that_flattens_past_the_lock(monkeypatch):
    delay = line_of(FF_LINE)
    code, found, runs = search(monkeypatch, delay)
    assert delay(code) >= budget.TARGET > delay(code + 1)
    assert code == 173 and found == delay(173)
    assert len(runs) <= budget.SEARCH_RUNS


@pytest.mark.parametrize("lock", [40, 300])
def test_the_search_finds_the_last_long_code_from_either_side(monkeypatch, lock):
    # 1/(D - 600 ps) straight in the code, crossing the period just above the lock code
    slope = (1 / 1.9e-9 - 1 / 8e-9) / (lock + 0.5)
    delay = lambda code: 600e-12 + 1 / (1 / 8e-9 + slope * code)  # noqa: E731
    code, _, runs = search(monkeypatch, delay)
    assert code == lock
    assert len(runs) <= 4


def test_a_line_that_never_reaches_the_period_fails(monkeypatch):
    with pytest.raises(budget.BudgetError):
        search(monkeypatch, lambda code: 3e-9 - code * 1e-15)
