#!/usr/bin/env python3
import argparse
import bisect
import math
import os
import sys

SIGNALS = ("ref", "p0", "p8")
PICO = 1e12


class MeasureError(Exception):
    pass


# EDGE FINDING
class RisingEdges:
    """Rising crossings of a threshold, interpolated between samples."""

    __slots__ = ("threshold", "edges", "low", "touch")

    def __init__(self, threshold):
        self.threshold = threshold
        self.edges = []
        self.low = None  # last sample below threshold while low
        self.touch = None  # first sample exactly at threshold after it

    def add(self, time, value):
        if value < self.threshold:
            self.low = (time, value)
            self.touch = None
        elif value > self.threshold:
            if self.low is not None:
                if self.touch is not None:
                    self.edges.append(self.touch)
                else:
                    low_time, low_value = self.low
                    fraction = (self.threshold - low_value) / (value - low_value)
                    self.edges.append(low_time + fraction * (time - low_time))
            self.low = None
            self.touch = None
        elif self.low is not None and self.touch is None:
            self.touch = time


# WRDATA FILE
def column_of(names, signal):
    wanted = (signal, f"v({signal})")
    hits = [i for i, name in enumerate(names) if name.lower() in wanted]
    if not hits:
        raise MeasureError(f"header has no column for {signal}")
    if len(hits) > 1:
        raise MeasureError(f"header has {len(hits)} columns for {signal}")
    return hits[0]


def wrdata_rows(path, signals):
    """Line number, time and the named signals of each row of a wrdata file, checked as read."""
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"cannot open {path}: {error.strerror}")

    with handle:
        names = handle.readline().split()
        if not names:
            raise MeasureError(f"{path} is empty, with no header naming time first")
        if names[0].lower() != "time":
            raise MeasureError(f"{path} has no header naming time first (wr_vecnames, wr_singlescale)")
        columns = [column_of(names, signal) for signal in signals]
        width = len(names)

        previous = None
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != width:
                raise MeasureError(f"line {number} has {len(fields)} fields, the header has {width}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"line {number} holds a field that is not a number")
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"line {number} holds a value that is not finite")

            # Equal times can come from too few printed digits, so they fail like a step back.
            time = values[0]
            if previous is not None and time <= previous:
                raise MeasureError(f"time does not increase at line {number} (raise numdgt if the steps are fine)")
            previous = time
            yield number, time, [values[column] for column in columns]


def read_edges(path, threshold):
    finders = [RisingEdges(threshold) for _ in SIGNALS]
    rows = 0
    end = None
    for _, end, levels in wrdata_rows(path, SIGNALS):
        for finder, level in zip(finders, levels):
            finder.add(end, level)
        rows += 1

    if rows < 2:
        raise MeasureError(f"{path} has {rows} data rows")
    edges = {signal: finder.edges for signal, finder in zip(SIGNALS, finders)}
    return edges, end


# FIGURES
def nearest(edges, time):
    index = bisect.bisect_left(edges, time)
    candidates = edges[max(index - 1, 0):index + 1]
    return min(candidates, key=lambda edge: abs(edge - time))


def loop_figures(edges, end, cycles):
    reference, tap0, tap8 = (edges[signal] for signal in SIGNALS)
    if len(tap0) < 2:
        raise MeasureError(f"{len(tap0)} P0 rising edges, at least 2 needed")
    period = (tap0[-1] - tap0[0]) / (len(tap0) - 1)

    # A P8 edge within a quarter period of the end is dropped, because its P0 partner
    # may lie after the last sample.
    tap8 = tap8[:bisect.bisect_right(tap8, end - period / 4)]
    if len(tap8) < cycles:
        raise MeasureError(f"{len(tap8)} P8 rising edges, {cycles} needed")
    window = tap8[-cycles:]

    # Phase error against the nearest P0 edge
    errors = []
    for time in window:
        error = time - nearest(tap0, time)
        if abs(error) > period / 4:
            raise MeasureError(f"P8 edge at {time * 1e9:.4f} ns has no P0 edge within a quarter period")
        errors.append(error)
    signed = sum(errors) / len(errors)

    # Dither against the reference pin
    # The pairing lag is fixed at the first edge, so a slipped cycle shows as a full period.
    first = bisect.bisect_left(reference, window[0]) - 1
    if first < 0:
        raise MeasureError("no reference edge before the first P8 edge of the window")
    if first + cycles > len(reference):
        raise MeasureError("reference edges run out before the last P8 edge of the window")
    lags = [time - reference[first + k] for k, time in enumerate(window)]

    return {
        "phase_error_ps": abs(signed) * PICO,
        "phase_error_signed_ps": signed * PICO,
        "dither_pp_ps": (max(lags) - min(lags)) * PICO,
        "p8_cycles": cycles,
    }


# WINDOW
def window_from_log(path):
    """The window's length in reference cycles, as the deck's window_cycles measure printed it."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot open {path}: {error.strerror}")

    values = []
    for line in lines:
        name, equals, value = line.partition("=")
        if equals and name.strip() == "window_cycles":
            values.append(value.strip())
    if len(values) != 1:
        raise MeasureError(f"{path} has {len(values)} window_cycles lines, 1 needed")
    try:
        cycles = float(values[0])
    except ValueError:
        raise MeasureError(f"window_cycles in {path} is not a number: {values[0]!r}")
    if not (math.isfinite(cycles) and cycles >= 1 and cycles == int(cycles)):
        raise MeasureError(f"window_cycles in {path} is not a positive whole count: {values[0]}")
    return int(cycles)


# COMMAND LINE
def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def supply(given):
    """The supply in volts: --vdd when given, else $SIGNOFF_VDD."""
    vdd = given
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if not text:
            raise MeasureError("no --vdd given and SIGNOFF_VDD is not set")
        try:
            vdd = float(text)
        except ValueError:
            raise MeasureError(f"SIGNOFF_VDD is not a number: {text!r}")
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasureError(f"supply {vdd} V is not a positive voltage")
    return vdd


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase error and dither of P8 from the loop bench's taps.")
    parser.add_argument("--file", help="wrdata file (default $SIGNOFF_DIR/loop_taps.txt)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default $SIGNOFF_VDD)")
    parser.add_argument("--cycles", type=positive, help="P8 edges measured, counted from the end")
    parser.add_argument("--log", help="run log with the deck's window_cycles, read when --cycles is not "
                        "given (default $SIGNOFF_DIR/run.log)")
    arguments = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        path = arguments.file
        if path is None:
            if not folder:
                raise MeasureError("no --file given and SIGNOFF_DIR is not set")
            path = os.path.join(folder, "loop_taps.txt")

        vdd = supply(arguments.vdd)

        cycles = arguments.cycles
        if cycles is None:
            log = arguments.log
            if log is None:
                if not folder:
                    raise MeasureError("no --cycles or --log given and SIGNOFF_DIR is not set")
                log = os.path.join(folder, "run.log")
            cycles = window_from_log(log)

        edges, end = read_edges(path, vdd / 2)
        figures = loop_figures(edges, end, cycles)
    except MeasureError as error:
        print(f"loop_figures: {error}", file=sys.stderr)
        return 1

    print(f"phase_error_ps = {figures['phase_error_ps']:.3f}")
    print(f"phase_error_signed_ps = {figures['phase_error_signed_ps']:.3f}")
    print(f"dither_pp_ps = {figures['dither_pp_ps']:.3f}")
    print(f"p8_cycles = {figures['p8_cycles']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
