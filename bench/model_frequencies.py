#!/usr/bin/env python3
import os
import sys

import loop
import model
import model_fit as fit

FREQUENCIES_MHZ = (200, 250, 300, 350, 400)
PRESET_STEPS = 12  # as the loop bench's settling run
SETTLING_CYCLES = 6000  # 30 us at 200 MHz, past the 10 us lock time that the specification allows
AFTER_LOCK = 200
NEIGHBOURS = 4  # fine step over this many codes either side of the lock code, as the line bench takes it
FINE_CODES = 63


class FrequencyError(Exception):
    pass


# LOCK CODE ON THE FITTED LINE
def search_code(constants, period_ns):
    """The code that the logic's binary search takes on the fitted line: the coarse bits at fine 32,
    then the fine bits, each kept while the line is long of the period."""
    coarse = 0
    for bit in (3, 2, 1, 0):
        if fit.line_delay(constants, coarse | 1 << bit, 32) > period_ns:
            coarse |= 1 << bit
    fine = 0
    for bit in (5, 4, 3, 2, 1, 0):
        if fine | 1 << bit <= FINE_CODES and fit.line_delay(constants, coarse, fine | 1 << bit) > period_ns:
            fine |= 1 << bit
    return coarse, fine


def fine_steps(constants, coarse, fine):
    """Delay per fine code at the lock code, and the least and largest step within NEIGHBOURS codes of it, in ps."""
    def step(code):
        return (fit.line_delay(constants, coarse, code) - fit.line_delay(constants, coarse, code + 1)) * 1e3

    codes = range(max(0, fine - NEIGHBOURS), min(FINE_CODES - 1, fine + NEIGHBOURS) + 1)
    steps = [step(code) for code in codes]
    return step(min(fine, FINE_CODES - 1)), min(steps), max(steps)


def preset_code(coarse, fine):
    """PRESET_STEPS fine steps below the searched code, or above it where coarse 0 has no room below."""
    try:
        return loop.preset_below(coarse, fine, PRESET_STEPS)
    except loop.LoopError:
        return coarse, fine + PRESET_STEPS


# SETTLED LOOP
def settled_figures(trace, preset):
    """Lock time and the P8 error over the AFTER_LOCK cycles after lock, from the step model's trace.

    trace holds (error in ps, coarse, units, locked) a reference cycle.
    """
    start = next((index for index, (_, coarse, units, _) in enumerate(trace) if (coarse, units) == preset), None)
    if start is None:
        raise FrequencyError(f"the preset {preset[0]}/{preset[1]} never reached the DAC")
    trace = trace[start:]
    lock = next((index for index, cycle in enumerate(trace) if cycle[3]), None)
    if lock is None:
        raise FrequencyError(f"no lock in {len(trace)} cycles after the preset")
    window = trace[lock + 1:lock + AFTER_LOCK + 1]
    if len(window) < AFTER_LOCK:
        raise FrequencyError(f"the run ends {len(window)} cycles after lock, under {AFTER_LOCK}")
    if not all(cycle[3] for cycle in window):
        raise FrequencyError("lock drops inside the window after lock")

    errors = [cycle[0] for cycle in window]
    levels = sorted({fit.UNITS_PER_COARSE * coarse + units for _, coarse, units, _ in window})
    codes = {}
    for _, coarse, units, _ in window:
        codes[coarse, units] = codes.get((coarse, units), 0) + 1
    held = max(sorted(codes), key=lambda code: codes[code])
    return {
        "lock_cycles": lock,
        "phase_error_signed_ps": sum(errors) / len(errors),
        "dither_pp_ps": max(errors) - min(errors),
        "visited_codes": len(levels),
        "held_code": held,
    }


def frequency_figures(where, constants, constants_path, seed, mhz):
    period_ns = 1e3 / mhz
    coarse, fine = search_code(constants, period_ns)
    preset = preset_code(coarse, fine)
    name = f"step_{mhz}mhz"
    _, assertions = model.model_settling(where, constants_path, seed, *preset, SETTLING_CYCLES, name=name,
                                         period_ps=period_ns * 1e3)
    try:
        trace = loop.read_settling((where / f"{name}.log").read_text())
    except loop.LoopError as error:
        raise FrequencyError(str(error)) from None
    settled = settled_figures(trace, preset)
    held_coarse, held_fine = settled["held_code"]
    at_lock, least, largest = fine_steps(constants, held_coarse, held_fine)
    return {
        "search_coarse": coarse,
        "search_fine": fine,
        "preset_coarse": preset[0],
        "preset_fine": preset[1],
        "lock_coarse": held_coarse,
        "lock_fine": held_fine,
        "fine_step_ps": at_lock,
        "fine_step_least_ps": least,
        "fine_step_largest_ps": largest,
        "phase_error_ps": abs(settled["phase_error_signed_ps"]),
        "phase_error_signed_ps": settled["phase_error_signed_ps"],
        "dither_pp_ps": settled["dither_pp_ps"],
        "visited_codes": settled["visited_codes"],
        "lock_after_preset_us": settled["lock_cycles"] * period_ns * 1e-3,
        "assertions": assertions,
    }


# WORST ACROSS THE RANGE
def worst_over_range(results):
    """The largest dither over the frequencies of results, a dict of frequency_figures by MHz."""
    if not results:
        raise FrequencyError("no frequency was run")
    asserted = [mhz for mhz, figures in results.items() if figures["assertions"]]
    if asserted:
        raise FrequencyError(f"the model asserted at {', '.join(map(str, asserted))} MHz")
    worst = max(results, key=lambda mhz: results[mhz]["dither_pp_ps"])
    return {"dither_worst_pp_ps": results[worst]["dither_pp_ps"], "dither_worst_mhz": worst}


def across_range(where, constants, constants_path, seed):
    return worst_over_range({mhz: frequency_figures(where, constants, constants_path, seed, mhz)
                             for mhz in FREQUENCIES_MHZ})


# RUN
def main():
    try:
        where, header, netlist, vdd, seed = model.conditions()
        corner = os.environ.get("SIGNOFF_CORNER", "no corner")
        constants, _ = model.measure(where, header, netlist, vdd)
        constants_path = where / "model_constants.txt"
        fit.write_constants(constants, constants_path, [f"Fitted at {corner} by bench/model_frequencies.py"])
        results = {mhz: frequency_figures(where, constants, constants_path, seed, mhz) for mhz in FREQUENCIES_MHZ}
    except (FrequencyError, model.BenchError, fit.FitError, OSError) as error:
        print(f"model frequencies: {error}", file=sys.stderr)
        return 1

    print(f"From the model fitted at {corner}, settled from a preset {PRESET_STEPS} fine steps from the searched code:")
    for mhz, figures in results.items():
        print(f"{mhz} MHz: lock code {figures['lock_coarse']}/{figures['lock_fine']}, searched "
              f"{figures['search_coarse']}/{figures['search_fine']}, preset {figures['preset_coarse']}/"
              f"{figures['preset_fine']}, {figures['visited_codes']} codes after lock")
        for name, value in figures.items():
            if name not in ("search_coarse", "search_fine", "preset_coarse", "preset_fine"):
                print(f"{name}_{mhz}mhz = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
