#!/usr/bin/env python3
import sys
from dataclasses import dataclass, field

from line_figures import TableError, number, report

SETTLE_PS = 0.5  # a move between two adjacent codes on the fourth cycle against the fifth
SETTLE_FRACTION = 0.01  # the same for a move over many codes, as a part of the move
TOP_CODE = 63
MIDDLE_CODE = 32
TRIALS = 6  # bisection of a 6-bit code
REFERENCE_DUTIES = (0.4, 0.5, 0.6)
TAPS = 8  # P1 to P8


@dataclass
class Table:
    lock: tuple = None
    rise: dict = field(default_factory=dict)  # code -> (fourth, fifth cycle) rising delay in ps, line input from pad
    fall: dict = field(default_factory=dict)  # code -> (fourth, fifth cycle) falling delay in ps
    trials: dict = field(default_factory=dict)  # reference duty -> [(code, decision)]
    settled: dict = field(default_factory=dict)  # reference duty -> (code, decision, tap duties)
    done: bool = False


def delay(word, count):
    value = number(word)
    if not 0 < value < 1e5:
        raise TableError(f"line {count}: {value} ps is not a corrector delay")
    return value


def duty_fraction(word, count):
    value = number(word)
    if not 0 < value < 1:
        raise TableError(f"line {count}: {value} is not a duty")
    return value


def reference(word, count):
    value = number(word)
    for duty in REFERENCE_DUTIES:
        if abs(value - duty) < 1e-6:
            return duty
    raise TableError(f"line {count}: {value} is not a reference duty of the host")


def code_value(word, count):
    value = int(word)
    if not 0 <= value <= TOP_CODE:
        raise TableError(f"line {count}: duty code {value} is out of range")
    return value


# TABLE
def read_table(text):
    table = Table()
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if table.done:
            raise TableError(f"line {count}: text after the end of the host")
        try:
            kind = words[0]
            if kind == "lock" and len(words) == 3:
                table.lock = (int(words[1]), int(words[2]))
            elif kind == "edge" and len(words) == 6:
                code = code_value(words[1], count)
                if code in table.fall:
                    raise TableError(f"line {count}: code {code} was swept twice")
                table.rise[code] = (delay(words[2], count), delay(words[4], count))
                table.fall[code] = (delay(words[3], count), delay(words[5], count))
            elif kind == "swept" and len(words) == 2:
                if int(words[1]) != len(table.fall):
                    raise TableError(f"line {count}: {words[1]} sweep runs but {len(table.fall)} edge lines")
            elif kind in ("trial", "settled") and len(words) == 4 + TAPS:
                duty = reference(words[1], count)
                code = code_value(words[2], count)
                decision = int(words[3])
                if decision not in (0, 1):
                    raise TableError(f"line {count}: decision {decision} is not 0 or 1")
                taps = [duty_fraction(word, count) for word in words[4:]]
                if kind == "trial":
                    table.trials.setdefault(duty, []).append((code, decision))
                elif duty in table.settled:
                    raise TableError(f"line {count}: {duty} reference duty settled twice")
                else:
                    table.settled[duty] = (code, decision, taps)
            elif kind == "done" and len(words) == 1:
                table.done = True
            else:
                raise TableError(f"line {count}: cannot read '{line.strip()}'")
        except ValueError:
            raise TableError(f"line {count}: cannot read '{line.strip()}'")
    if not table.done:
        raise TableError("the run ended before the duty host finished")
    if table.lock is None:
        raise TableError("no lock code")
    return table


# SWEEP
# The line input's edges drift by several ps a cycle early in a run while vbn and vbp settle under
# the running clock, so the figures are moves between codes on the fifth cycle, and the same moves
# on the fourth cycle must agree with them.
def edge_move(edges, lower, upper, what):
    for code in (lower, upper):
        if code not in edges:
            raise TableError(f"no {what} edge at code {code}")
    earlier = edges[upper][0] - edges[lower][0]
    later = edges[upper][1] - edges[lower][1]
    if abs(later - earlier) > max(SETTLE_PS, SETTLE_FRACTION * abs(later)):
        raise TableError(f"the {what} edge moves {earlier:.2f} ps from code {lower} to {upper} on the fourth "
                         f"cycle and {later:.2f} ps on the fifth")
    return later


def code_steps(edges, what):
    """Moves of the edge for every swept pair of adjacent codes, lower code first."""
    pairs = [code for code in sorted(edges) if code + 1 in edges]
    if not pairs:
        raise TableError("no two adjacent codes were swept")
    return [edge_move(edges, code, code + 1, what) for code in pairs]


def range_each_way(table):
    down = edge_move(table.fall, 0, MIDDLE_CODE, "falling")
    up = edge_move(table.fall, MIDDLE_CODE, TOP_CODE, "falling")
    if down <= 0 or up <= 0:
        raise TableError(f"the falling edge moves {down:.2f} ps from code 0 to {MIDDLE_CODE} and {up:.2f} ps from "
                         f"{MIDDLE_CODE} to {TOP_CODE}, so a higher code does not lengthen the high time")
    return down, up


# HOST
def bisected(trials):
    """The code that the host's bisection settles on, from its own trial decisions."""
    lower, upper = 0, TOP_CODE
    for code, decision in trials:
        if code != (lower + upper + 1) // 2:
            raise TableError(f"trial at code {code} where the bisection stood at {(lower + upper + 1) // 2}")
        if decision:
            upper = code - 1
        else:
            lower = code
    return lower


def settled_duties(table):
    errors = {}
    for duty in REFERENCE_DUTIES:
        trials = table.trials.get(duty, [])
        if len(trials) != TRIALS:
            raise TableError(f"{len(trials)} host trials at {duty} reference duty, not {TRIALS}")
        if duty not in table.settled:
            raise TableError(f"no settled run at {duty} reference duty")
        code, _, taps = table.settled[duty]
        if code != bisected(trials):
            raise TableError(f"settled at code {code} at {duty} reference duty where the trials give "
                             f"{bisected(trials)}")
        errors[duty] = (code, max(abs(100 * (tap - 0.5)) for tap in taps))
    return errors


def figures(text):
    table = read_table(text)
    down, up = range_each_way(table)
    falls = code_steps(table.fall, "falling")
    rises = code_steps(table.rise, "rising")
    duties = settled_duties(table)

    coarse, fine = table.lock
    lines = [f"range_ps = {min(down, up):.2f}",
             f"step_ps = {max(abs(step) for step in falls):.2f}",
             f"rise_shift_ps = {max(abs(step) for step in rises):.2f}",
             f"duty_error_pct = {max(error for _, error in duties.values()):.3f}",
             f"range_down_ps = {down:.2f}",
             f"range_up_ps = {up:.2f}",
             f"step_least_ps = {min(falls):.2f}",
             f"lock_code = {64 * coarse + fine}",
             f"swept_codes = {len(table.fall)}"]
    for duty, (code, error) in duties.items():
        percent = round(100 * duty)
        lines += [f"settled_code_{percent} = {code}", f"duty_error_{percent}_pct = {error:.3f}"]
    return lines


def main(argv):
    return report(argv, "dcc_figures", "dcc_table.txt", "corrector table", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
