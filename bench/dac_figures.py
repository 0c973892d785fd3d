#!/usr/bin/env python3
import math
import os
import sys

FINE_CODES = 64
SETTLE_BAND = 0.01  # of the step


class DacError(Exception):
    pass


def number(word, number_of_line):
    try:
        value = float(word)
    except ValueError:
        raise DacError(f"line {number_of_line}: {word!r} is not a number") from None
    if not math.isfinite(value):
        raise DacError(f"line {number_of_line}: {word!r} is not a finite number")
    return value


def read_currents(text):
    """Lock coarse code, settling step times and the two copy currents at each fine code."""
    lock, steps, currents = None, None, {}
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "lock" and len(words) == 2:
            lock = int(number(words[1], count))
        elif words[0] == "trial" and len(words) == 3:
            number(words[1], count)
            number(words[2], count)
        elif words[0] == "steps" and len(words) == 4:
            steps = tuple(number(word, count) for word in words[1:])
        elif words[0] == "code" and len(words) == 4:
            code = int(number(words[1], count))
            if code in currents:
                raise DacError(f"line {count}: fine code {code} given twice")
            currents[code] = (number(words[2], count), number(words[3], count))
        else:
            raise DacError(f"line {count} not understood: {line!r}")
    if lock is None:
        raise DacError("no lock coarse code")
    if steps is None:
        raise DacError("no settling step times")
    missing = [code for code in range(FINE_CODES) if code not in currents]
    if missing:
        raise DacError(f"no current at fine code {missing[0]}")
    if set(currents) != set(range(FINE_CODES)):
        raise DacError("fine codes outside 0 to 63")
    return lock, steps, [currents[code] for code in range(FINE_CODES)]


def linearity(currents):
    """Worst DNL and INL in LSB (end-point line), the LSB, and whether every step rises."""
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if not lsb > 0:
        raise DacError("the current does not rise from fine 0 to fine 63")
    steps = [high - low for low, high in zip(currents, currents[1:])]
    dnl = max(abs(step / lsb - 1) for step in steps)
    inl = max(abs((current - currents[0]) / lsb - code) for code, current in enumerate(currents))
    return dnl, inl, lsb, all(step > 0 for step in steps)


def read_waves(text):
    """Time, vbn and vbp columns of a wrdata file with vector names."""
    lines = text.splitlines()
    if not lines or lines[0].split() != ["time", "v(vbn)", "v(vbp)"]:
        raise DacError("the settling file has no time, v(vbn), v(vbp) header")
    rows = []
    for count, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != 3:
            raise DacError(f"settling line {count} not understood: {line!r}")
        rows.append(tuple(number(word, count) for word in words))
    if len(rows) < 10:
        raise DacError("the settling run has too few points")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise DacError("time does not increase in the settling run")
    return rows


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            share = (time - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise DacError(f"the settling run ends before {time * 1e9:.3g} ns")


def settle_time(times, values, start, end):
    """Time from start until the node stays within 1% of its step, the step taken from the
    values at start and at end."""
    before = value_at(times, values, start)
    final = value_at(times, values, end)
    band = SETTLE_BAND * abs(final - before)
    if band == 0:
        raise DacError(f"no step at {start * 1e9:.3g} ns")
    last_out = start
    for index, time in enumerate(times):
        if start < time <= end and abs(values[index] - final) > band:
            last_out = time
    if last_out == start:
        return 0.0
    after = next(index for index, time in enumerate(times) if time > last_out)
    # Interpolate the entry into the band between the last point outside and the next point.
    outside, inside = abs(values[after - 1] - final), abs(values[after] - final)
    share = (outside - band) / (outside - inside) if outside > inside else 1.0
    entry = times[after - 1] + share * (times[after] - times[after - 1])
    return entry - start


def figures(currents_text, waves_text):
    lock, (fine_at, coarse_at, end), currents = read_currents(currents_text)
    nfet = [pair[0] for pair in currents]
    pfet = [pair[1] for pair in currents]
    dnl_n, inl_n, lsb_n, rising_n = linearity(nfet)
    dnl_p, inl_p, _, rising_p = linearity(pfet)
    rows = read_waves(waves_text)
    times = [row[0] for row in rows]
    settle = {}
    for name, (start, stop) in (("fine", (fine_at, coarse_at)), ("coarse", (coarse_at, end))):
        settle[name] = max(settle_time(times, [row[column] for row in rows], start, stop) for column in (1, 2))
    return [
        ("dnl_lsb", max(dnl_n, dnl_p)),
        ("inl_lsb", max(inl_n, inl_p)),
        ("unit_na", lsb_n * 1e9),
        ("monotonic", 1 if rising_n and rising_p else 0),
        ("lock_coarse", lock),
        ("settle_fine_ns", settle["fine"] * 1e9),
        ("settle_coarse_ns", settle["coarse"] * 1e9),
    ]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "dac_currents.txt")) as handle:
            currents_text = handle.read()
        with open(os.path.join(folder, "dac_settle.txt")) as handle:
            waves_text = handle.read()
        values = figures(currents_text, waves_text)
    except (OSError, DacError) as error:
        print(f"dac_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
