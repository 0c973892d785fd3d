import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import line_figures  # noqa: E402

PERIOD = 2500.0
SPACING = PERIOD / 8


# KNOWN LINE
# Single edges: D = 600 ps + 200000 ps.uA / I, with I = 24 + 9.6*coarse + 0.4*fine uA.
# The running clock adds 15 ps and 0.25 ps a fine code, so its lock code sits above the single-edge one.
def edge_delay(coarse, fine):
    return 600.0 + 200000.0 / (24.0 + 9.6 * coarse + 0.4 * fine)


def clock_delay(coarse, fine):
    return edge_delay(coarse, fine) + 15.0 + 0.25 * fine


def near(code):
    """The deck runs the clock at a search step unless its single edge is over 100 ps from the period."""
    return code[1] not in line_figures.BAND_FINES or abs(edge_delay(*code) - 2500) <= 100


def search(delay):
    coarse = 0
    for bit in (8, 4, 2, 1):
        if delay(coarse + bit, 32) >= 2500:
            coarse += bit
    fine = max([f for f in range(64) if delay(coarse, f) >= 2500] or [0])
    return coarse, fine


def clock_codes(lock):
    coarse, fine = lock
    codes = set()
    partial = 0
    for bit in (8, 4, 2, 1):
        if near((partial + bit, 32)):
            codes.add((partial + bit, 32))
        if clock_delay(partial + bit, 32) >= 2500:
            partial += bit
    low, high = -1, 64
    while high - low > 1:
        middle = (low + high) // 2
        if near((coarse, middle)):
            codes.add((coarse, middle))
        if clock_delay(coarse, middle) >= 2500:
            low = middle
        else:
            high = middle
    first = max(0, min(fine - 4, 55))
    codes |= {(coarse, f) for f in range(first, first + 9)}
    return codes


def tap_lines(percent, rise_error=None, fall_error=None, skew=0.0):
    """Taps spaced by T/8 from 300 ps after the pad; fall lags rise by skew ps at every tap."""
    rise_error = rise_error or {}
    fall_error = fall_error or {}
    lines = [f"duty {percent} {PERIOD:.2f} {PERIOD * percent / 100:.2f}"]
    for tap in range(9):
        rise = 300.0 + SPACING * tap + rise_error.get(tap, 0.0)
        fall = 300.0 + SPACING * tap + skew + fall_error.get(tap, 0.0)
        lines.append(f"tap {percent} {tap} {rise:.3f} {fall:.3f}")
    return lines


def table(edge_override=None, clock_override=None, lock=None, duty_lines=None, extra=""):
    edge_override = edge_override or {}
    clock_override = clock_override or {}
    real_lock = search(clock_delay)
    lock = lock or real_lock
    lines = [f"lock {lock[0]} {lock[1]}"]
    edges = {(c, f) for c in range(16) for f in line_figures.BAND_FINES} | {real_lock}
    for code in sorted(edges):
        lines.append(f"code {code[0]} {code[1]} {edge_override.get(code, f'{edge_delay(*code):.4f}')}")
    for code in sorted(clock_codes(real_lock)):
        lines.append(f"clock {code[0]} {code[1]} {clock_override.get(code, f'{clock_delay(*code):.4f}')}")
    if duty_lines is None:
        duty_lines = tap_lines(40) + tap_lines(50) + tap_lines(60)
    return "\n".join(lines + duty_lines) + "\n" + extra


def parse(lines):
    values = {}
    for line in lines:
        name, value = line.split(" = ")
        values.setdefault(name, []).append(float(value))
    return values


def figures(**keywords):
    return parse(line_figures.figures(table(**keywords)))


# RANGE, BAND AND LOCK
def test_known_line():
    values = figures()
    lock = search(clock_delay)
    assert values["delay_slowest_ps"] == [pytest.approx(edge_delay(0, 0), abs=0.01)]
    assert values["delay_fastest_ps"] == [pytest.approx(edge_delay(15, 63), abs=0.01)]
    assert (values["lock_coarse"], values["lock_fine"]) == ([lock[0]], [lock[1]])
    assert values["lock_delay_clock_ps"] == [pytest.approx(clock_delay(*lock), abs=0.01)]
    assert values["lock_delay_edge_ps"] == [pytest.approx(edge_delay(*lock), abs=0.01)]
    assert values["clock_extra_ps"] == [pytest.approx(15 + 0.25 * lock[1], abs=0.01)]


