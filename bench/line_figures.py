#!/usr/bin/env python3
import os
import sys

TARGET_PS = 2500.0
BAND_FINES = (0, 31, 32, 63)


class TableError(Exception):
    pass


def read_table(text):
    delays, lock = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "lock" and len(words) == 3:
                lock = (int(words[1]), int(words[2]))
                continue
            if words[0] == "code" and len(words) == 4:
                code = (int(words[1]), int(words[2]))
                if words[3] == "missing":
                    raise TableError(f"no edge at coarse {code[0]} fine {code[1]}")
                delays[code] = float(words[3])
                continue
        except ValueError:
            pass
        raise TableError(f"line {number} not understood: {line!r}")
    if lock is None:
        raise TableError("no lock code in the table")
    for code, delay in delays.items():
        if not 0 < delay < 1e6:
            raise TableError(f"delay {delay} ps at coarse {code[0]} fine {code[1]} is not a line delay")
    return delays, lock


def need(delays, coarse, fine):
    try:
        return delays[(coarse, fine)]
    except KeyError:
        raise TableError(f"no delay for coarse {coarse} fine {fine}") from None


def lock_code(delays):
    """The coarse search keeps a bit on a long line at fine 32, then the fine code is bisected."""
    coarse = 0
    for bit in (8, 4, 2, 1):
        if need(delays, coarse + bit, 32) >= TARGET_PS:
            coarse += bit
    low, high = -1, 64
    while high - low > 1:
        middle = (low + high) // 2
        if need(delays, coarse, middle) >= TARGET_PS:
            low = middle
        else:
            high = middle
    return coarse, max(low, 0)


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


def fine_steps(delays, lock):
    coarse, fine = lock
    first = max(0, min(fine - 3, 55))
    return [need(delays, coarse, f) - need(delays, coarse, f + 1) for f in range(first, first + 8)]


def figures(text):
    delays, lock = read_table(text)
    if lock_code(delays) != lock:
        raise TableError(f"the deck's lock code {lock} is not the table's {lock_code(delays)}")
    lines = [f"delay_slowest_ps = {need(delays, 0, 0):.2f}",
             f"delay_fastest_ps = {need(delays, 15, 63):.2f}"]
    lines += [f"band_reach_pct = {value:.2f}" for value in band_reach(delays)]
    lines += [f"fine_step_ps = {value:.3f}" for value in fine_steps(delays, lock)]
    lines += [f"lock_coarse = {lock[0]}", f"lock_fine = {lock[1]}"]
    lines += [f"delay_coarse{coarse}_ps = {need(delays, coarse, 32):.2f}" for coarse in range(16)]
    return lines


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "line_delays.txt")
    else:
        print("line_figures: give the delay table or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        with open(path) as table:
            lines = figures(table.read())
    except (OSError, TableError) as error:
        print(f"line_figures: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
