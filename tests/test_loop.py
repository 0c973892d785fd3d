import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import loop  # noqa: E402
import model  # noqa: E402

VDD = 1.8
PERIOD = 2.5e-9
LOCK_BANK = [False, False, False, False, True, True, True]  # bank1 to bank7 near lock


# DECISION
def bank(short):
    return LOCK_BANK + [short]


def test_decision_follows_the_detector_near_lock():
    assert loop.decide(True, bank(True)) == ("short", False, False)
    assert loop.decide(False, bank(False)) == ("long", False, False)


def test_under_overrides_a_long_detector():
    assert loop.decide(False, [False] * 8) == ("short", True, False)


def test_over_overrides_a_short_detector():
    assert loop.decide(True, [True] + LOCK_BANK[1:] + [True]) == ("long", False, True)
    pair = [False, False, True, False, False, False, False, False]
    assert loop.decide(True, pair) == ("long", False, True)


def test_a_falling_pair_at_samp7_and_samp8_is_no_over():
    assert loop.decide(True, [False] * 6 + [True, False]) == ("short", False, False)


def test_a_short_bank_fails():
    with pytest.raises(loop.LoopError, match="7 bank flops"):
        loop.decide(True, [False] * 7)


# HOLDS
def levels(decision, vdd=VDD):
    high, low = 0.95 * vdd, 0.05 * vdd
    pd = decision == "short"
    return tuple(high if level else low for level in [pd, *bank(pd)])


def hold(coarse, fine, errors_ps, decision, start=0.0, supply=1e-3):
    """One hold. decision is one word for every cycle, or one a cycle."""
    decisions = [decision] * len(errors_ps) if isinstance(decision, str) else decision
    return [loop.Cycle(start + index * PERIOD, coarse, fine, error * 1e-12, levels(read), supply)
            for index, (error, read) in enumerate(zip(errors_ps, decisions))]


# Settled cycles are the last two of each hold, one of each reference parity.
OUTER_LOW = (20.0, 18.0, 16.0, 16.0)
BELOW = (9.0, 7.0, 6.0, 6.0)
AT = (-9.0, -5.0, -4.0, -4.0)
ABOVE = (-20.0, -15.0, -14.0, -14.0)


def seven_holds(outer_low=OUTER_LOW, below=BELOW, at=AT, above=ABOVE, reads=None):
    """Holds at L-2, L-1, L, L+1, L, L-1, L-2 with L = 8/30. reads gives the decision of each
    offset, one word or one a cycle, and defaults to long below L and short from L up."""
    errors = {-2: outer_low, -1: below, 0: at, 1: above}
    reads = {-2: "long", -1: "long", 0: "short", 1: "short", **(reads or {})}
    return [hold(8, 30 + offset, errors[offset], reads[offset]) for offset in loop.HOLD_OFFSETS]


THRESHOLD = -0.5e-12


def figures_of(holds, offsets=(-1, 0), threshold=THRESHOLD):
    return loop.hold_figures(holds, list(offsets), PERIOD, VDD, threshold)


def test_hold_figures_of_a_known_loop():
    figures = figures_of(seven_holds())
    assert figures["error_outer_low_ps"] == pytest.approx(16.0)
    assert figures["error_below_ps"] == pytest.approx(6.0)
    assert figures["error_at_ps"] == pytest.approx(-4.0)
    assert figures["error_outer_high_ps"] == pytest.approx(-14.0)
    assert figures["phase_error_ps"] == pytest.approx(6.0)
    assert (figures["phase_error_low_offset"], figures["phase_error_high_offset"]) == (-1, 0)
    assert figures["brackets"] == 1
    assert figures["wrong_decisions"] == 0
    assert figures["bank_flag_cycles"] == 0
    assert figures["power_mw"] == pytest.approx(1.8)
    assert loop.loop_locked({"settling_locked": 1}, figures) == 1


def test_phase_error_takes_the_larger_side_in_either_order():
    low_side = figures_of(seven_holds(below=(9, 9, 3, 3), at=(-9, -9, -8, -8)))
    high_side = figures_of(seven_holds(below=(9, 9, 8, 8), at=(-9, -9, -3, -3)))
    assert low_side["phase_error_ps"] == pytest.approx(8.0)
    assert high_side["phase_error_ps"] == pytest.approx(8.0)