def test_lock_comes_from_the_running_clock():
    edge_lock, clock_lock = search(edge_delay), search(clock_delay)
    assert edge_lock != clock_lock
    values = figures()
    assert (values["lock_coarse"][0], values["lock_fine"][0]) == clock_lock


def test_fine_step_from_the_running_clock_around_the_lock():
    values = figures()
    coarse, fine = search(clock_delay)
    expected = [clock_delay(coarse, f) - clock_delay(coarse, f + 1) for f in range(fine - 4, fine + 4)]
    assert values["fine_step_ps"] == pytest.approx(expected, abs=0.002)
    single = [edge_delay(coarse, f) - edge_delay(coarse, f + 1) for f in range(fine - 4, fine + 4)]
    assert values["fine_step_ps"] != pytest.approx(single, abs=0.1)
    assert all(step > 0 for step in values["fine_step_ps"])


def test_fine_window_stays_in_the_band():
    assert list(line_figures.window((3, 2))[1]) == list(range(0, 9))
    assert list(line_figures.window((3, 62))[1]) == list(range(55, 64))
    assert list(line_figures.window((3, 30))[1]) == list(range(26, 35))


def test_band_reach_known_values():
    reach = figures()["band_reach_pct"]
    assert len(reach) == 30
    step = edge_delay(0, 32) - edge_delay(1, 32)
    assert reach[0] == pytest.approx(100 * (edge_delay(0, 32) - edge_delay(0, 63)) / step, abs=0.01)
    assert reach[1] == pytest.approx(100 * (edge_delay(1, 0) - edge_delay(1, 31)) / step, abs=0.01)
    assert 110 < min(reach) < 31 / 24 * 100


def test_worst_band_reach_either_order():
    for coarse in (1, 13):
        shrunk = {(coarse, 63): f"{edge_delay(coarse, 47):.4f}"}
        reach = figures(edge_override=shrunk)["band_reach_pct"]
        assert min(reach) == pytest.approx(reach[2 * coarse])
        assert min(reach) < 80


def test_halved_fine_range_shows():
    halved = {(c, f): f"{edge_delay(c, 32 + (f - 32) / 2):.4f}" for c in range(16) for f in (31, 63)}
    halved.update({(c, 0): f"{edge_delay(c, 16):.4f}" for c in range(16)})
    assert min(figures(edge_override=halved)["band_reach_pct"]) < 70


def test_reversed_coarse_step_fails():
    with pytest.raises(line_figures.TableError, match="does not shorten"):
        line_figures.figures(table(edge_override={(4, 32): f"{edge_delay(6, 32):.4f}"}))


def test_missing_single_edge_fails():
    with pytest.raises(line_figures.TableError, match="no edge"):
        line_figures.figures(table(edge_override={(0, 0): "missing"}))


def test_missing_clock_edge_counts_long_in_the_search_only():
    lock = search(clock_delay)
    clock = {(c, f): clock_delay(c, f) for c in range(16) for f in range(64)}
    assert clock[(8, 32)] < 2500 <= clock[(4, 32)]
    # a lost edge at a trial reads as a long line, as a slow code would: at 8/32 it keeps the bit
    lost = dict(clock)
    lost[(8, 32)] = line_figures.LONG
    assert line_figures.lock_code(lost)[0] >= 8
    lost = dict(clock)
    lost[(4, 32)] = line_figures.LONG
    assert line_figures.lock_code(lost) == lock
    # inside the fine-step window it fails
    inside = (lock[0], lock[1] + 2)
    with pytest.raises(line_figures.TableError, match="no running-clock edge"):
        line_figures.figures(table(clock_override={inside: "missing"}))


def test_far_search_steps_come_from_single_edges():
    lock = search(clock_delay)
    edge = {(c, f): edge_delay(c, f) for c in range(16) for f in line_figures.BAND_FINES}
    clock = {code: clock_delay(*code) for code in clock_codes(lock)}
    assert (8, 32) not in clock and (12, 32) not in clock
    assert line_figures.lock_code(clock, edge) == lock
    # without the single edges the same table cannot be replayed
    with pytest.raises(line_figures.TableError, match="no running-clock delay for coarse 8 fine 32"):
        line_figures.lock_code(clock)


def test_search_step_near_the_period_needs_the_running_clock():
    lock = search(clock_delay)
    edge = {(c, f): edge_delay(c, f) for c in range(16) for f in line_figures.BAND_FINES}
    clock = {code: clock_delay(*code) for code in clock_codes(lock)}
    close = min(((c, 32) for c in range(16)), key=lambda code: abs(edge_delay(*code) - 2500))
    assert abs(edge_delay(*close) - 2500) <= 100 and close in clock
    del clock[close]
    with pytest.raises(line_figures.TableError, match=f"no running-clock delay for coarse {close[0]} fine 32"):
        line_figures.lock_code(clock, edge)


