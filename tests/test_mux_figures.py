import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import mux_figures  # noqa: E402
from line_figures import TableError  # noqa: E402

SUPPLY = 1.8
PERIOD = 2500.0
EDGE = 40.0  # ps, 0 to 100%
STEP = 10.0
START = 200.0  # first pad rise
SEARCH = ("supply 1.8\nlock 4 51\nclock 8 32 1987.79 -512.21\nclock 5 32 2462.46 -37.54\nclock 4 51 2507.43 7.43\n"
          "clock 4 52 2499.08 -0.92\n")
SEQUENCE = [0, 1, 2, 3, 4, 5, 6, 7, 0, 4]
FIRST_CHANGE = 11130.0
SEGMENT = 4.21 * PERIOD
RISE_THROUGH = 150.0
FALL_THROUGH = 135.0


# KNOWN WAVEFORMS
# Taps rise k*T/8 after P0 with a 50% duty, plus a shift of each tap's rises and falls. The lane
# follows the selected tap, and a select change is glitch-free: the old tap is followed to its
# next fall, the lane stays low, and the new tap is followed from its next rise.
def tap_edges(tap, stop, rise_shift=0.0, fall_shift=0.0, period=PERIOD):
    edges = []
    moment = START + 600.0 + tap * period / 8
    while moment < stop:
        edges.append((moment + rise_shift, True))
        edges.append((moment + period / 2 + fall_shift, False))
        moment += period
    return edges


def schedule(sequence=SEQUENCE):
    return [(FIRST_CHANGE + SEGMENT * (index - 1), value) for index, value in enumerate(sequence) if index]


def level_at(edges, moment):
    before = [rising for time, rising in edges if time <= moment]
    return before[-1] if before else False


def lane_edges(taps, changes, initial, glitch_free=True, rise=RISE_THROUGH, fall=FALL_THROUGH):
    # Each span follows one tap's edges from begin up to stop
    spans = []
    begin, current = 0.0, initial
    for moment, value in changes:
        if glitch_free:
            stop = next(time for time, rising in taps[current + 1] if not rising and time > moment)
            spans.append((begin, stop, current))
            begin = next(time for time, rising in taps[value + 1] if rising and time > stop)
        else:
            spans.append((begin, moment, current))
            begin = moment
        current = value
    spans.append((begin, float("inf"), current))

    edges = []
    for begin, stop, value in spans:
        tap = taps[value + 1]
        if not glitch_free and begin > 0:
            # a plain decoder passes whatever level the new tap has at the change
            edges.append((begin, level_at(tap, begin)))
        edges += [(time, rising) for time, rising in tap if begin <= time <= stop and (glitch_free or time < stop)]
    merged = []
    for time, rising in edges:
        if (merged and merged[-1][1] == rising) or (not merged and not rising):
            continue
        merged.append((time, rising))
    return [(time + (rise if rising else fall), rising) for time, rising in merged]


def render(edges, times, low=0.0, high=SUPPLY, start_high=False):
    values = []
    index = 0
    level = high if start_high else low
    for moment in times:
        while index < len(edges) and edges[index][0] + EDGE / 2 <= moment:
            level = high if edges[index][1] else low
            index += 1
        value = level
        if index < len(edges) and edges[index][0] - EDGE / 2 < moment:
            share = (moment - edges[index][0] + EDGE / 2) / EDGE
            target = high if edges[index][1] else low
            value = level + (target - level) * share
        values.append(value)
    return values


def bit_edges(changes, bit, initial):
    edges = []
    value = initial
    for moment, new in changes:
        if (new >> bit & 1) != (value >> bit & 1):
            edges.append((moment + 30.0 * bit, bool(new >> bit & 1)))
        value = new
    return edges


def waves(tap_shift=None, sequence=SEQUENCE, glitch_free=True, period=PERIOD, lane=None, drop_lane_after=None):
    tap_shift = tap_shift or {}
    changes = schedule(sequence)
    stop = changes[-1][0] + SEGMENT
    taps = [tap_edges(tap, stop + period, *tap_shift.get(tap, (0.0, 0.0)), period=period) for tap in range(9)]
    pad = tap_edges(0, stop + period, period=period)
    pad = [(moment - 600.0, rising) for moment, rising in pad]
    if lane is None:
        lane = lane_edges(taps, changes, sequence[0], glitch_free)
    if drop_lane_after is not None:
        lane = [edge for edge in lane if edge[0] < drop_lane_after]
    times = [STEP * index for index in range(int(stop / STEP))]
    columns = [times, render(pad, times)] + [render(edges, times) for edges in taps] + [render(lane, times)]
    columns += [render(bit_edges(changes, bit, sequence[0]), times) for bit in range(3)]
    lines = [" ".join(mux_figures.COLUMNS)]
    for row in zip(*columns):
        lines.append(" ".join([f"{row[0] * 1e-12:.6e}"] + [f"{value:.6f}" for value in row[1:]]))
    return "\n".join(lines) + "\n"


def parse(lines):
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def figures(search=SEARCH, **keywords):
    return parse(mux_figures.figures(search, waves(**keywords)))


@pytest.fixture(scope="module")
def even():
    return figures()


# DELAYS AND SPACING
def test_even_taps_give_their_delays(even):
    assert even["delay_rise_ps"] == pytest.approx([tap * PERIOD / 8 + RISE_THROUGH for tap in range(1, 9)], abs=0.1)
    assert even["delay_fall_ps"] == pytest.approx([tap * PERIOD / 8 + FALL_THROUGH for tap in range(1, 9)], abs=0.1)
    assert even["mux_delay_rise_ps"] == pytest.approx([RISE_THROUGH] * 8, abs=0.1)
    assert even["mux_delay_fall_ps"] == pytest.approx([FALL_THROUGH] * 8, abs=0.1)
    assert even["adjacent_error_ps"] == [pytest.approx(0.0, abs=0.05)]
    assert even["period_ps"] == [pytest.approx(PERIOD, abs=0.01)]


