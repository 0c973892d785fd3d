#!/usr/bin/env python3
import bisect
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import model
import model_fit as fit

ROOT = model.ROOT
CYCLES_DECK = ROOT / "bench" / "lock_cycles.sp"
HOST_SOURCES = ("bench/lock_cycles_host.sv",)

HOLD_CYCLES = 4
HOLD_OFFSETS = (-2, -1, 0, 1, 0, -1, -2)  # fine codes held after the search, against the lock code L
OUTWARD = 4  # the first holds, L-2 to L+1, each at its own code
SETTLED_CYCLES = 2  # the last cycles of each hold, after the bias has followed the code
PRESET_STEPS = 12
LAW = fit.hop_table.load_law()
SETTLING_CYCLES = 6000  # 15 us at 400 MHz, well past the lock time that the specification allows
AFTER_LOCK = 200
LOW, HIGH = 0.3, 0.7  # flop levels, as fractions of vdd
BANK = tuple(f"bank{k}" for k in range(1, 9))
TAPS = ("ref", "p0", "p8", "pd", *BANK, "supply")
CODES = ("coarse3", "coarse2", "coarse1", "coarse0", "units")
SETTLING_LINE = re.compile(r"cycle (\d+) error_ps (-?\d+(?:\.\d*)?(?:e[-+]?\d+)?) coarse (\d+) units (\d+) locked ([01])$")


class LoopError(Exception):
    pass


@dataclass
class Cycle:
    start: float      # reference edge that opens the cycle
    coarse: int
    fine: int
    error: float      # P8 against its nearest P0 edge, so positive when the line is long
    levels: tuple     # pd and bank1 to bank8 at the next reference edge, in volts
    supply: float     # mean supply current over the cycle


# DECISION AFTER THE OVERRIDE
def decide(pd, bank):
    """('long' or 'short', under, over) from the detector and bank1 to bank8 as booleans."""
    if len(bank) != 8:
        raise LoopError(f"{len(bank)} bank flops given, not 8")
    under = not any(bank)
    over = bank[0] or any(bank[k] and not bank[k + 1] for k in range(6))
    if under:
        return "short", under, over
    if over:
        return "long", under, over
    return ("short" if pd else "long"), under, over


def logic_level(volts, vdd, what):
    if volts <= LOW * vdd:
        return False
    if volts >= HIGH * vdd:
        return True
    raise LoopError(f"{what} sits at {volts:.3f} V, between the logic levels")


def cycle_decision(cycle, vdd):
    levels = [logic_level(volts, vdd, f"{name} after the cycle at {cycle.start * 1e9:.3f} ns")
              for name, volts in zip(("pd", *BANK), cycle.levels)]
    return decide(levels[0], levels[1:])