@pytest.mark.parametrize("shift", [60.0, -60.0])
def test_large_running_clock_shift_fails(shift):
    lock = search(clock_delay)
    # the lock code's single edge sits 60 ps from its running-clock delay, past half the margin
    text = table(edge_override={lock: f"{clock_delay(*lock) - shift:.4f}"})
    with pytest.raises(line_figures.TableError, match="running clock moves the delay"):
        line_figures.figures(text)


def test_missing_clock_code_fails():
    lock = search(clock_delay)
    text = "\n".join(line for line in table().splitlines()
                     if not line.startswith(f"clock {lock[0]} {lock[1] + 3} "))
    with pytest.raises(line_figures.TableError, match=f"coarse {lock[0]} fine {lock[1] + 3}"):
        line_figures.figures(text)


def test_wrong_lock_code_fails():
    lock = search(clock_delay)
    with pytest.raises(line_figures.TableError, match="lock code"):
        line_figures.figures(table(lock=(lock[0], lock[1] - 2)))


def test_no_lock_line_fails():
    text = "\n".join(table().splitlines()[1:])
    with pytest.raises(line_figures.TableError, match="no lock code"):
        line_figures.figures(text)


# FALLING EDGES, SPACING AND DUTY
def test_equal_edges_give_no_error():
    values = figures()
    assert values["falling_spacing_ps"] == [pytest.approx(0, abs=0.01)]
    assert values["rising_spacing_ps"] == [pytest.approx(0, abs=0.01)]
    assert values["duty_error_pct"] == [pytest.approx(0, abs=0.001)]
    assert values["fall_delay_ref50_ps"] == pytest.approx([SPACING * tap for tap in range(1, 9)], abs=0.01)
    assert values["tap_duty_ref40_pct"] == pytest.approx([40.0] * 9, abs=0.001)
    assert values["tap_duty_ref60_pct"] == pytest.approx([60.0] * 9, abs=0.001)


def test_falling_edges_that_drift_along_the_line():
    # every cell's fall 3 ps longer than its rise: spacing 3 ps long, duty up 3 ps a tap
    drift = {tap: 3.0 * tap for tap in range(9)}
    duty_lines = tap_lines(40, fall_error=drift) + tap_lines(50, fall_error=drift) + tap_lines(60, fall_error=drift)
    values = figures(duty_lines=duty_lines)
    assert values["falling_spacing_ps"] == [pytest.approx(3.0, abs=0.01)]
    assert values["rising_spacing_ps"] == [pytest.approx(0.0, abs=0.01)]
    assert values["fall_delay_ref50_ps"] == pytest.approx([(SPACING + 3) * tap for tap in range(1, 9)], abs=0.01)
    assert values["tap_duty_ref50_pct"] == pytest.approx([50 + 100 * 3 * tap / PERIOD for tap in range(9)], abs=0.001)
    assert values["duty_error_pct"] == [pytest.approx(100 * 24 / PERIOD, abs=0.001)]


def test_late_fall_lowers_nothing_but_raises_duty():
    # a fall 25 ps after the rise's place adds exactly 1% of a 2.5 ns period to every tap
    duty_lines = tap_lines(40, skew=25) + tap_lines(50, skew=25) + tap_lines(60, skew=25)
    values = figures(duty_lines=duty_lines)
    assert values["tap_duty_ref50_pct"] == pytest.approx([51.0] * 9, abs=0.001)
    assert values["duty_error_pct"] == [pytest.approx(1.0, abs=0.001)]
    early = tap_lines(40, skew=-25) + tap_lines(50, skew=-25) + tap_lines(60, skew=-25)
    assert figures(duty_lines=early)["tap_duty_ref50_pct"] == pytest.approx([49.0] * 9, abs=0.001)


@pytest.mark.parametrize("tap, error", [(2, 7.0), (7, -7.0), (7, 7.0), (2, -7.0)])
def test_worst_falling_spacing_either_order(tap, error):
    # one late or early fall makes one spacing long and the next short; a smaller error elsewhere
    other = 9 - tap
    fall = {tap: error, other: 2.0}
    duty_lines = tap_lines(40) + tap_lines(50, fall_error=fall) + tap_lines(60)
    assert figures(duty_lines=duty_lines)["falling_spacing_ps"] == [pytest.approx(7.0, abs=0.01)]


