#!/usr/bin/env python3
import math
import os
import sys
from dataclasses import dataclass, field

TARGET_PS = 2500.0
MARGIN_PS = 100.0  # a search step this far from the period is decided from its single edge
BAND_FINES = (0, 31, 32, 63)
DUTIES = (40, 50, 60)
TAPS = 9
WINDOW = 4  # fine codes either side of the lock code
LONG = math.inf  # a running-clock code whose edge never came


class TableError(Exception):
    pass


@dataclass
class Table:
    edge: dict = field(default_factory=dict)  # (coarse, fine) -> single-edge delay in ps
    clock: dict = field(default_factory=dict)  # (coarse, fine) -> running-clock delay in ps, or LONG
    lock: tuple = None
    duty: dict = field(default_factory=dict)  # percent -> DutyRun


@dataclass
class DutyRun:
    period: float  # pad period in ps
    high: float  # pad high time in ps
    rise: dict = field(default_factory=dict)  # tap -> delay of its rise from the pad's rise
    fall: dict = field(default_factory=dict)  # tap -> delay of its fall from the pad's fall


def number(word):
    value = float(word)
    if not math.isfinite(value):
        raise ValueError(word)
    return value


def delay_value(word, what):
    value = number(word)
    if not 0 < value < 1e6:
        raise TableError(f"delay {value} ps at {what} is not a line delay")
    return value


# TABLE
def read_table(text):
    table = Table()
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            kind = words[0]
            if kind == "lock" and len(words) == 3:
                table.lock = (int(words[1]), int(words[2]))
                continue
            if kind in ("code", "clock") and len(words) == 4:
                code = (int(words[1]), int(words[2]))
                what = f"coarse {code[0]} fine {code[1]}"
                if kind == "code":
                    if words[3] == "missing":
                        raise TableError(f"no edge at {what}")
                    table.edge[code] = delay_value(words[3], what)
                else:
                    table.clock[code] = LONG if words[3] == "missing" else delay_value(words[3], what)
                continue
            if kind == "duty" and len(words) == 3 and words[2] == "missing":
                raise TableError(f"no edge in the running clock at {words[1]}% duty")
            if kind == "duty" and len(words) == 4:
                percent = int(number(words[1]) + 0.5)
                period, high = number(words[2]), number(words[3])
                if not 0 < high < period:
                    raise TableError(f"pad high time {high} ps in a {period} ps period at {percent}% duty")
                table.duty[percent] = DutyRun(period, high)
                continue
            if kind == "tap" and len(words) == 5:
                percent, tap = int(number(words[1]) + 0.5), int(words[2])
                if percent not in table.duty or not 0 <= tap < TAPS:
                    raise TableError(f"line {count}: tap {tap} at {percent}% duty has no duty line or no such tap")
                run = table.duty[percent]
                what = f"tap {tap} at {percent}% duty"
                run.rise[tap] = delay_value(words[3], what)
                run.fall[tap] = delay_value(words[4], what)
                continue
        except ValueError:
            pass
        raise TableError(f"line {count} not understood: {line!r}")
    return table


def need(delays, coarse, fine, what="single-edge delay"):
    value = delays.get((coarse, fine))
    if value is None:
        raise TableError(f"no {what} for coarse {coarse} fine {fine}")
    if value == LONG:
        raise TableError(f"no running-clock edge at coarse {coarse} fine {fine}")
    return value


# LOCK CODE AND FINE STEP
def lock_code(clock, edge=None):
    """The loop's search on the running clock: coarse bits kept on a long line at fine 32, then the
    fine code bisected. A code whose edge never came counts as long, and a code with no running
    clock run is decided from its single edge when that is more than MARGIN_PS from the period."""
    edge = edge or {}

    def long(coarse, fine):
        if (coarse, fine) in clock:
            return clock[(coarse, fine)] >= TARGET_PS
        single = edge.get((coarse, fine))
        if single is None or abs(single - TARGET_PS) <= MARGIN_PS:
            raise TableError(f"no running-clock delay for coarse {coarse} fine {fine}")
        return single >= TARGET_PS

    coarse = 0
    for bit in (8, 4, 2, 1):
        if long(coarse + bit, 32):
            coarse += bit
    low, high = -1, 64
    while high - low > 1:
        middle = (low + high) // 2
        if long(coarse, middle):
            low = middle
        else:
            high = middle
    return coarse, max(low, 0)


def clock_shifts(table):
    """Running-clock delay less single-edge delay at every code that has both."""
    return {code: table.clock[code] - table.edge[code] for code in table.clock
            if code in table.edge and table.clock[code] != LONG}


