#!/usr/bin/env python3
import os
import sys

COLUMNS = ("time", "iref_a", "iref_b", "iref_c", "supply_a", "supply_c", "en_c", "vbn_c", "vbp_c")
SETTLING = ("iref_c", "vbn_c", "vbp_c")
FINAL_WINDOW = 50e-9   # averaged at the end of the run, against the solver's ripple
SETTLE_BAND = 0.01
LEAST_CURRENT = 1e-9   # below this the copy counts as not running
LEAST_AFTER_EDGE = 1e-6
OFF_LEAD = 100e-9       # off current is read this long before the en edge, clear of its coupling
COLD_TEMP = -40
HOT_TEMP = 105


class MeasureError(Exception):
    pass


def read_fields(path):
    try:
        with open(path) as handle:
            return [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")


def read_waves(path):
    lines = read_fields(path)
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = lines[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path} lacks the columns {', '.join(missing)}")

    waves = {name: [] for name in COLUMNS}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
        for name in COLUMNS:
            value = values[header.index(name)]
            if value != value:
                raise MeasureError(f"{path} line {number} holds nan in {name}")
            waves[name].append(value)

    time = waves["time"]
    if len(time) < 3:
        raise MeasureError(f"{path} holds fewer than 3 samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path} has time going backwards")
    return waves


def read_temperatures(path):
    lines = read_fields(path)
    if not lines or lines[0] != ["temp", "iref_a"]:
        raise MeasureError(f"{path} does not begin with the header 'temp iref_a'")

    currents = {}
    for number, fields in enumerate(lines[1:], start=2):
        try:
            temp, current = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a temperature and a current")
        if current != current or temp in currents:
            raise MeasureError(f"{path} line {number} holds nan or a repeated temperature")
        currents[temp] = current
    if sorted(currents) != [COLD_TEMP, HOT_TEMP]:
        raise MeasureError(f"{path} holds the temperatures {sorted(currents)}, "
                           f"not {COLD_TEMP} and {HOT_TEMP}")
    return currents


def temperature_figures(currents):
    cold, hot = currents[COLD_TEMP], currents[HOT_TEMP]
    if min(cold, hot) < LEAST_CURRENT:
        raise MeasureError(f"copy a carries {cold:.3e} A at {COLD_TEMP} C and {hot:.3e} A at "
                           f"{HOT_TEMP} C, so it is not running at both")
    return {"iref_cold_ua": cold * 1e6, "iref_hot_ua": hot * 1e6, "iref_hot_cold_ratio": hot / cold}


def final_value(time, values):
    start = time[-1] - FINAL_WINDOW
    tail = [value for moment, value in zip(time, values) if moment >= start]
    return sum(tail) / len(tail)


def value_before(time, values, moment):
    before = [value for instant, value in zip(time, values) if instant < moment]
    if not before:
        raise MeasureError("no sample before the en edge")
    return before[-1]


def rising_edge(time, values, level):
    rises = []
    for index in range(1, len(time)):
        if values[index - 1] < level <= values[index]:
            step = (level - values[index - 1]) / (values[index] - values[index - 1])
            rises.append(time[index - 1] + step * (time[index] - time[index - 1]))
    falls = sum(1 for index in range(1, len(time)) if values[index - 1] >= level > values[index])
    if len(rises) != 1 or falls:
        raise MeasureError(f"en_c must rise exactly once through {level:g} V and never fall "
                           f"(rises {len(rises)}, falls {falls})")
    return rises[0]


def settle_time(time, values, start, final, name):
    band = SETTLE_BAND * abs(final)
    last_out = None
    for index, (moment, value) in enumerate(zip(time, values)):
        if moment >= start and abs(value - final) > band:
            last_out = index
    if last_out is None:
        return 0.0
    if last_out == len(time) - 1:
        raise MeasureError(f"{name} is still outside its 1% band at the end of the run")
    return time[last_out + 1] - start


def slowest_settle(waves, start):
    time = waves["time"]
    return max(settle_time(time, waves[name], start, final_value(time, waves[name]), name)
               for name in SETTLING)


def measure(waves, vdd):
    time = waves["time"]
    figures = {}

    # OPERATING POINT
    operating = final_value(time, waves["iref_a"])
    if operating < LEAST_CURRENT:
        raise MeasureError(f"copy a carries {operating:.3e} A, so there is no operating point")
    figures["iref_ua"] = operating * 1e6
    figures["supply_ua"] = final_value(time, waves["supply_a"]) * 1e6

    # SUPPLY RAMP
    figures["start_ratio"] = final_value(time, waves["iref_b"]) / operating

    # EN EDGE
    edge = rising_edge(time, waves["en_c"], vdd / 2)
    if time[-1] - edge < LEAST_AFTER_EDGE:
        raise MeasureError(f"the run ends {(time[-1] - edge) * 1e9:.0f} ns after the en edge")
    figures["off_supply_ua"] = value_before(time, waves["supply_c"], edge - OFF_LEAD) * 1e6
    enabled = final_value(time, waves["iref_c"])
    figures["en_start_ratio"] = enabled / operating
    if enabled < 0.5 * operating:
        return figures, "copy c did not start after the en edge, so en_settle_ns has no value"
    figures["en_settle_ns"] = slowest_settle(waves, edge) * 1e9
    return figures, None


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDD is not set to a number")
        return 1
    try:
        figures, failure = measure(read_waves(os.path.join(folder, "bias_waves.txt")), vdd)
        figures.update(temperature_figures(read_temperatures(os.path.join(folder, "bias_temperature.txt"))))
    except MeasureError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if failure:
        print(f"error: {failure}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