def test_a_code_at_the_threshold_with_its_parities_apart_locks_and_widens_the_bound():
    # One parity turns between L-1 and L, the other between L-2 and L-1, as the tt run did.
    figures = figures_of(seven_holds(below=(1.0, 0.5, 0.2, -0.8), at=(-9.0, -9.0, -8.4, -8.4),
                                     reads={-1: ["long", "long", "long", "short"]}))
    assert figures["wrong_decisions"] == 0
    assert (figures["phase_error_low_offset"], figures["phase_error_high_offset"]) == (-2, 0)
    assert figures["phase_error_ps"] == pytest.approx(16.0)
    assert loop.loop_locked({"settling_locked": 1}, figures) == 1


def test_the_bound_follows_either_parity():
    early = seven_holds(reads={-1: ["long", "long", "short", "long"]})
    late = seven_holds(reads={-1: ["long", "long", "long", "short"]})
    for holds in (early, late):
        figures = figures_of(holds)
        assert figures["wrong_decisions"] == 0
        assert figures["phase_error_ps"] == pytest.approx(16.0)


def test_swapped_codes_do_not_bracket_and_unlock():
    figures = figures_of(seven_holds(outer_low=ABOVE, below=AT, at=BELOW, above=OUTER_LOW))
    assert figures["brackets"] == 0
    assert loop.loop_locked({"settling_locked": 1}, figures) == 0


def test_the_bracket_is_on_the_detector_threshold():
    # A detector offset of +9 ps with all four codes above T still brackets its own threshold.
    offset = seven_holds(outer_low=(22, 22, 21.5, 21.5), below=(15, 15, 14.5, 14.5), at=(8, 8, 7.5, 7.5),
                         above=(1, 1, 0.5, 0.5))
    assert figures_of(offset, threshold=9e-12)["brackets"] == 1
    assert figures_of(offset, threshold=-0.5e-12)["brackets"] == 0


def test_an_inverted_decision_unlocks():
    inverted = {-2: "short", -1: "short", 0: "long", 1: "long"}
    figures = figures_of(seven_holds(reads=inverted))
    assert figures["wrong_decisions"] > 0
    assert loop.loop_locked({"settling_locked": 1}, figures) == 0


def test_a_detector_with_memory_unlocks():
    # Long on the way out until L+1, so both parities turn only at the last code, and the codes
    # held again on the way back read short.
    memory = seven_holds(reads={0: "long"})
    memory[4] = hold(8, 30, AT, "short")
    figures = figures_of(memory)
    assert figures["wrong_decisions"] == 2
    assert loop.loop_locked({"settling_locked": 1}, figures) == 0


def test_decisions_that_turn_twice_unlock_in_either_parity():
    # One parity reads long, short, long, short from L-2 to L+1, the other turns once.
    for slot in (2, 3):
        def read(word, other):
            return [other, other] + ([word, other] if slot == 2 else [other, word])
        holds = seven_holds(reads={-1: read("short", "long"), 0: read("long", "short")})
        figures = figures_of(holds)
        assert figures["wrong_decisions"] == 1
        assert loop.loop_locked({"settling_locked": 1}, figures) == 0


def test_a_code_that_reads_otherwise_on_the_way_back_unlocks():
    holds = seven_holds()
    holds[5] = hold(8, 29, BELOW, "short")
    figures = figures_of(holds)
    assert figures["wrong_decisions"] == 2
    assert loop.loop_locked({"settling_locked": 1}, figures) == 0


def test_a_settling_run_that_drops_lock_unlocks():
    figures = figures_of(seven_holds())
    assert loop.loop_locked({"settling_locked": 0}, figures) == 0


def test_a_bank_flag_on_any_hold_cycle_unlocks():
    holds = seven_holds()
    cycle = holds[3][0]
    holds[3][0] = loop.Cycle(cycle.start, cycle.coarse, cycle.fine, cycle.error, (0.95 * VDD,) + (0.05 * VDD,) * 8,
                             cycle.supply)
    figures = figures_of(holds)
    assert figures["bank_flag_cycles"] == 1
    assert loop.loop_locked({"settling_locked": 1}, figures) == 0


