#!/usr/bin/env python3
import argparse
import math
import os
import sys

import loop_figures
from loop_figures import MeasureError, PICO

SETTLE_MARGIN_PS = 5.0  # a settled P8 error stays this close to the span of the final window
NANO = 1e9


# RUN LOG
def log_values(path, names):
    """Each named figure that the deck printed once as 'name = value'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot open {path}: {error.strerror}")

    found = {name: [] for name in names}
    for line in lines:
        name, equals, value = line.partition("=")
        if equals and name.strip() in found:
            found[name.strip()].append(value.split()[0] if value.split() else "")
    values = {}
    for name, texts in found.items():
        if len(texts) != 1:
            raise MeasureError(f"{path} has {len(texts)} {name} lines, 1 needed")
        try:
            values[name] = float(texts[0])
        except ValueError:
            raise MeasureError(f"{name} in {path} is not a number: {texts[0]!r}")
        if not math.isfinite(values[name]):
            raise MeasureError(f"{name} in {path} is not finite")
    return values


# LOCK FLAG
def flag_crossings(path, vdd):
    """Times at which the locked pin crosses half the supply, each with its new state, and the first state."""
    threshold = vdd / 2
    crossings = []
    state = None
    for _, time, (value,) in loop_figures.wrdata_rows(path, ("locked",)):
        high = value > threshold
        if state is None:
            state, first = high, high
        elif high != state:
            crossings.append((time, high))
            state = high
    if state is None:
        raise MeasureError(f"{path} has no data rows")
    return first, crossings


def relock_from_flag(first, crossings, step):
    """Lock before the step, and the first rise of locked after it has fallen after the step, as the model takes it."""
    state = first
    for time, high in crossings:
        if time > step:
            break
        state = high
    if not state:
        raise MeasureError("locked is low at the reference step, so the loop had not locked before it")

    fallen = None
    for time, high in crossings:
        if time <= step:
            continue
        if fallen is None and not high:
            fallen = time
        elif fallen is not None and high:
            later = [moment for moment, rising in crossings if moment > time]
            if later:
                raise MeasureError(f"locked falls again {(later[0] - step) * NANO:.1f} ns after the step")
            return fallen, time
    if fallen is None:
        raise MeasureError("locked never falls after the reference step")
    raise MeasureError("locked does not rise again after it fell")


# P8 SETTLING
def p8_errors(edges, start):
    """Time and error of each P8 edge after start against its nearest P0 edge."""
    tap0, tap8 = edges["p0"], edges["p8"]
    return [(time, time - loop_figures.nearest(tap0, time)) for time in tap8 if time > start]


def settle_time(errors, window_start, low, high):
    """The first P8 edge from which every error stays within low to high."""
    inside = None
    for time, error in errors:
        if low <= error <= high:
            if inside is None:
                inside = time
        else:
            inside = None
    if inside is None or inside > window_start:
        raise MeasureError("the P8 error leaves the final window's span inside the window")
    return inside


# FIGURES
def relock_figures(edges, end, cycles, step, first, crossings):
    fallen, relocked = relock_from_flag(first, crossings, step)

    # The window is measured on the new frequency alone, so its period is the new one.
    after = {signal: [time for time in edges[signal] if time > step] for signal in edges}
    window = loop_figures.loop_figures(after, end, cycles)

    # The same P8 edges as the window's, the last one a quarter period clear of the end
    tap0 = after["p0"]
    period = (tap0[-1] - tap0[0]) / (len(tap0) - 1)
    errors = [(time, error) for time, error in p8_errors(after, step) if time <= end - period / 4]
    window_start = errors[-cycles][0]
    spans = [error for time, error in errors[-cycles:]]
    low, high = min(spans) - SETTLE_MARGIN_PS / PICO, max(spans) + SETTLE_MARGIN_PS / PICO
    settled = settle_time(errors, window_start, low, high)

    return {
        "relock_ns": (relocked - step) * NANO,
        "lock_drop_ns": (fallen - step) * NANO,
        "p8_settle_ns": (settled - step) * NANO,
        "relock_settled_ns": (max(relocked, settled) - step) * NANO,
        "settle_band_low_ps": low * PICO,
        "settle_band_high_ps": high * PICO,
        "phase_error_ps": window["phase_error_ps"],
        "phase_error_signed_ps": window["phase_error_signed_ps"],
        "dither_pp_ps": window["dither_pp_ps"],
        "p8_cycles": cycles,
    }


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Relock time, phase error and dither of P8 after a reference step.")
    parser.add_argument("--dir", help="run folder with loop_taps.txt, loop_codes.txt and run.log (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no --dir given and SIGNOFF_DIR is not set")
        vdd = loop_figures.supply(arguments.vdd)

        logged = log_values(os.path.join(folder, "run.log"), ("reference_step_ns", "window_cycles"))
        cycles = logged["window_cycles"]
        if not (cycles >= 1 and cycles == int(cycles)):
            raise MeasureError(f"window_cycles {cycles} is not a positive whole count")
        step = logged["reference_step_ns"] / NANO

        edges, end = loop_figures.read_edges(os.path.join(folder, "loop_taps.txt"), vdd / 2)
        if step >= end:
            raise MeasureError(f"the reference step at {step * NANO:.1f} ns lies after the run's end")
        first, crossings = flag_crossings(os.path.join(folder, "loop_codes.txt"), vdd)
        figures = relock_figures(edges, end, int(cycles), step, first, crossings)
    except MeasureError as error:
        print(f"relock_figures: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