def test_glitch_free_switch_keeps_full_pulses(even):
    # High pulses lose the 15 ps that the fall is faster, and lows are only ever stretched
    assert even["narrowest_pulse_ps"] == [pytest.approx(PERIOD / 2 - RISE_THROUGH + FALL_THROUGH, abs=0.5)]
    assert even["narrowest_pulse_ratio"] == [pytest.approx(1 - 15 / 1250, abs=0.001)]
    assert even["select_changes"] == [len(SEQUENCE) - 1]
    assert even["hold_droop_pct"][0] < 100 * mux_figures.SETTLE_BAND
    # 7 to 0 after the P8 fall waits for the P1 rise after it, within 2.5 periods
    assert 0.5 < even["select_latency_ns"][0] < 2.5 * PERIOD / 1000


def test_known_spacing_errors_with_their_signs_and_edges():
    # P3 rises 6 ps late, and P8 falls 9 ps early, which the wrap to P1 sees as well
    values = figures(tap_shift={3: (6.0, 0.0), 8: (0.0, -9.0)})
    assert values["rising_spacing_error_ps"] == pytest.approx([0, 6, -6, 0, 0, 0, 0, 0], abs=0.05)
    assert values["falling_spacing_error_ps"] == pytest.approx([0, 0, 0, 0, 0, 0, -9, 9], abs=0.05)
    assert values["rising_error_ps"] == [pytest.approx(6.0, abs=0.05)]
    assert values["falling_error_ps"] == [pytest.approx(9.0, abs=0.05)]
    assert values["adjacent_error_ps"] == [pytest.approx(9.0, abs=0.05)]


def test_worst_is_taken_in_either_order():
    values = figures(tap_shift={3: (0.0, 6.0), 8: (-9.0, 0.0)})
    assert values["rising_error_ps"] == [pytest.approx(9.0, abs=0.05)]
    assert values["falling_error_ps"] == [pytest.approx(6.0, abs=0.05)]
    assert values["adjacent_error_ps"] == [pytest.approx(9.0, abs=0.05)]


# RUNT PULSES
def test_plain_decoder_cut_shows_as_a_runt():
    # Changing straight to the new tap cuts pulses short at some of the changes
    values = figures(glitch_free=False)
    assert values["narrowest_pulse_ratio"][0] < 0.5


def test_droop_in_a_held_level():
    # The lane sags to 0.5 V for 200 ps in the stretched low after the change to select 4
    moment = FIRST_CHANGE + 8 * SEGMENT + 2700.0
    lines = waves().splitlines()
    lane = mux_figures.COLUMNS.index("v(lane)")
    for index in range(1, len(lines)):
        words = lines[index].split()
        if moment <= float(words[0]) * 1e12 < moment + 200.0:
            words[lane] = "0.500000"
            lines[index] = " ".join(words)
    values = parse(mux_figures.figures(SEARCH, "\n".join(lines)))
    assert values["hold_droop_pct"] == [pytest.approx(100 * 0.5 / SUPPLY, abs=0.01)]
    assert values["narrowest_pulse_ratio"][0] > 0.98


# FAILURES
def test_lane_stuck_low_fails():
    with pytest.raises(TableError, match="P"):
        figures(drop_lane_after=FIRST_CHANGE + 6 * SEGMENT)


def test_wrong_tap_fails():
    # The lane keeps following P1 after sel moved to 1
    changes = schedule()
    stop = changes[-1][0] + SEGMENT
    taps = [tap_edges(tap, stop + PERIOD) for tap in range(9)]
    lane = [(time + (RISE_THROUGH if rising else FALL_THROUGH), rising) for time, rising in taps[1]]
    with pytest.raises(TableError, match="does not follow|reaches the lane|after its tap"):
        figures(lane=lane)


def test_other_period_fails():
    with pytest.raises(TableError, match="400 MHz"):
        figures(period=2600.0)


def test_missing_select_value_fails():
    with pytest.raises(TableError, match="every input"):
        figures(sequence=[0, 1, 2, 3, 4, 5, 6, 0])


def test_garbled_waveform_fails():
    text = waves().splitlines()
    text[500] = text[500].replace("e-", "x-", 1)
    with pytest.raises(TableError, match="not understood"):
        mux_figures.figures(SEARCH, "\n".join(text))


def test_wrong_header_fails():
    text = waves().replace("v(lane)", "v(out)", 1)
    with pytest.raises(TableError, match="header"):
        mux_figures.figures(SEARCH, text)


def test_search_table_without_supply_fails():
    with pytest.raises(TableError, match="supply"):
        mux_figures.figures(SEARCH.replace("supply 1.8\n", ""), "")


def test_search_table_with_a_wrong_lock_code_fails():
    with pytest.raises(TableError, match="short of the period"):
        mux_figures.figures(SEARCH.replace("\nlock 4 51", "\nlock 4 52"), "")


def test_incomplete_run_fails(tmp_path):
    (tmp_path / "search.txt").write_text("incomplete run\n")
    (tmp_path / "waves.txt").write_text("incomplete run\n")
    assert mux_figures.main(["mux_figures", str(tmp_path / "search.txt"), str(tmp_path / "waves.txt")]) == 1
    assert mux_figures.main(["mux_figures", str(tmp_path / "none.txt"), str(tmp_path / "waves.txt")]) == 1