def test_dither_spans_the_visited_codes_with_their_disturbed_edges():
    holds = seven_holds()
    # Two codes: L-2 and L+1 are left out, and the span runs from L-1's 9 ps to L's -9 ps.
    assert figures_of(holds, [-1, 0])["dither_pp_ps"] == pytest.approx(18.0)
    assert figures_of(holds, [-1, 0, 1])["dither_pp_ps"] == pytest.approx(29.0)
    # The first hold's two leading cycles follow the search, so only the last L-2 hold's 20 ps counts.
    first = seven_holds(outer_low=(50.0, 40.0, 16.0, 16.0), reads={-1: ["long", "long", "long", "short"]})
    first[6] = hold(8, 28, OUTER_LOW, "long")
    assert figures_of(first, [-1, 0])["dither_pp_ps"] == pytest.approx(29.0)


def test_dither_leaves_out_steps_from_codes_outside_the_span():
    # L-1 after L-2 and L after L+1 start with large disturbed edges, which a loop dithering
    # between L-1 and L never makes. The same edges count once L-2 or L+1 is in the span.
    holds = seven_holds()
    holds[1] = hold(8, 29, (25.0, 7.0, 6.0, 6.0), "long")
    holds[4] = hold(8, 30, (-25.0, -5.0, -4.0, -4.0), "short")
    assert figures_of(holds, [-1, 0])["dither_pp_ps"] == pytest.approx(18.0)
    assert figures_of(holds, [-1, 0, 1])["dither_pp_ps"] == pytest.approx(34.0)


def test_dither_span_in_either_order():
    late_below = seven_holds(below=(30.0, 7.0, 6.0, 6.0), at=(-9.0, -5.0, -4.0, -4.0))
    early_at = seven_holds(below=(9.0, 7.0, 6.0, 6.0), at=(-30.0, -5.0, -4.0, -4.0))
    assert figures_of(late_below)["dither_pp_ps"] == pytest.approx(39.0)
    assert figures_of(early_at)["dither_pp_ps"] == pytest.approx(39.0)


def test_a_missing_edge_in_a_hold_fails():
    with pytest.raises(loop.LoopError, match="edge is missing"):
        figures_of(seven_holds(at=(-9, -5, -700, -4)))


def test_an_undecided_flop_fails():
    holds = seven_holds()
    cycle = holds[2][3]
    holds[2][3] = loop.Cycle(cycle.start, 8, 30, cycle.error, (0.5 * VDD,) + cycle.levels[1:], cycle.supply)
    with pytest.raises(loop.LoopError, match="between the logic levels"):
        figures_of(holds)


def test_holds_are_found_after_the_search():
    search = hold(8, 32, [0] * 3, "long") + hold(8, 28, [0] * 3, "long") + hold(8, 29, [0] * 3, "long")
    holds = seven_holds()
    cycles = search + [cycle for run in holds for cycle in run] + hold(8, 28, [0, 0], "long")
    found = loop.find_holds(cycles, 8, 30)
    assert [len(run) for run in found] == [4] * 7
    assert [run[0].fine for run in found] == [28, 29, 30, 31, 30, 29, 28]
    assert found[0][0] is holds[0][0]
    assert found[6][0] is holds[6][0]


def test_holds_at_the_wrong_code_or_length_fail():
    holds = seven_holds()
    with pytest.raises(loop.LoopError, match="hold 1 is at 8/28, not 8/29"):
        loop.find_holds([cycle for run in holds for cycle in run], 8, 31)
    holds[3] = holds[3] + hold(8, 31, [0], "short")
    with pytest.raises(loop.LoopError, match="lasts 5 cycles"):
        loop.find_holds([cycle for run in holds for cycle in run], 8, 30)
    with pytest.raises(loop.LoopError, match="fewer than"):
        loop.find_holds(hold(8, 30, [0] * 8, "short"), 8, 30)


# CYCLES FROM WAVEFORMS
def square(edges, delay, high, times, ramp=40e-12):
    """Pulses of half a period with linear ramps, so the crossings at half height fall exactly on the edges."""
    def level(time):
        for edge in edges:
            rise, fall = edge + delay, edge + delay + PERIOD / 2
            if rise - ramp / 2 <= time <= fall + ramp / 2:
                return high * max(0.0, min(1.0, (time - rise) / ramp + 0.5, (fall - time) / ramp + 0.5))
        return 0.0

    return [level(time) for time in times]