def window(lock):
    coarse, fine = lock
    first = max(0, min(fine - WINDOW, 63 - 2 * WINDOW))
    return coarse, range(first, first + 2 * WINDOW + 1)


def fine_steps(clock, lock):
    coarse, fines = window(lock)
    delays = [need(clock, coarse, fine, "running-clock delay") for fine in fines]
    return [earlier - later for earlier, later in zip(delays, delays[1:])]


def band_reach(delays):
    reach = []
    for coarse in range(15):
        step = need(delays, coarse, 32) - need(delays, coarse + 1, 32)
        if step <= 0:
            raise TableError(f"coarse step {coarse} to {coarse + 1} does not shorten the line ({step:.1f} ps)")
        upper = need(delays, coarse, 32) - need(delays, coarse, 63)
        lower = need(delays, coarse + 1, 0) - need(delays, coarse + 1, 31)
        reach += [100 * upper / step, 100 * lower / step]
    return reach


# DUTY AND SPACING
def duty_run(table, percent):
    run = table.duty.get(percent)
    if run is None:
        raise TableError(f"no running-clock run at {percent}% duty")
    for tap in range(TAPS):
        if tap not in run.rise:
            raise TableError(f"no edges of tap {tap} at {percent}% duty")
    for tap in range(1, TAPS):
        for name, edges in (("rise", run.rise), ("fall", run.fall)):
            if edges[tap] <= edges[tap - 1]:
                raise TableError(f"tap {tap} does not {name} after tap {tap - 1} at {percent}% duty")
    return run


def tap_duties(run):
    return [100 * (run.high + run.fall[tap] - run.rise[tap]) / run.period for tap in range(TAPS)]


def spacing_errors(run, edges):
    return [edges[tap] - edges[tap - 1] - run.period / 8 for tap in range(1, TAPS)]


def worst(values):
    return max(abs(value) for value in values)


# FIGURES
def figures(text):
    table = read_table(text)
    if table.lock is None:
        raise TableError("no lock code in the table")
    for code, shift in clock_shifts(table).items():
        if abs(shift) > MARGIN_PS / 2:
            raise TableError(f"the running clock moves the delay by {shift:.1f} ps at coarse {code[0]} fine "
                             f"{code[1]}, too much for the search to trust single edges {MARGIN_PS:.0f} ps away")
    replayed = lock_code(table.clock, table.edge)
    if replayed != table.lock:
        raise TableError(f"the deck's lock code {table.lock} is not the table's {replayed}")
    coarse, fine = table.lock
    clock_at_lock = need(table.clock, coarse, fine, "running-clock delay")
    edge_at_lock = need(table.edge, coarse, fine)

    lines = [f"delay_slowest_ps = {need(table.edge, 0, 0):.2f}",
             f"delay_fastest_ps = {need(table.edge, 15, 63):.2f}"]
    lines += [f"band_reach_pct = {value:.2f}" for value in band_reach(table.edge)]
    lines += [f"fine_step_ps = {value:.3f}" for value in fine_steps(table.clock, table.lock)]
    lines += [f"lock_coarse = {coarse}", f"lock_fine = {fine}",
              f"lock_delay_clock_ps = {clock_at_lock:.2f}", f"lock_delay_edge_ps = {edge_at_lock:.2f}",
              f"clock_extra_ps = {clock_at_lock - edge_at_lock:.2f}"]
    lines += [f"delay_coarse{band}_ps = {need(table.edge, band, 32):.2f}" for band in range(16)]

    rising, falling, duty_errors = [], [], []
    for percent in DUTIES:
        run = duty_run(table, percent)
        duties = tap_duties(run)
        reference = 100 * run.high / run.period
        lines += [f"fall_delay_ref{percent}_ps = {run.fall[tap] - run.fall[0]:.2f}" for tap in range(1, TAPS)]
        lines += [f"tap_duty_ref{percent}_pct = {value:.2f}" for value in duties]
        rising += spacing_errors(run, run.rise)
        falling += spacing_errors(run, run.fall)
        duty_errors += [value - reference for value in duties]
    lines += [f"rising_spacing_ps = {worst(rising):.2f}",
              f"falling_spacing_ps = {worst(falling):.2f}",
              f"duty_error_pct = {worst(duty_errors):.2f}"]
    return lines


def report(argv, program, filename, what, make_figures):
    """Prints the figures of the table named in argv, or of filename in $SIGNOFF_DIR."""
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], filename)
    else:
        print(f"{program}: give the {what} or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        with open(path) as table:
            lines = make_figures(table.read())
    except (OSError, TableError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv):
    return report(argv, "line_figures", "line_delays.txt", "delay table", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
