#!/usr/bin/env python3
import math
import sys
from dataclasses import dataclass, field

from line_figures import TableError, number, report, worst

TARGET_PS = 2500.0
TAPS = 9
CYCLES = 3  # edges three to five of the long run
LONG = math.inf  # a search code whose third edge never came
PERIOD_TOLERANCE = 0.01
AGREEMENT_PS = 10.0  # long-run P8-P0 against the search delay at the same code


@dataclass
class Table:
    lock: tuple = None
    clock: dict = field(default_factory=dict)  # (coarse, fine) -> running-clock delay in ps, or LONG
    period: float = None  # pad period in ps over the long run
    rise: dict = field(default_factory=dict)  # tap -> its rises, each from the pad's rise of the same count
    fall: dict = field(default_factory=dict)  # tap -> its falls, each from the pad's fall of the same count


# SEARCH LINES
def read_search_line(words, count, found):
    """Takes a lock or clock line of the lock-code search into found.lock or found.clock, and tells
    whether the line was one."""
    kind = words[0]
    if kind == "lock" and len(words) == 3:
        found.lock = (int(words[1]), int(words[2]))
        return True
    if kind == "clock" and len(words) in (4, 5):
        code = (int(words[1]), int(words[2]))
        if code in found.clock:
            raise TableError(f"line {count}: coarse {code[0]} fine {code[1]} was run twice")
        if words[3] == "missing" and len(words) == 4:
            found.clock[code] = LONG
        elif len(words) == 5:
            # The delay is kept as the period plus the printed offset, which holds the digits near
            # the period that the rounded delay loses.
            shown, offset = number(words[3]), number(words[4])
            delay = TARGET_PS + offset
            if not 0 < shown < 1e6:
                raise TableError(f"line {count}: {shown} ps is not a line delay")
            if abs(delay - shown) > max(0.01, 1e-5 * shown):
                raise TableError(f"line {count}: offset {offset} ps from the period does not give {shown} ps")
            found.clock[code] = delay
        else:
            raise TableError(f"line {count}: a clock delay needs its offset from the period")
        return True
    return False


# TABLE
def read_table(text):
    table = Table()
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            kind = words[0]
            if read_search_line(words, count, table):
                continue
            if kind == "period" and len(words) == 2:
                table.period = number(words[1])
                continue
            if kind in ("rise", "fall") and len(words) == 2 + CYCLES:
                tap = int(words[1])
                edges = table.rise if kind == "rise" else table.fall
                if not 0 <= tap < TAPS or tap in edges:
                    raise TableError(f"line {count}: tap {tap} is no tap or comes twice")
                edges[tap] = [number(word) for word in words[2:]]
                continue
        except ValueError:
            pass
        raise TableError(f"line {count} not understood: {line!r}")
    return table


# LOCK CODE
def long_at(clock, coarse, fine):
    if (coarse, fine) not in clock:
        raise TableError(f"no running-clock delay for coarse {coarse} fine {fine}")
    return clock[(coarse, fine)] >= TARGET_PS


def check_lock(clock, lock):
    """The loop's lock code: fine 32 of its band and the code itself long, fine+1 and fine 32 of the
    next band short. Fine 32 of the band is only run when the lock fine code is below it."""
    coarse, fine = lock
    if not (0 <= coarse <= 15 and 0 <= fine <= 63):
        raise TableError(f"lock code {coarse}/{fine} is out of range")
    if clock.get(lock) == LONG:
        raise TableError(f"no running-clock edge at the lock code {coarse}/{fine}")
    if not long_at(clock, coarse, fine):
        raise TableError(f"the lock code {coarse}/{fine} is short of the period")
    if fine < 63 and long_at(clock, coarse, fine + 1):
        raise TableError(f"coarse {coarse} fine {fine + 1} is long, so {coarse}/{fine} is not the last long code")
    if coarse < 15 and long_at(clock, coarse + 1, 32):
        raise TableError(f"coarse {coarse + 1} fine 32 is long, so the lock band is not coarse {coarse}")
    if coarse == 15 and fine == 63:
        raise TableError("the line is long of the period at the top code")
    if coarse > 0 and fine < 32 and not long_at(clock, coarse, 32):
        raise TableError(f"coarse {coarse} fine 32 is short, so the lock band is not coarse {coarse}")


# SPACING
def edge_rows(edges, name):
    for tap in range(TAPS):
        if tap not in edges:
            raise TableError(f"no {name} edges of tap {tap}")
    return [edges[tap] for tap in range(TAPS)]


def spacings(edges, period, name):
    """Mean spacing of each adjacent tap pair over the cycles, in ps."""
    rows = edge_rows(edges, name)
    result = []
    for tap in range(1, TAPS):
        gaps = [later - earlier for earlier, later in zip(rows[tap - 1], rows[tap])]
        for cycle, gap in enumerate(gaps):
            if not 0 < gap < period / 4:
                raise TableError(f"P{tap} {name} {gap:.1f} ps after P{tap - 1} in cycle {cycle + 1}, "
                                 f"an edge lost or taken from another cycle")
        result.append(sum(gaps) / len(gaps))
    return result


def errors(values, period):
    return [value - period / 8 for value in values]


# HALF PERIOD
# The row bounds the size of the error, so the figure is printed as a magnitude, and its sign
# (P4 late when positive) beside it.
def half_period_error(edges, period):
    """P4 rise less P0 rise less T/2 in each cycle, in ps, and the one of largest size with its sign.
    The rising edges are the long run's edges three to five."""
    first, middle = edges.get(0), edges.get(4)
    if first is None or middle is None:
        raise TableError(f"no rise edges of tap {0 if first is None else 4}")
    values = [late - early - period / 2 for early, late in zip(first, middle)]
    return max(values, key=abs)


# FIGURES
def figures(text):
    table = read_table(text)
    if table.lock is None:
        raise TableError("no lock code in the table")
    if table.period is None:
        raise TableError("no pad period in the table")
    if abs(table.period / TARGET_PS - 1) > PERIOD_TOLERANCE:
        raise TableError(f"pad period {table.period:.2f} ps is not the 400 MHz reference")
    check_lock(table.clock, table.lock)

    rising = errors(spacings(table.rise, table.period, "rise"), table.period)
    falling = errors(spacings(table.fall, table.period, "fall"), table.period)
    half = half_period_error(table.rise, table.period)
    span = sum(table.rise[8][cycle] - table.rise[0][cycle] for cycle in range(CYCLES)) / CYCLES
    searched = table.clock[table.lock]
    if abs(span - searched) > AGREEMENT_PS:
        raise TableError(f"P8-P0 of {span:.1f} ps in the long run against {searched:.1f} ps in the search "
                         f"at the same code")

    coarse, fine = table.lock
    lines = [f"adjacent_error_ps = {max(worst(rising), worst(falling)):.2f}",
             f"rising_error_ps = {worst(rising):.2f}",
             f"falling_error_ps = {worst(falling):.2f}",
             f"half_period_error_ps = {abs(half):.2f}",
             f"half_period_signed_ps = {half:.2f}",
             f"lock_code = {64 * coarse + fine}",
             f"lock_coarse = {coarse}",
             f"lock_fine = {fine}",
             f"p8_p0_ps = {span:.2f}",
             f"search_runs = {len(table.clock)}"]
    lines += [f"rising_spacing_error_ps = {value:.2f}" for value in rising]
    lines += [f"falling_spacing_error_ps = {value:.2f}" for value in falling]
    return lines


def main(argv):
    return report(argv, "spacing_figures", "spacing_edges.txt", "edge table", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