def waves(line_ps=(2510.0, 2490.0), pd_short=(False, True), units=30, step=5e-12):
    """A reference from 2 ns, P0 0.4 ns behind it, and P8 one line delay behind P0, the delay
    changing from the first to the second value at the middle edge."""
    count = 6
    reference = [2e-9 + k * PERIOD for k in range(count)]
    times = [k * step for k in range(int((reference[-1] + PERIOD) / step))]
    ref = square(reference, 0.0, VDD, times)
    p0 = square(reference, 0.4e-9, VDD, times)
    p8_edges = [edge + 0.4e-9 + (line_ps[0] if k < count // 2 else line_ps[1]) * 1e-12
                for k, edge in enumerate(reference)]
    p8 = square(p8_edges, 0.0, VDD, times)
    taps = {"time": times, "ref": ref, "p0": p0, "p8": p8, "supply": [2e-3] * len(times)}
    short = [pd_short[0] if time < reference[count // 2] + 1e-9 else pd_short[1] for time in times]
    for name, index in zip(("pd", *loop.BANK), range(9)):
        level = short if index in (0, 8) else [LOCK_BANK[index - 1]] * len(times)
        taps[name] = [0.95 * VDD if value else 0.05 * VDD for value in level]
    codes = {"time": times, "coarse3": [VDD] * len(times), "coarse2": [0.0] * len(times),
             "coarse1": [0.0] * len(times), "coarse0": [VDD] * len(times), "units": [units * VDD] * len(times)}
    return taps, codes


def test_cycles_give_p8_error_with_its_sign():
    taps, codes = waves()
    cycles, period = loop.read_cycles(taps, codes, VDD)
    assert period == pytest.approx(PERIOD)
    assert len(cycles) == 5
    # P8 at cycle n came down the line from the edge before, so the delay change shows one cycle
    # later, and the first cycle has no P8 edge of its own.
    errors = [cycle.error * 1e12 for cycle in cycles]
    assert errors[0] == pytest.approx(2510.0, abs=0.01)
    assert errors[1:4] == pytest.approx([10.0] * 3, abs=0.01)
    assert errors[4] == pytest.approx(-10.0, abs=0.01)
    assert (cycles[0].coarse, cycles[0].fine) == (9, 30)
    assert loop.cycle_decision(cycles[0], VDD)[0] == "long"
    assert loop.cycle_decision(cycles[4], VDD)[0] == "short"
    assert cycles[2].supply == pytest.approx(2e-3)


def test_cycles_without_a_p0_edge_fail():
    taps, codes = waves()
    taps["p0"] = [0.0] * len(taps["time"])
    with pytest.raises(loop.LoopError, match="no P0 edge"):
        loop.read_cycles(taps, codes, VDD)


def test_a_unit_sum_between_codes_fails():
    taps, codes = waves()
    codes["units"] = [30.5 * VDD] * len(codes["time"])
    with pytest.raises(loop.LoopError, match="add up to 30.50"):
        loop.read_cycles(taps, codes, VDD)


def test_a_run_with_too_few_reference_edges_fails():
    taps, codes = waves()
    taps["ref"] = [0.0] * len(taps["time"])
    with pytest.raises(loop.LoopError, match="0 reference edges"):
        loop.read_cycles(taps, codes, VDD)


# SETTLING RUN
def settling_text(codes, locked, preset=(7, 17)):
    lines = ["restart written"]
    lines += [f"cycle {n} error_ps 3.000 coarse 8 units 30 locked 0" for n in range(3)]
    rows = [preset] * 4 + codes
    start = len(lines) - 1
    lines += [f"cycle {start + n} error_ps -1.500 coarse {c} units {u} locked {int(lock)}"
              for n, ((c, u), lock) in enumerate(zip(rows, [False] * 4 + locked))]
    return "\n".join(lines)


def step(coarse, fine):
    return loop.fit.hop_table.step_index(loop.LAW, coarse, fine)


def test_settling_run_lock_time_and_codes():
    codes = [(7, 30)] * 10 + [(7, 30), (7, 31)] * 150
    locked = [False] * 10 + [True] * 300
    trace = loop.read_settling(settling_text(codes, locked))
    figures, visited = loop.settling_figures(trace, (7, 17), PERIOD)
    assert figures["settling_locked"] == 1
    assert figures["settling_lock_us"] == pytest.approx(14 * PERIOD * 1e6)
    assert visited == [step(7, 30), step(7, 31)]
    assert loop.code_offsets(visited) == [-1, 0]


def test_settling_run_that_drops_lock_or_ends_early():
    codes = [(7, 30), (7, 31)] * 150
    dropped = [True] * 100 + [False] + [True] * 199
    figures, _ = loop.settling_figures(loop.read_settling(settling_text(codes, dropped)), (7, 17), PERIOD)
    assert figures["settling_locked"] == 0
    never, visited = loop.settling_figures(loop.read_settling(settling_text(codes, [False] * 300)), (7, 17), PERIOD)
    assert never == {"settling_locked": 0} and visited is None
    late = [False] * 200 + [True] * 100
    with pytest.raises(loop.LoopError, match="under 200"):
        loop.settling_figures(loop.read_settling(settling_text(codes, late)), (7, 17), PERIOD)
    with pytest.raises(loop.LoopError, match="never reached"):
        loop.settling_figures(loop.read_settling(settling_text(codes, late)), (6, 17), PERIOD)


def test_settling_codes_cross_a_coarse_step_in_order():
    landing = loop.fit.hop_table.band_starts(loop.LAW)[7]
    codes = [(6, 63), (7, landing)] * 150
    figures, visited = loop.settling_figures(loop.read_settling(settling_text(codes, [True] * 300)), (7, 17), PERIOD)
    assert visited == [step(6, 63), step(6, 63) + 1]


def test_garbled_settling_lines_fail():
    with pytest.raises(loop.LoopError, match="not understood"):
        loop.read_settling("cycle 0 error_ps x coarse 8 units 30 locked 0")
    with pytest.raises(loop.LoopError, match="out of order"):
        loop.read_settling("cycle 1 error_ps 1.0 coarse 8 units 30 locked 0")
    with pytest.raises(loop.LoopError, match="no cycles"):
        loop.read_settling("model_assertions = 0")


def test_code_offsets():
    assert loop.code_offsets([100]) == [-1, 0]
    assert loop.code_offsets([100, 101]) == [-1, 0]
    assert loop.code_offsets([99, 100, 101]) == [-1, 0, 1]
    with pytest.raises(loop.LoopError, match="more than three"):
        loop.code_offsets([98, 99, 100, 101])
    with pytest.raises(loop.LoopError, match="not adjacent"):
        loop.code_offsets([99, 101])
    with pytest.raises(loop.LoopError, match="no code"):
        loop.code_offsets([])


def test_preset_below_takes_the_hop():
    assert loop.preset_below(8, 30, 12) == (8, 18)
    _, down = loop.fit.hop_table.tables(loop.LAW)
    assert loop.preset_below(10, 5, 12) == (9, down[10] // 8 - 6)
    # From coarse 8 the hop lands on fine 1 of coarse 7, so the steps run on through a second hop.
    assert down[8] // 8 == 1
    assert loop.preset_below(8, 5, 12) == (6, down[7] // 8 - 4)
    with pytest.raises(loop.LoopError, match="coarse 0"):
        loop.preset_below(0, 5, 12)


# RUN LOG AND DECK
def test_lock_code_from_the_log():
    assert loop.lock_code("trial 9 code 8/29\nlock_coarse = 8\nlock_fine = 30\n") == (8, 30)
    with pytest.raises(loop.LoopError, match="0 times"):
        loop.lock_code("lock_coarse = 8\n")
    with pytest.raises(loop.LoopError, match="2 times"):
        loop.lock_code("lock_coarse = 8\nlock_fine = 30\nlock_coarse = 8\n")
    for fine in (0, 63, 64):
        with pytest.raises(loop.LoopError, match="no room for the holds"):
            loop.lock_code(f"lock_coarse = 8\nlock_fine = {fine}\n")


def test_analysis_time_from_the_log():
    assert model.analysis_seconds("x\nTransient analysis time = 312.5\n", "cycles") == pytest.approx(312.5)
    with pytest.raises(model.BenchError, match="cycles: ngspice printed its analysis time 0 times"):
        model.analysis_seconds("Transient iterations = 5\n", "cycles")
    with pytest.raises(model.BenchError, match="2 times"):
        model.analysis_seconds("Transient analysis time = 1\nTransient analysis time = 2\n", "cycles")


def test_cycles_deck_runs_its_own_host_with_absolute_includes():
    text = loop.cycles_deck(Path("/run/header.spice"), Path("/run/cells.spice"), Path("/run/lock_cycles_host.vvp"))
    lines = text.split("\n")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert f'.include "{ROOT / "bench" / "loop_supply.spice"}"' in lines
    assert 'sim_args=["./lock_cycles_host.vvp"]' in text
    assert "$ROOT" not in text


def test_cycles_deck_needs_exactly_one_host(tmp_path, monkeypatch):
    deck = tmp_path / "cycles.sp"
    monkeypatch.setattr(loop, "CYCLES_DECK", deck)
    deck.write_text("title\n.include spice/mandl_core.spice\n.end\n")
    with pytest.raises(loop.LoopError, match="0 d_cosim models"):
        loop.cycles_deck(Path("h"), Path("n"), Path("host.vvp"))


# REFERENCE PERIOD
@pytest.mark.parametrize("text, seconds", [("5n", 5e-9), ("2.5ns", 2.5e-9), ("3.333e-9", 3.333e-9), ("4000p", 4e-9),
                                           (" 2.5N ", 2.5e-9), ("0.004u", 4e-9)])
def test_spice_seconds(text, seconds):
    assert loop.spice_seconds(text) == pytest.approx(seconds, rel=1e-12)


@pytest.mark.parametrize("text", ["", "five", "5 n", "5x", "n5", "5nn"])
def test_garbled_times_fail(text):
    with pytest.raises(loop.LoopError, match="not a time"):
        loop.spice_seconds(text)


def test_reference_period_from_the_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_PERIOD", raising=False)
    assert loop.reference_period() is None
    monkeypatch.setenv("SIGNOFF_PERIOD", "5n")
    assert loop.reference_period() == pytest.approx(5e-9)
    for outside in ("2n", "10n", "5", "-5n"):
        monkeypatch.setenv("SIGNOFF_PERIOD", outside)
        with pytest.raises(loop.LoopError, match="outside 200 to 400 MHz"):
            loop.reference_period()


def test_cycles_deck_keeps_its_period_unless_one_is_given():
    host = Path("/run/lock_cycles_host.vvp")
    unchanged = loop.cycles_deck(Path("h"), Path("n"), host)
    assert [line for line in unchanged.split("\n") if line.startswith(".param period")] == [".param period=2.5n"]
    moved = loop.cycles_deck(Path("h"), Path("n"), host, 3.33333e-9)
    assert [line for line in moved.split("\n") if line.startswith(".param period")] == [".param period=3.33333e-09"]
    assert unchanged.replace(".param period=2.5n", ".param period=3.33333e-09") == moved


def test_cycles_deck_needs_one_period_line_to_move(tmp_path, monkeypatch):
    deck = tmp_path / "cycles.sp"
    monkeypatch.setattr(loop, "CYCLES_DECK", deck)
    deck.write_text('title\n.model host d_cosim sim_args=["x.vvp"]\n.end\n')
    loop.cycles_deck(Path("h"), Path("n"), Path("host.vvp"))
    with pytest.raises(loop.LoopError, match="0 .param lines for period"):
        loop.cycles_deck(Path("h"), Path("n"), Path("host.vvp"), 5e-9)


# HOST
@pytest.fixture(scope="module")
def host_check(tmp_path_factory):
    binary = tmp_path_factory.mktemp("host") / "check.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "lock_cycles_host_check", "-o", str(binary),
                    str(ROOT / "bench" / "lock_cycles_host.sv"), str(ROOT / "tests" / "lock_cycles_host_check.sv")],
                   check=True)
    return binary


@pytest.mark.parametrize("boundary, coarse, fine", [(207, 7, 39), (100, 2, 52), (25, 0, 25)])
def test_host_finds_the_lowest_short_code_and_holds_around_it(host_check, boundary, coarse, fine):
    out = subprocess.run(["vvp", "-n", str(host_check), f"+boundary={boundary}"], capture_output=True, text=True,
                         check=True).stdout
    assert loop.lock_code(out) == (coarse, fine)
    codes = [int(value) for value in re.findall(r"^code \d+ (\d+)$", out, re.M)]
    runs = []
    for code in codes:
        if runs and runs[-1][0] == code:
            runs[-1][1] += 1
        else:
            runs.append([code, 1])
    held = [code - boundary for code, _ in runs[-7:]]
    assert held == [-2, -1, 0, 1, 0, -1, -2]
    assert [length for _, length in runs[-6:-1]] == [4] * 5


def test_host_stops_on_a_lock_code_at_the_top(host_check):
    out = subprocess.run(["vvp", "-n", str(host_check), "+boundary=999"], capture_output=True, text=True,
                         check=True).stdout
    assert "lock code out of range" in out
    with pytest.raises(loop.LoopError, match="no room for the holds"):
        loop.lock_code(out)


# DECKS
def test_the_cycles_deck_takes_the_line_from_the_netlist(tmp_path):
    host = tmp_path / "lock_cycles_host.vvp"
    deck = loop.cycles_deck(tmp_path / "header.spice", tmp_path / "netlist.spice", host)
    includes = [line for line in deck.split("\n") if line.lower().startswith(".include")]
    assert not any("mandl_line.spice" in line for line in includes)
    assert any(line.endswith('spice/mandl_core.spice"') for line in includes)
    assert includes[1] == f'.include "{tmp_path / "netlist.spice"}"'


def test_the_agree_deck_takes_the_line_from_the_netlist(tmp_path):
    deck = model.loop_deck(tmp_path / "header.spice", tmp_path / "netlist.spice", tmp_path / "logic.vvp")
    assert "mandl_line.spice" not in deck
    assert "mandl_core.spice" in deck


# SETTLING RUN ASSERTIONS
class Ran:
    def __init__(self, stdout):
        self.stdout, self.stderr, self.returncode = stdout, "", 0


def settle(tmp_path, monkeypatch, text):
    monkeypatch.setattr(model, "compile_logic", lambda *_: tmp_path / "step.vvp")
    monkeypatch.setattr(model.subprocess, "run", lambda *_, **__: Ran(text))
    return loop.run_settling(tmp_path, tmp_path / "constants.txt", 1, (7, 17), 2500.0, PERIOD)


def test_a_settling_log_holding_one_assertion_fails(tmp_path, monkeypatch):
    codes = [(7, 30)] * 10 + [(7, 30), (7, 31)] * 150
    locked = [False] * 10 + [True] * 300
    text = settling_text(codes, locked)
    figures, visited = settle(tmp_path, monkeypatch, text + "\nmodel_assertions = 0\n")
    assert figures["settling_locked"] == 1 and visited == [step(7, 30), step(7, 31)]
    asserted = text + "\nASSERTION mandl_analog at 512.500 ns: P8 error 31.0 ps while locked, fine step 8.5 ps"
    with pytest.raises(model.BenchError, match="asserted in its settling run"):
        settle(tmp_path, monkeypatch, asserted + "\nmodel_assertions = 1\n")


def bench_run(tmp_path, monkeypatch, step_text):
    """The loop bench's main on canned transistor cycles (the seven holds around 8/30) and a canned
    settling log, with no simulator."""
    class Done:
        def wait(self):
            return 0

        def poll(self):
            return 0

    constants = loop.fit.read_constants((ROOT / "tests" / "cases" / "model_constants_known.txt").read_text())
    monkeypatch.delenv("SIGNOFF_PERIOD", raising=False)
    monkeypatch.setattr(model, "conditions", lambda: (tmp_path, Path("h"), Path("n"), VDD, 1))
    monkeypatch.setattr(model, "compile_logic", lambda *_: tmp_path / "x.vvp")
    monkeypatch.setattr(model, "start_ngspice", lambda where, name, deck: (name, Done()))
    monkeypatch.setattr(model, "measure", lambda *_: (constants, {}))
    monkeypatch.setattr(model, "finish_ngspice", lambda *_: "lock_coarse = 8\nlock_fine = 30\nTransient analysis time = 60\n")
    monkeypatch.setattr(loop.fit, "read_wrdata", lambda *_: {})
    holds = seven_holds()
    monkeypatch.setattr(loop, "read_cycles", lambda *_: ([cycle for hold in holds for cycle in hold], PERIOD))
    monkeypatch.setattr(model.subprocess, "run", lambda *_, **__: Ran(step_text))
    return loop.main()


def test_the_loop_bench_fails_on_one_assertion_of_its_settling_run(tmp_path, monkeypatch, capsys):
    codes = [(8, 30)] * 10 + [(8, 30), (8, 31)] * 150
    text = settling_text(codes, [False] * 10 + [True] * 300, preset=(8, 18))
    assert bench_run(tmp_path, monkeypatch, text + "\nmodel_assertions = 0\n") == 0
    assert "settling_locked = 1" in capsys.readouterr().out
    asserted = text + "\nASSERTION mandl_analog at 512.500 ns: P8 error 31.0 ps while locked, fine step 8.5 ps"
    assert bench_run(tmp_path, monkeypatch, asserted + "\nmodel_assertions = 1\n") == 1
    printed = capsys.readouterr()
    assert "asserted in its settling run" in printed.err
    assert "locked =" not in printed.out