@pytest.mark.parametrize("first, second", [(40, 60), (60, 40)])
def test_worst_over_duties_either_order(first, second):
    duty_lines = {first: tap_lines(first, fall_error={4: 11.0}), second: tap_lines(second, fall_error={4: 5.0}),
                  50: tap_lines(50)}
    lines = duty_lines[40] + duty_lines[50] + duty_lines[60]
    values = figures(duty_lines=lines)
    assert values["falling_spacing_ps"] == [pytest.approx(11.0, abs=0.01)]
    assert values["rising_spacing_ps"] == [pytest.approx(0.0, abs=0.01)]


def test_rising_spacing_is_reported_apart():
    lines = tap_lines(40, rise_error={3: -6.0}) + tap_lines(50) + tap_lines(60)
    values = figures(duty_lines=lines)
    assert values["rising_spacing_ps"] == [pytest.approx(6.0, abs=0.01)]
    assert values["falling_spacing_ps"] == [pytest.approx(0.0, abs=0.01)]


def test_spacing_against_the_measured_period():
    lines = [line.replace(f"{PERIOD:.2f}", "2000.00", 1) if line.startswith("duty") else line
             for line in tap_lines(40) + tap_lines(50) + tap_lines(60)]
    # taps still 312.5 ps apart against a 250 ps eighth
    assert figures(duty_lines=lines)["rising_spacing_ps"] == [pytest.approx(62.5, abs=0.01)]


def test_swapped_taps_fail():
    lines = tap_lines(40) + tap_lines(50) + tap_lines(60)
    swapped = [line.replace("tap 50 3 ", "tap 50 X ").replace("tap 50 4 ", "tap 50 3 ").replace("tap 50 X ", "tap 50 4 ")
               for line in lines]
    with pytest.raises(line_figures.TableError, match="after tap"):
        line_figures.figures(table(duty_lines=swapped))


def test_missing_duty_run_fails():
    lines = tap_lines(40) + ["duty 50 missing"] + tap_lines(60)
    with pytest.raises(line_figures.TableError, match="50% duty"):
        line_figures.figures(table(duty_lines=lines))
    with pytest.raises(line_figures.TableError, match="no running-clock run at 60% duty"):
        line_figures.figures(table(duty_lines=tap_lines(40) + tap_lines(50)))


def test_missing_tap_fails():
    lines = [line for line in tap_lines(40) if line != tap_lines(40)[6]] + tap_lines(50) + tap_lines(60)
    with pytest.raises(line_figures.TableError, match="tap 5 at 40% duty"):
        line_figures.figures(table(duty_lines=lines))


def test_tap_before_its_duty_line_fails():
    lines = tap_lines(40)[1:] + tap_lines(50) + tap_lines(60)
    with pytest.raises(line_figures.TableError, match="no duty line"):
        line_figures.figures(table(duty_lines=lines))


def test_pad_high_time_outside_the_period_fails():
    lines = [f"duty 40 {PERIOD:.2f} 2600.00"] + tap_lines(40)[1:] + tap_lines(50) + tap_lines(60)
    with pytest.raises(line_figures.TableError, match="pad high time"):
        line_figures.figures(table(duty_lines=lines))


@pytest.mark.parametrize("bad", ["code 3 x 1200", "code 3 31", "delay 3 31 1200", "code 3 31 -5",
                                 "code 3 31 nan", "clock 3 31 inf", "tap 50 2 300", "tap 50 2 300 -4",
                                 "duty 50 2500 1250 extra", "tap 50 12 300 310"])
def test_garbled_lines_fail(bad):
    with pytest.raises(line_figures.TableError):
        line_figures.figures(table(extra=bad + "\n"))


# COMMAND
def test_command_on_table(tmp_path):
    path = tmp_path / "line_delays.txt"
    path.write_text(table())
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "line_figures.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = parse(done.stdout.splitlines())
    assert values["delay_slowest_ps"] == [pytest.approx(edge_delay(0, 0), abs=0.01)]
    assert len(values["fine_step_ps"]) == 8
    assert len(values["tap_duty_ref60_pct"]) == 9


def test_command_without_table_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "line_figures.py"), str(tmp_path / "none.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""


def test_incomplete_run_fails(tmp_path):
    path = tmp_path / "line_delays.txt"
    path.write_text("incomplete run\n")
    done = subprocess.run([sys.executable, str(ROOT / "bench" / "line_figures.py"), str(path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "not understood" in done.stderr
