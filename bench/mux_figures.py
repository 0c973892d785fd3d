#!/usr/bin/env python3
import os
import sys
from dataclasses import dataclass, field

from line_figures import TableError, number, worst
from spacing_figures import check_lock, read_search_line

TARGET_PS = 2500.0
PERIOD_TOLERANCE = 0.01
TAPS = 8
COLUMNS = ["time", "v(pad)"] + [f"v(p{tap})" for tap in range(TAPS + 1)] + ["v(lane)", "v(sel0)", "v(sel1)",
                                                                            "v(sel2)"]
SELECT_BITS = 3
SETTLE_PERIODS = 3.0  # from the start of the run to the first lane edge that is measured
LATENCY_PERIODS = 4.0  # from a select change to the first lane rise from the new tap, at most
TYPICAL_PERIODS = 1.2  # the end of each segment, where the median delays are taken
CHANGE_GAP_PS = 1000.0  # select bit crossings closer than this make one change
RAIL_BAND = 0.1  # share of the supply within which a level counts as reached
SETTLE_BAND = 0.02  # share of the supply within which a level counts as settled, for the droop
AGREEMENT = 1 / 16  # of a period, between a lane edge's delay from its tap and the median


@dataclass
class Search:
    supply: float = None
    lock: tuple = None
    clock: dict = field(default_factory=dict)  # (coarse, fine) -> running-clock delay in ps, or LONG


@dataclass
class Edge:
    time: float  # ps
    rising: bool


# SEARCH TABLE
def read_search(text):
    search = Search()
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            kind = words[0]
            if kind == "supply" and len(words) == 2:
                search.supply = number(words[1])
                continue
            if read_search_line(words, count, search):
                continue
        except ValueError:
            pass
        raise TableError(f"search table line {count} not understood: {line!r}")
    if search.supply is None or not 1.0 < search.supply < 2.5:
        raise TableError("no supply in the search table")
    if search.lock is None:
        raise TableError("no lock code in the search table")
    check_lock(search.clock, search.lock)
    return search