# CYCLES FROM THE WAVEFORMS
def value_at(times, values, moment):
    index = bisect.bisect_left(times, moment)
    if index == 0 or index == len(times):
        raise LoopError(f"no sample around {moment * 1e9:.3f} ns")
    t0, t1 = times[index - 1], times[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (moment - t0) / (t1 - t0)


def mean_over(times, values, start, end):
    """Trapezoidal mean of a waveform between two moments."""
    inside = [index for index in range(len(times)) if start < times[index] < end]
    points = [(start, value_at(times, values, start))]
    points += [(times[index], values[index]) for index in inside]
    points += [(end, value_at(times, values, end))]
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (end - start)


def code_at(codes, moment, vdd):
    coarse = sum(8 >> bit for bit in range(4)
                 if logic_level(value_at(codes["time"], codes[f"coarse{3 - bit}"], moment), vdd, f"coarse{3 - bit}"))
    units = value_at(codes["time"], codes["units"], moment) / vdd
    if abs(units - round(units)) > 0.25:
        raise LoopError(f"the unit lines add up to {units:.2f} at {moment * 1e9:.3f} ns")
    return coarse, round(units)


def read_cycles(taps, codes, vdd):
    """One Cycle for each reference period, with the code read half a period after its edge."""
    half = vdd / 2
    times = taps["time"]
    reference = fit.crossings(times, taps["ref"], half)
    p0 = fit.crossings(times, taps["p0"], half)
    p8 = fit.crossings(times, taps["p8"], half)
    if len(reference) < 3:
        raise LoopError(f"{len(reference)} reference edges in the run")
    period = (reference[-1] - reference[0]) / (len(reference) - 1)

    cycles = []
    for start, end in zip(reference, reference[1:]):
        index = bisect.bisect_right(p0, start)
        if index == len(p0) or p0[index] > end:
            raise LoopError(f"no P0 edge in the cycle at {start * 1e9:.3f} ns")
        edge = p0[index]
        nearest = min(p8, key=lambda time: abs(time - edge), default=None)
        if nearest is None:
            raise LoopError("no P8 edge in the run")
        levels = tuple(value_at(times, taps[name], end) for name in ("pd", *BANK))
        cycles.append(Cycle(start, *code_at(codes, start + period / 2, vdd), nearest - edge, levels,
                            mean_over(times, taps["supply"], start, end)))
    return cycles, period


# HOLDS AROUND THE LOCK CODE
def find_holds(cycles, coarse, lock):
    """The cycles of the holds, HOLD_CYCLES each, from the last runs of equal code.

    The first hold can run on from the last search trial and the last one on to the end of the run,
    so only the ones in the middle must be exactly HOLD_CYCLES long.
    """
    runs = []
    for cycle in cycles:
        if runs and (runs[-1][0].coarse, runs[-1][0].fine) == (cycle.coarse, cycle.fine):
            runs[-1].append(cycle)
        else:
            runs.append([cycle])
    if len(runs) < len(HOLD_OFFSETS):
        raise LoopError(f"the run holds {len(runs)} codes, fewer than the {len(HOLD_OFFSETS)} holds")

    holds = []
    for position, (run, offset) in enumerate(zip(runs[-len(HOLD_OFFSETS):], HOLD_OFFSETS)):
        code = (run[0].coarse, run[0].fine)
        if code != (coarse, lock + offset):
            raise LoopError(f"hold {position + 1} is at {code[0]}/{code[1]}, not {coarse}/{lock + offset}")
        if len(run) < HOLD_CYCLES or (0 < position < len(HOLD_OFFSETS) - 1 and len(run) != HOLD_CYCLES):
            raise LoopError(f"hold {position + 1} lasts {len(run)} cycles, not {HOLD_CYCLES}")
        holds.append(run[-HOLD_CYCLES:] if position == 0 else run[:HOLD_CYCLES])
    return holds


def hold_figures(holds, offsets, period, vdd, threshold):
    """Figures of the transistor cycles.

    offsets are the codes, against L, whose edges the dither spans, and threshold is the P8 error at
    which the detector flips, from its own rig. The two settled cycles of a hold fall on the two
    parities of the reference cycle, which the divider's supply current moves apart, and the logic
    reads one of them, so each parity must turn from long to short exactly once on the way out.
    """
    for hold in holds:
        for cycle in hold:
            if abs(cycle.error) > period / 4:
                raise LoopError(f"the P8 edge nearest P0 in the cycle at {cycle.start * 1e9:.3f} ns is "
                                f"{cycle.error * 1e12:.0f} ps away, so an edge is missing")

    flags = 0
    for hold in holds:
        for cycle in hold:
            _, under, over = cycle_decision(cycle, vdd)
            flags += under or over

    # DECISIONS BY PARITY
    reads = [[cycle_decision(cycle, vdd)[0] for cycle in hold[-SETTLED_CYCLES:]] for hold in holds]
    wrong = 0
    pair_codes = set()
    for slot in range(SETTLED_CYCLES):
        outward = [reads[position][slot] for position in range(OUTWARD)]
        turns = outward.count("long")
        if outward != ["long"] * turns + ["short"] * (OUTWARD - turns) or not 0 < turns < OUTWARD:
            wrong += 1
        else:
            pair_codes |= {HOLD_OFFSETS[turns - 1], HOLD_OFFSETS[turns]}
        for position in range(OUTWARD, len(holds)):
            first = HOLD_OFFSETS.index(HOLD_OFFSETS[position])
            wrong += reads[position][slot] != reads[first][slot]

    settled = {offset: [] for offset in HOLD_OFFSETS}
    for hold, offset in zip(holds, HOLD_OFFSETS):
        settled[offset] += [cycle.error for cycle in hold[-SETTLED_CYCLES:]]
    mean = {offset: sum(errors) / len(errors) for offset, errors in settled.items()}
    falling = all(mean[low] > mean[high] for low, high in zip(HOLD_OFFSETS[:OUTWARD], HOLD_OFFSETS[1:OUTWARD]))
    outer = HOLD_OFFSETS[0], HOLD_OFFSETS[OUTWARD - 1]

    # The pair of each parity's turn bounds the mean error of a loop that dithers there.
    pair_codes |= {-1, 0}
    phase_error = max(abs(mean[offset]) for offset in pair_codes)

    # A hold's disturbed cycles count only after a step that the dithering loop takes itself, from
    # another code of the span. After the search or a code outside the span only its settled ones do.
    spanned_codes = set(offsets) | pair_codes if offsets else set()
    spanned = []
    for position, (hold, offset) in enumerate(zip(holds, HOLD_OFFSETS)):
        if offset not in spanned_codes:
            continue
        stepped = position > 0 and HOLD_OFFSETS[position - 1] in spanned_codes
        spanned += [cycle.error for cycle in (hold if stepped else hold[-SETTLED_CYCLES:])]
    quiet = [cycle.supply for hold in holds for cycle in hold[-SETTLED_CYCLES:]]
    return {
        "error_outer_low_ps": mean[outer[0]] * 1e12,
        "error_below_ps": mean[-1] * 1e12,
        "error_at_ps": mean[0] * 1e12,
        "error_outer_high_ps": mean[outer[1]] * 1e12,
        "phase_error_ps": phase_error * 1e12,
        "phase_error_low_offset": min(pair_codes),
        "phase_error_high_offset": max(pair_codes),
        "dither_pp_ps": (max(spanned) - min(spanned)) * 1e12 if spanned else None,
        "power_mw": vdd * sum(quiet) / len(quiet) * 1e3,
        "bank_flag_cycles": flags,
        "wrong_decisions": wrong,
        "brackets": int(falling and mean[outer[0]] > threshold > mean[outer[1]]),
    }


def loop_locked(settling, figures):
    """1 when the settling run holds lock and the transistor cycles count and correct the right way."""
    return int(bool(settling.get("settling_locked")) and figures["bank_flag_cycles"] == 0
               and figures["brackets"] == 1 and figures["wrong_decisions"] == 0)


# SETTLING RUN
def preset_below(coarse, fine, steps):
    """The code steps below coarse/fine, taking a coarse step down where the counter's hop would."""
    _, down = fit.hop_table.tables(LAW)
    for _ in range(steps):
        if fine > 0:
            fine -= 1
        elif coarse > 0:
            coarse, fine = coarse - 1, down[coarse] // fit.hop_table.COUNTS_PER_CODE
        else:
            raise LoopError(f"no preset {steps} steps below a lock code at coarse 0")
    return coarse, fine


def read_settling(text):
    """(error in ps, coarse, units, locked) for each cycle line of the step model."""
    trace = []
    for line in text.split("\n"):
        if not line.startswith("cycle "):
            continue
        match = SETTLING_LINE.match(line.strip())
        if not match:
            raise LoopError(f"settling line not understood: {line!r}")
        if int(match[1]) != len(trace):
            raise LoopError(f"settling line {match[1]} out of order")
        trace.append((float(match[2]), int(match[3]), int(match[4]), match[5] == "1"))
    if not trace:
        raise LoopError("the settling run printed no cycles")
    return trace


def run_settling(where, constants_path, seed, preset, period_ps, period):
    """The settling run's figures and the codes it visits after lock. Any model assertion fails it."""
    model.model_settling(where, constants_path, seed, *preset, SETTLING_CYCLES, period_ps=period_ps)
    return settling_figures(read_settling((where / "step.log").read_text()), preset, period)


def settling_figures(trace, preset, period):
    """Lock time from the first cycle with the preset on the DAC, and the codes of the 200 cycles after lock."""
    start = next((index for index, (_, coarse, units, _) in enumerate(trace) if (coarse, units) == preset), None)
    if start is None:
        raise LoopError(f"the preset {preset[0]}/{preset[1]} never reached the DAC")
    trace = trace[start:]
    lock = next((index for index, cycle in enumerate(trace) if cycle[3]), None)
    if lock is None:
        return {"settling_locked": 0}, None
    if len(trace) <= lock + AFTER_LOCK:
        raise LoopError(f"the settling run ends {len(trace) - lock - 1} cycles after lock, under {AFTER_LOCK}")
    window = trace[lock + 1:lock + AFTER_LOCK + 1]
    codes = sorted({fit.hop_table.step_index(LAW, coarse, units) for _, coarse, units, _ in window})
    figures = {"settling_locked": int(all(cycle[3] for cycle in trace[lock:lock + AFTER_LOCK + 1])),
               "settling_lock_us": lock * period * 1e6, "settling_codes": len(codes)}
    return figures, codes


def code_offsets(codes):
    """The visited codes as offsets from the lock code, the lowest taken as L-1.

    A loop that dithers steps up from its lowest code and down from its highest, so those read long
    and short. One code alone is taken as both sides of the lock code.
    """
    if not codes:
        raise LoopError("the settling run visited no code")
    if len(codes) > 3:
        raise LoopError(f"the settling run visits {len(codes)} codes after lock, more than three")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise LoopError(f"the settling run visits codes {codes}, which are not adjacent")
    return [-1, 0] if len(codes) == 1 else list(range(-1, len(codes) - 1))


# REFERENCE PERIOD
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
PERIOD_RANGE = (2.4e-9, 5.2e-9)  # 200 to 400 MHz with a little to spare


def spice_seconds(text):
    """A time as a SPICE number (2.5n, 2.5ns, 2.5e-9), in seconds."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?\s*", text, re.IGNORECASE)
    if not match:
        raise LoopError(f"{text!r} is not a time")
    return float(match[1]) * SCALES[match[2].lower()]


def reference_period():
    """The reference period in seconds that --at period=... sets through SIGNOFF_PERIOD, or None for the deck's 400 MHz."""
    text = os.environ.get("SIGNOFF_PERIOD")
    if text is None:
        return None
    period = spice_seconds(text)
    if not PERIOD_RANGE[0] <= period <= PERIOD_RANGE[1]:
        raise LoopError(f"a reference period of {period * 1e9:.3f} ns lies outside 200 to 400 MHz")
    return period


# TRANSISTOR CYCLES DECK
def cycles_deck(header, netlist, host, period=None):
    lines = ["mandl loop bench: transistor cycles around the lock code", f'.include "{header}"', f'.include "{netlist}"']
    models = 0
    periods = 0
    for line in CYCLES_DECK.read_text().split("\n")[1:]:
        if model.drawn_line_include(line):
            continue
        if period is not None and re.match(r"(?i)^\.param\s+period\s*=", line.strip()):
            line = f".param period={period:.6g}"
            periods += 1
        included = re.match(r"(?i)^\.include\s+['\"]?([^'\"\s]+)", line.strip())
        if included and not Path(included[1]).is_absolute():
            line = f'.include "{ROOT / included[1]}"'
        if re.search(r"sim_args\s*=", line):
            line = re.sub(r'sim_args\s*=\s*\["[^"]*"\]', f'sim_args=["./{host.name}"]', line)
            models += 1
        lines.append(line)
    if models != 1:
        raise LoopError(f"{CYCLES_DECK} has {models} d_cosim models, not one")
    if period is not None and periods != 1:
        raise LoopError(f"{CYCLES_DECK} has {periods} .param lines for period, not one")
    return "\n".join(lines)


def lock_code(log):
    found = {}
    for name in ("lock_coarse", "lock_fine"):
        values = re.findall(rf"(?m)^{name}\s*=\s*(-?\d+)\s*$", log)
        if len(values) != 1:
            raise LoopError(f"the transistor cycles printed {name} {len(values)} times, not once")
        found[name] = int(values[0])
    if not 2 <= found["lock_fine"] <= 62:
        raise LoopError(f"the lock code {found['lock_coarse']}/{found['lock_fine']} leaves no room for the holds")
    return found["lock_coarse"], found["lock_fine"]


# RUN
def main():
    cycles_run = None
    try:
        where, header, netlist, vdd, seed = model.conditions()
        corner = os.environ.get("SIGNOFF_CORNER", "no corner")

        # The transistor cycles need nothing from the fit, so they run beside the block measurements.
        period = reference_period()
        host = model.compile_logic(where, "lock_cycles_host", HOST_SOURCES, "lock_cycles_host.vvp")
        cycles_run = model.start_ngspice(where, "cycles", cycles_deck(header, netlist, host, period))
        constants, fit_figures = model.measure(where, header, netlist, vdd)
        constants_path = where / "model_constants.txt"
        fit.write_constants(constants, constants_path, [f"Fitted at {corner} by bench/loop.py"])

        log = model.finish_ngspice(where, cycles_run)
        cycles_run = None
        coarse, lock = lock_code(log)
        seconds = model.analysis_seconds(log, "transistor cycles")
        taps = fit.read_wrdata(where / "lock_taps.txt", TAPS)
        codes = fit.read_wrdata(where / "lock_codes.txt", CODES)
        cycles, period = read_cycles(taps, codes, vdd)
        holds = find_holds(cycles, coarse, lock)

        preset = preset_below(coarse, lock, PRESET_STEPS)
        settling_period_ps = model.AGREE_PERIOD_PS if period is None else period * 1e12
        settling, visited = run_settling(where, constants_path, seed, preset, settling_period_ps, period)
        offsets = code_offsets(visited) if visited is not None else None
        figures = hold_figures(holds, offsets or (), period, vdd, constants["pd_offset_ps"] * 1e-12)
    except (LoopError, model.BenchError, fit.FitError, OSError) as error:
        model.stop_ngspice(cycles_run)
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    locked = loop_locked(settling, figures)

    # CYCLE TABLE
    for number, cycle in enumerate(cycles):
        hold = next((index + 1 for index, run in enumerate(holds) if cycle in run), None)
        try:
            decision, under, over = cycle_decision(cycle, vdd)
            read = f"{decision}{' under' if under else ''}{' over' if over else ''}"
        except LoopError:
            read = "undecided"
        print(f"cycle {number} at {cycle.start * 1e9:.3f} ns: code {cycle.coarse}/{cycle.fine}, P8 error "
              f"{cycle.error * 1e12:.2f} ps, {read}{f', hold {hold}' if hold else ''}")

    transistors = f"transistor cycles at {corner}"
    settling_run = f"settling run of the model fitted at {corner}"
    print(f"reference_period_ps = {settling_period_ps:.6g}")
    print(f"Lock code L {coarse}/{lock} from the {transistors}, preset {preset[0]}/{preset[1]} for the {settling_run}")
    if offsets is None:
        print("The settling run never locked, so it visits no codes after lock and the dither is not given")
    else:
        print(f"Settling run visits {len(visited)} codes after lock, taken as offsets {offsets} from L, "
              f"with the turn of each parity's decisions")
    print(f"From the {settling_run} and the {transistors}:")
    print(f"locked = {locked}")
    print(f"From the {transistors}:")
    for name in ("phase_error_ps", "phase_error_low_offset", "phase_error_high_offset", "error_outer_low_ps",
                 "error_below_ps", "error_at_ps", "error_outer_high_ps", "power_mw", "bank_flag_cycles",
                 "wrong_decisions", "brackets"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"lock_coarse = {coarse}")
    print(f"lock_fine = {lock}")
    print(f"cycles_analysis_s = {seconds:.4g}")
    if offsets is not None:
        print(f"From the {transistors} over the codes of the {settling_run}:")
        print(f"dither_pp_ps = {figures['dither_pp_ps']:.6g}")
    print(f"From the {settling_run}:")
    for name, value in settling.items():
        print(f"{name} = {value:.6g}")
    if offsets is not None:
        print(f"settling_span_low = {min(offsets)}")
        print(f"settling_span_high = {max(offsets)}")
    print(f"From the block measurements of the fit at {corner}:")
    for name, value in fit_figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