# WAVEFORMS
def read_waves(text):
    """Columns by name, time in ps."""
    lines = text.splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise TableError(f"waveform header is not {' '.join(COLUMNS)}")
    columns = {name: [] for name in COLUMNS}
    for count, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise TableError(f"waveform line {count} has {len(words)} values")
        try:
            values = [number(word) for word in words]
        except ValueError:
            raise TableError(f"waveform line {count} not understood: {line!r}") from None
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 100:
        raise TableError(f"only {len(times)} waveform points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise TableError("waveform times do not increase")
    columns["time"] = [value * 1e12 for value in times]
    return columns


def crossings(times, values, level):
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            edges.append(Edge(times[index - 1] + share * (times[index] - times[index - 1]), after >= 0))
    return edges


def value_at(times, values, moment):
    index = min(range(len(times)), key=lambda position: abs(times[position] - moment))
    return values[index]


# SELECT CHANGES
def select_schedule(columns, half):
    """(time, value) of the initial select and of each change, timed at its last bit crossing."""
    times = columns["time"]
    bit_edges = sorted(edge.time for bit in range(SELECT_BITS)
                       for edge in crossings(times, columns[f"v(sel{bit})"], half))
    groups = []
    for moment in bit_edges:
        if groups and moment - groups[-1][-1] < CHANGE_GAP_PS:
            groups[-1].append(moment)
        else:
            groups.append([moment])

    def decoded(moment):
        return sum((value_at(times, columns[f"v(sel{bit})"], moment) > half) << bit for bit in range(SELECT_BITS))

    schedule = [(times[0], decoded(times[0]))]
    for group in groups:
        value = decoded(group[-1] + CHANGE_GAP_PS / 2)
        if value == schedule[-1][1]:
            raise TableError(f"sel moved at {group[0] / 1000:.3f} ns but came back to {value}")
        schedule.append((group[-1], value))
    return schedule


# EDGE MATCHING
def latest_before(edges, moment, rising):
    chosen = None
    for edge in edges:
        if edge.time > moment:
            break
        if edge.rising == rising:
            chosen = edge
    return chosen


def nearest(edges, moment, rising):
    candidates = [edge for edge in edges if edge.rising == rising]
    return min(candidates, key=lambda edge: abs(edge.time - moment)) if candidates else None


def through_delay(edge, tap, taps, period):
    """Delay of a lane edge from the last edge of the same sense at tap, within one period."""
    source = latest_before(taps[tap], edge.time, edge.rising)
    if source is None or edge.time - source.time >= period:
        return None
    return edge.time - source.time


def from_reference(edge, tap, taps, period, through):
    """Delay of a lane edge from P0 of the cycle whose tap edge it follows."""
    source = edge.time - through
    reference = nearest(taps[0], source - tap * period / 8, edge.rising)
    if reference is None or abs(source - tap * period / 8 - reference.time) > period / 4:
        sense = "rise" if edge.rising else "fall"
        raise TableError(f"no P0 {sense} for the P{tap} {sense} at {source / 1000:.3f} ns")
    return edge.time - reference.time


def median(values):
    ordered = sorted(values)
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


# PULSES
def pulses(times, values, edges, supply):
    """Width of each complete lane pulse in ps, zero for one that never reaches its rail, and the
    largest departure from the rail between the first and last settled samples of a level, as a
    share of the supply."""
    widths, droop = [], 0.0
    band = RAIL_BAND * supply
    position = 0
    for first, second in zip(edges, edges[1:]):
        if first.rising == second.rising:
            raise TableError(f"two lane crossings of one sense at {first.time / 1000:.3f} ns")
        while times[position] < first.time:
            position += 1
        inside = []
        index = position
        while index < len(times) and times[index] < second.time:
            inside.append(supply - values[index] if first.rising else values[index])
            index += 1
        reached = [count for count, distance in enumerate(inside) if distance < band]
        if not reached:
            widths.append(0.0)
            continue
        widths.append(second.time - first.time)
        steady = [count for count, distance in enumerate(inside) if distance < SETTLE_BAND * supply]
        if steady:
            droop = max(droop, max(inside[steady[0]:steady[-1] + 1]) / supply)
    if not widths:
        raise TableError("no complete pulse at the lane output")
    return widths, droop


# FIGURES
def figures(search_text, waves_text):
    search = read_search(search_text)
    columns = read_waves(waves_text)
    supply = search.supply
    half = supply / 2
    times = columns["time"]

    pad = [edge.time for edge in crossings(times, columns["v(pad)"], half) if edge.rising]
    if len(pad) < 10:
        raise TableError(f"only {len(pad)} reference rises")
    period = (pad[-1] - pad[2]) / (len(pad) - 3)
    if abs(period / TARGET_PS - 1) > PERIOD_TOLERANCE:
        raise TableError(f"reference period {period:.2f} ps is not the 400 MHz reference")

    taps = [crossings(times, columns[f"v(p{tap})"], half) for tap in range(TAPS + 1)]
    lane = crossings(times, columns["v(lane)"], half)
    schedule = select_schedule(columns, half)
    values = {value for _, value in schedule}
    if values != set(range(TAPS)):
        raise TableError(f"the run selects {sorted(values)}, not every input")

    segments = []
    ends = [moment for moment, _ in schedule[1:]] + [times[-1]]
    for (start, value), end in zip(schedule, ends):
        segments.append((start, end, value + 1))

    # Median delay from the selected tap, over the end of each segment. A lane edge from another
    # tap is off it by at least T/8.
    typical = {}
    for rising in (True, False):
        delays = []
        for start, end, tap in segments:
            for edge in lane:
                if edge.rising == rising and max(end - TYPICAL_PERIODS * period, start) <= edge.time < end:
                    through = through_delay(edge, tap, taps, period)
                    if through is not None:
                        delays.append(through)
        if not delays:
            raise TableError(f"no lane {'rise' if rising else 'fall'} at the end of a segment")
        typical[rising] = median(delays)
        if not 0 < typical[rising] < period / 4:
            raise TableError(f"lane {'rise' if rising else 'fall'} {typical[rising]:.1f} ps after its tap")

    def follows(edge, tap):
        through = through_delay(edge, tap, taps, period)
        return through is not None and abs(through - typical[edge.rising]) < AGREEMENT * period

    # Each segment is measured from the first lane rise from its tap, and the first segment no
    # sooner than the line has settled
    latency = []
    windows = []
    for index, (start, end, tap) in enumerate(segments):
        first = next((edge for edge in lane if start < edge.time < end and edge.rising and follows(edge, tap)
                      and edge.time - through_delay(edge, tap, taps, period) > start), None)
        if first is None or first.time > start + LATENCY_PERIODS * period:
            raise TableError(f"P{tap} selected at {start / 1000:.3f} ns reaches the lane no sooner than "
                             f"{LATENCY_PERIODS:g} periods")
        if index:
            latency.append(first.time - start)
            windows.append((first.time, end, tap))
        else:
            windows.append((max(first.time, start + SETTLE_PERIODS * period), end, tap))

    through_by_tap = {(tap, rising): [] for tap in range(1, TAPS + 1) for rising in (True, False)}
    total = {(tap, rising): [] for tap in range(1, TAPS + 1) for rising in (True, False)}
    for begin, end, tap in windows:
        for edge in lane:
            if begin <= edge.time < end:
                if not follows(edge, tap):
                    raise TableError(f"lane {'rise' if edge.rising else 'fall'} at {edge.time / 1000:.3f} ns "
                                     f"does not follow P{tap}")
                through = through_delay(edge, tap, taps, period)
                through_by_tap[(tap, edge.rising)].append(through)
                total[(tap, edge.rising)].append(from_reference(edge, tap, taps, period, through))
    for (tap, rising), delays in total.items():
        if not delays:
            raise TableError(f"no settled lane {'rise' if rising else 'fall'} with P{tap} selected")

    def mean(values):
        return sum(values) / len(values)

    delay = {key: mean(values) for key, values in total.items()}
    errors = {}
    for rising in (True, False):
        spacing = [delay[(tap + 1, rising)] - delay[(tap, rising)] - period / 8 for tap in range(1, TAPS)]
        spacing.append(delay[(1, rising)] + period - delay[(TAPS, rising)] - period / 8)
        errors[rising] = spacing

    widths, droop = pulses(times, columns["v(lane)"], lane, supply)
    narrowest = min(widths)
    coarse, fine = search.lock
    lines = [f"adjacent_error_ps = {max(worst(errors[True]), worst(errors[False])):.2f}",
             f"rising_error_ps = {worst(errors[True]):.2f}",
             f"falling_error_ps = {worst(errors[False]):.2f}",
             f"narrowest_pulse_ratio = {narrowest / (period / 2):.4f}",
             f"narrowest_pulse_ps = {narrowest:.2f}",
             f"lane_pulses = {len(widths)}",
             f"hold_droop_pct = {100 * droop:.2f}",
             f"select_changes = {len(latency)}",
             f"select_latency_ns = {max(latency) / 1000:.3f}",
             f"mux_delay_max_ps = {max(max(values) for values in through_by_tap.values()):.2f}",
             f"mux_delay_min_ps = {min(min(values) for values in through_by_tap.values()):.2f}",
             f"lock_coarse = {coarse}",
             f"lock_fine = {fine}",
             f"period_ps = {period:.2f}"]
    lines += [f"delay_rise_ps = {delay[(tap, True)]:.2f}" for tap in range(1, TAPS + 1)]
    lines += [f"delay_fall_ps = {delay[(tap, False)]:.2f}" for tap in range(1, TAPS + 1)]
    lines += [f"mux_delay_rise_ps = {mean(through_by_tap[(tap, True)]):.2f}" for tap in range(1, TAPS + 1)]
    lines += [f"mux_delay_fall_ps = {mean(through_by_tap[(tap, False)]):.2f}" for tap in range(1, TAPS + 1)]
    lines += [f"rising_spacing_error_ps = {value:.2f}" for value in errors[True]]
    lines += [f"falling_spacing_error_ps = {value:.2f}" for value in errors[False]]
    return lines


def main(argv):
    if len(argv) == 3:
        search_path, waves_path = argv[1], argv[2]
    elif os.environ.get("SIGNOFF_DIR"):
        search_path = os.path.join(os.environ["SIGNOFF_DIR"], "mux_search.txt")
        waves_path = os.path.join(os.environ["SIGNOFF_DIR"], "mux_waves.txt")
    else:
        print("mux_figures: give the search table and the waveforms, or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        with open(search_path) as search, open(waves_path) as waves:
            lines = figures(search.read(), waves.read())
    except (OSError, TableError) as error:
        print(f"mux_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
