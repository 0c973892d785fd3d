import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))

import mandl_hop_table as hop_table  # noqa: E402

NANO = 1e9
TAPS = 9  # P0 to P8
FORMAT = 3
CONSTANT_NAMES = ("format", "line_fixed_ns", "line_gain", "base_current", "coarse_weight3", "coarse_weight2",
                  "coarse_weight1", "coarse_weight0", "fine_weight_low", "fine_weight_high", "fine_law_code", "lag_ns",
                  "pd_offset_ps", "pd_window_ps", "bank_lag_ps", "p0_lag_ns", "clock_lag_ns", "flop_ready_ns",
                  "retime_ns", "bias_start_ns", "bias_rise_ns", "dcc_step_share", "dcc_offset_ps", "dcc_window_ps")

# The duty corrector is not fitted yet, so every constants file that the benches write carries these
# plan values: 9 ps a code at the 400 MHz lock (a share of the stage delay D/16 of 156.25 ps), the
# duty flop flipping at T/2, and a 5 ps window.
DUTY_PLAN = {"dcc_step_share": 9.0 / 156.25, "dcc_offset_ps": 0.0, "dcc_window_ps": 5.0}


class FitError(Exception):
    pass


# WRDATA FILES
def read_wrdata(path, signals):
    """Time and the named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise FitError(f"cannot read {path}: {error.strerror}") from None
    names = [name.lower() for name in lines[0].split()] if lines else []
    if not names or names[0] != "time":
        raise FitError(f"{path} has no header that names time first")
    columns = {}
    for signal in signals:
        wanted = (signal.lower(), f"v({signal.lower()})")
        hits = [index for index, name in enumerate(names) if name in wanted]
        if len(hits) != 1:
            raise FitError(f"{path} has {len(hits)} columns for {signal}")
        columns[signal] = hits[0]
    table = {signal: [] for signal in ("time", *signals)}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise FitError(f"{path} line {number} has {len(fields)} fields, the header {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise FitError(f"{path} line {number} is not numbers") from None
        if table["time"] and row[0] < table["time"][-1]:
            raise FitError(f"{path} line {number} goes back in time")
        table["time"].append(row[0])
        for signal, column in columns.items():
            table[signal].append(row[column])
    if len(table["time"]) < 2:
        raise FitError(f"{path} holds no waveform")
    return table


def crossings(times, values, threshold, rising=True):
    """Times at which a waveform crosses the threshold in one direction, interpolated linearly."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before < threshold <= after) if rising else (before > threshold >= after):
            fraction = (threshold - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


# EDGES DOWN THE LINE
def follow_edges(tap_edges, launches):
    """For each launch time, its edge at P0 to P8: each tap's first edge after the tap before it.

    tap_edges holds the edge times of P0 to P8. An edge that has not reached P8 by the end ends the list.
    A cell delay is far under a period, so the next edge down the line is the one that belongs.
    """
    if len(tap_edges) != TAPS:
        raise FitError(f"{len(tap_edges)} taps given, not {TAPS}")
    followed = []
    for launch in launches:
        times, previous = [], launch
        for edges in tap_edges:
            later = [edge for edge in edges if edge > previous]
            if not later:
                return followed
            times.append(later[0])
            previous = later[0]
        followed.append(times)
    return followed


# LINE AND DAC
def fine_weight(constants, coarse):
    return constants["fine_weight_high" if coarse >= constants["fine_law_code"] else "fine_weight_low"]


def code_current(constants, coarse, fine):
    current = constants["base_current"] + fine_weight(constants, coarse) * fine
    for bit in range(4):
        if coarse >> bit & 1:
            current += constants[f"coarse_weight{bit}"]
    return current


def line_delay(constants, coarse, fine):
    return constants["line_fixed_ns"] + constants["line_gain"] / code_current(constants, coarse, fine)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[row]) + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise FitError("the fit's equations are singular: the codes do not set every weight")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    result = [0.0] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][k] * result[k] for k in range(row + 1, size))) / rows[row][row]
    return result


def coarse_current(weights, coarse, fine):
    """Current of a code above the line's base current, in the model's unit."""
    return code_current(dict(weights, base_current=0.0), coarse, fine)


# DAC CURRENTS
def dac_law():
    """The fine law's coarse code and its low level in reference units, from the DAC script."""
    try:
        law = hop_table.load_law()
    except hop_table.LawError as error:
        raise FitError(str(error)) from None
    return law.FINE_LAW_CODE, hop_table.fine_lsb(law, 0)


def check_codes(codes, unknowns):
    if len(codes) < unknowns + 1:
        raise FitError(f"{len(codes)} codes cannot fit {unknowns} constants with a check")
    for coarse, fine in codes:
        if not (0 <= coarse <= 15 and 0 <= fine <= 63):
            raise FitError(f"no DAC code coarse {coarse} fine {fine}")


def fit_dac(currents, law=None):
    """Coarse weights and fine levels from the DAC's output current at each code.

    currents holds (coarse, fine, current in A). I = Ib + sum of w_i c_i + If(c) f is fitted by least
    squares, with If(c) split at the law's code. The model counts current in units of the DAC's low
    fine level over the law's low level, so fine_weight_low is the law's and the rest are measured.
    Returns the weights, one unit in A, the code-0 current in units and the worst residual in low
    fine LSB.
    """
    law_code, low = law or dac_law()
    codes = {(coarse, fine) for coarse, fine, _ in currents}
    check_codes(codes, 7)
    for side, name in ((False, "below"), (True, "from")):
        if len({fine for coarse, fine in codes if (coarse >= law_code) == side}) < 2:
            raise FitError(f"the codes {name} coarse {law_code} hold one fine code, so its fine level is not set")
    for coarse, fine, amperes in currents:
        if not math.isfinite(amperes) or amperes <= 0:
            raise FitError(f"the DAC current at coarse {coarse} fine {fine} is {amperes:g} A")

    def row(coarse, fine):
        high = coarse >= law_code
        return [1.0] + [float(coarse >> bit & 1) for bit in range(4)] + [0.0 if high else fine, fine if high else 0.0]

    size = 7
    normal = [[0.0] * size for _ in range(size)]
    right = [0.0] * size
    for coarse, fine, amperes in currents:
        terms = row(coarse, fine)
        for i in range(size):
            right[i] += terms[i] * amperes
            for j in range(size):
                normal[i][j] += terms[i] * terms[j]
    terms = solve(normal, right)
    if terms[5] <= 0 or terms[6] <= 0:
        raise FitError(f"a fine unit adds {terms[5]:.3g} A below coarse {law_code} and {terms[6]:.3g} A from it up")
    unit = terms[5] / low
    weights = {f"coarse_weight{bit}": terms[1 + bit] / unit for bit in range(4)}
    weights |= {"fine_weight_low": low, "fine_weight_high": terms[6] / unit, "fine_law_code": law_code}
    for bit in range(4):
        if weights[f"coarse_weight{bit}"] <= 0:
            raise FitError(f"coarse bit {bit} adds no current to the DAC")
    base = terms[0] / unit
    worst = max(abs(base + coarse_current(weights, coarse, fine) - amperes / unit) for coarse, fine, amperes in currents)
    return weights, unit, base, worst / low


# LINE FIT
def _fit_at(points, fixed_ns, weights):
    """Gain and base current for a given D0 with the DAC's weights held. 1/(D - D0) is linear in the
    code's current, and is weighted so that the residual it minimises is that of the delay."""
    sums = [[0.0, 0.0], [0.0, 0.0]]
    right = [0.0, 0.0]
    for coarse, fine, delay in points:
        if delay <= fixed_ns:
            return None
        inverse = 1.0 / (delay - fixed_ns)
        terms = (1.0, coarse_current(weights, coarse, fine))
        weight = 1.0 / inverse ** 4
        for i in range(2):
            right[i] += weight * terms[i] * inverse
            for j in range(2):
                sums[i][j] += weight * terms[i] * terms[j]
    offset, slope = solve(sums, right)
    if slope <= 0 or offset <= 0:
        return None
    constants = dict(weights, line_fixed_ns=fixed_ns, line_gain=1.0 / slope, base_current=offset / slope)
    error = math.sqrt(sum((line_delay(constants, c, f) - d) ** 2 for c, f, d in points) / len(points))
    return error, constants


def golden(function, low, high, steps=80):
    ratio = (math.sqrt(5) - 1) / 2
    a, b = low, high
    c, d = b - ratio * (b - a), a + ratio * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc < fd:
            b, d, fd = d, c, fc
            c = b - ratio * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + ratio * (b - a)
            fd = function(d)
    return (a + b) / 2


def fit_line(points, weights):
    """D(c, f) = D0 + K / (I0 + sum of w_i c_i + If(c) f) in ns from (coarse, fine, delay) points.

    weights holds the coarse weights, both fine levels and the law's code, from fit_dac. D0, K and I0
    are fitted, so I0 is the part of the line's current that no code moves.
    """
    check_codes({(coarse, fine) for coarse, fine, _ in points}, 3)
    for coarse, fine, delay in points:
        if not 0 < delay < 1e3:
            raise FitError(f"point coarse {coarse} fine {fine} delay {delay} is out of range")
    shortest = min(delay for _, _, delay in points)

    def error(fixed_ns):
        fitted = _fit_at(points, fixed_ns, weights)
        return fitted[0] if fitted else 1e30

    fixed_ns = golden(error, 0.0, 0.999 * shortest)
    fitted = _fit_at(points, fixed_ns, weights)
    if fitted is None:
        raise FitError("no delay curve of the form D0 + K/I fits the points")
    rms_ns, constants = fitted
    return constants, rms_ns


# CODE-STEP LAG
def fit_lag(samples, constants):
    """Lag of the line current after a code step, from cell delays sampled after steps.

    Each sample is (time after the step, current before, current after, cell delay over its settled value).
    """
    if len(samples) < 4:
        raise FitError(f"{len(samples)} cell delays after a code step cannot fit the lag")
    fixed, gain = constants["line_fixed_ns"], constants["line_gain"]

    def ratio(sample, lag):
        after_step, before, after, _ = sample
        current = after + (before - after) * math.exp(-after_step / lag)
        return (fixed + gain / current) / (fixed + gain / after)

    def error(log_lag):
        lag = math.exp(log_lag)
        return sum((ratio(sample, lag) - sample[3]) ** 2 for sample in samples)

    lag = math.exp(golden(error, math.log(0.005), math.log(50.0)))
    if not 0.006 < lag < 45.0:
        raise FitError(f"the code-step lag fit ran to the end of its range ({lag:.3g} ns)")
    return lag


# BIAS START
def clean_delays(launches, edges):
    """(launch, P0 to P8 delay) of each edge that reached P8 on its own.

    Where a pulse dies in the line, the edge list of its launch runs on into the next pulse, so any
    tap edge claimed by two launches drops both.
    """
    claims = {}
    for taps_at in edges:
        for tap, moment in enumerate(taps_at):
            claims[(tap, moment)] = claims.get((tap, moment), 0) + 1
    return [(launch, taps_at[-1] - taps_at[0]) for launch, taps_at in zip(launches, edges)
            if all(claims[(tap, moment)] == 1 for tap, moment in enumerate(taps_at))]


def settled_value(values):
    """Where a sequence that settles exponentially is heading, from the averages of its last three fifths.

    A tail that moves by less than 0.1%, or by less than half the scatter of its last fifth, has settled.
    Whole fifths are averaged because single edges at ff scatter by up to 12 ps from the time step.
    """
    count = len(values)
    span = max(1, count // 5)
    width = span
    first, middle, last = (sum(values[end - width:end]) / width for end in (count - 2 * span, count - span, count))
    tail = values[count - span:]
    if abs(last - middle) <= max(1e-3 * abs(last), (max(tail) - min(tail)) / 2):
        return last
    ratio = (last - middle) / (middle - first) if middle != first else 0.0
    if not 0.0 < ratio < 0.9:
        raise FitError("the line delay does not settle towards a final value by the end of the bias run")
    return last + (last - middle) * ratio / (1.0 - ratio)


def bias_start(delays, enable_time, fixed):
    """Start and time constant of the line current after en, and the time to settle within 1% in delay.

    The current's share of its final value is (D_final - D0) / (D - D0), which is fitted to
    1 - exp(-(t - en - start) / rise) over the shares from 30% to 99%. Where the delay is still
    moving at the end of the run, its final value is taken from the exponential tail.
    """
    if len(delays) < 10:
        raise FitError(f"only {len(delays)} edges crossed the line after en")
    final = settled_value([delay for _, delay in delays])
    if abs(delays[-1][1] - final) > 0.02 * final:
        raise FitError("the line delay is not within 2% of its final value by the end of the bias run")
    outside = [launch for launch, delay in delays if abs(delay - final) > 0.01 * final]
    settled = (outside[-1] if outside else delays[0][0]) - enable_time
    points = []
    for launch, delay in delays:
        if delay <= fixed:
            raise FitError(f"a delay of {delay:g} s is under the line's fixed part")
        share = (final - fixed) / (delay - fixed)
        if 0.3 <= share <= 0.99:
            points.append((launch - enable_time, math.log(1.0 - share)))
    if len(points) < 3:
        raise FitError(f"{len(points)} edges crossed the line while its current rose, too few to fit its rise")
    count = len(points)
    mean_t = sum(t for t, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((t - mean_t) ** 2 for t, _ in points)
    slope = sum((t - mean_t) * (y - mean_y) for t, y in points) / spread if spread > 0 else 0.0
    if slope >= 0:
        raise FitError("the line current does not rise towards its final value after en")
    rise = -1.0 / slope
    start = max(0.0, mean_t + mean_y * rise)
    return start, rise, settled


# DETECTOR
def detector_flip(decisions):
    """Offset and window of a decision against skew.

    decisions holds (skew in ps, decision), where the decision is 1 for p8 high at the p0 edge, 0 for low
    and None where the output had not resolved. The detector must read 1 for early p8 and 0 for late.
    The window covers every skew between the last clean 1 and the first clean 0.
    """
    ordered = sorted(decisions)
    if len(ordered) < 3:
        raise FitError("too few detector runs")
    if ordered[0][1] != 1 or ordered[-1][1] != 0:
        raise FitError("the detector does not read early p8 as high and late p8 as low at the ends of the sweep")
    last_high = max(skew for skew, decision in ordered if decision == 1)
    first_low = min(skew for skew, decision in ordered if decision == 0)
    if first_low < last_high:
        lows = [skew for skew, decision in ordered if decision == 0]
        raise FitError(f"the detector reads low at {lows[0]:g} ps and high again at {last_high:g} ps")
    return (last_high + first_low) / 2, first_low - last_high


def combine_flips(flips):
    """One offset and window that cover every (offset, window) given."""
    if not flips:
        raise FitError("no detector flip to combine")
    low = min(offset - window / 2 for offset, window in flips)
    high = max(offset + window / 2 for offset, window in flips)
    return (low + high) / 2, high - low


# PARAMETER FILE
def write_constants(constants, path, comments=()):
    missing = [name for name in CONSTANT_NAMES if name not in constants]
    if missing:
        raise FitError(f"no value for {', '.join(missing)}")
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {(FORMAT if name == 'format' else constants[name]):.9g}" for name in CONSTANT_NAMES]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_constants(text):
    constants = {}
    for number, line in enumerate(text.split("\n"), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2 or words[0] not in CONSTANT_NAMES:
            raise FitError(f"constants line {number} not understood: {line!r}")
        if words[0] in constants:
            raise FitError(f"constants give {words[0]} twice")
        try:
            constants[words[0]] = float(words[1])
        except ValueError:
            raise FitError(f"constants line {number} holds no number: {line!r}") from None
    missing = [name for name in CONSTANT_NAMES if name not in constants]
    if missing:
        raise FitError(f"constants give no {', '.join(missing)}")
    if constants["format"] != FORMAT:
        raise FitError(f"constants are of format {constants['format']:g}, not {FORMAT}")
    return constants


# MODEL RUN
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)$")
SWEEP_LINE = re.compile(r"^lock at ([0-9.]+) MHz after ([0-9.]+) us$")


def model_figures(text, wanted):
    """The named figures of a model run, each printed once, and its assertion count."""
    found = {}
    for line in text.split("\n"):
        match = FIGURE.match(line.strip())
        if match:
            if match[1] in found:
                raise FitError(f"the model printed {match[1]} twice")
            found[match[1]] = float(match[2])
    missing = [name for name in wanted if name not in found]
    if missing:
        raise FitError(f"the model printed no {', '.join(missing)}")
    return {name: found[name] for name in wanted}


def lock_sweep(text):
    """{frequency in MHz: lock time in us} from the model's sweep lines."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("lock at "):
            continue
        match = SWEEP_LINE.match(line.strip())
        if not match:
            raise FitError(f"sweep line not understood: {line!r}")
        frequency = float(match[1])
        if frequency in found:
            raise FitError(f"the model gave {frequency:g} MHz twice")
        found[frequency] = float(match[2])
    if not found:
        raise FitError("the model printed no lock times of its sweep")
    return found


# DUTY SETTLING
# The four cases of the duty settling row, each as (MHz, percent), and their lines in the model's output
DUTY_CASES = ((400, 40), (400, 60), (200, 45), (200, 55))
DUTY_LINE = re.compile(r"^duty at (\d+) MHz and (\d+)%: (?:settled ([0-9]+\.[0-9]+) us after lock, code (\d+)|"
                       r"not settled, (.+))$")
DUTY_WORST = re.compile(r"^duty_settle_us(?: = ([0-9]+\.[0-9]+)| not given, as a case did not settle)$")


def duty_cases(text):
    """{(MHz, percent): (settling time in us, code), or None with the reason} for the four duty cases."""
    found = {}
    for line in text.split("\n"):
        if not line.startswith("duty at "):
            continue
        match = DUTY_LINE.match(line.strip())
        if not match:
            raise FitError(f"duty case line not understood: {line!r}")
        case = (int(match[1]), int(match[2]))
        if case not in DUTY_CASES:
            raise FitError(f"the model ran a duty case at {case[0]} MHz and {case[1]}%, not one of the row's")
        if case in found:
            raise FitError(f"the model gave the duty case at {case[0]} MHz and {case[1]}% twice")
        found[case] = (float(match[3]), int(match[4])) if match[3] else (None, match[5])
    missing = [f"{mhz} MHz and {percent}%" for mhz, percent in DUTY_CASES if (mhz, percent) not in found]
    if missing:
        raise FitError(f"the model printed no duty case at {', '.join(missing)}")
    return {case: found[case] for case in DUTY_CASES}


def duty_settle(text):
    """The worst settling time of the four duty cases in us, or None when a case did not settle.

    The model's own duty_settle_us line must agree: the worst when every case settled, and its
    "not given" line otherwise.
    """
    cases = duty_cases(text)
    times = [value for value, _ in cases.values()]
    worst = None if None in times else max(times)
    lines = [line.strip() for line in text.split("\n") if line.startswith("duty_settle_us")]
    if len(lines) != 1:
        raise FitError(f"the model printed {len(lines)} duty_settle_us lines, not one")
    match = DUTY_WORST.match(lines[0])
    if not match:
        raise FitError(f"duty_settle_us line not understood: {lines[0]!r}")
    given = float(match[1]) if match[1] else None
    if given != worst:
        raise FitError(f"the model's duty_settle_us ({lines[0]!r}) is not the worst of its cases ({worst})")
    return worst


# STEP RESPONSE
STEP_LINE = re.compile(r"^cycle (\d+) error_ps (-?[0-9.]+) coarse (\d+) units (\d+) locked ([01])$")
HELD_CYCLES = 12    # reference cycles before the first tracking step that give the initial step
AVERAGE_CYCLES = 8  # two clk_logic cycles, over which a dither between two codes cancels


def step_trace(text):
    """(P8 error in ps, coarse, units) for each reference cycle, from the step model's cycle lines."""
    trace = []
    for line in text.split("\n"):
        if not line.startswith("cycle "):
            continue
        match = STEP_LINE.match(line.strip())
        if not match:
            raise FitError(f"step line not understood: {line!r}")
        if int(match[1]) != len(trace):
            raise FitError(f"step line {match[1]} out of order")
        trace.append((float(match[2]), int(match[3]), int(match[4])))
    if not trace:
        raise FitError("the step model printed no cycles")
    return trace


def loop_trace(p0_edges, p8_edges, code_at, start):
    """(P8 error in ps, coarse, units) at each P0 edge from start, the error against the nearest P8 edge.

    code_at gives the DAC code at a time.
    """
    trace = []
    for edge in (t for t in p0_edges if t >= start):
        nearest = min(p8_edges, key=lambda t: abs(t - edge), default=None)
        if nearest is None:
            raise FitError("no P8 edge in the loop run")
        trace.append(((nearest - edge) * 1e12, *code_at(edge)))
    return trace


def from_preset(trace, coarse, units):
    """The trace from the first cycle with the preset on the DAC."""
    start = next((index for index, (_, *code) in enumerate(trace) if code == [coarse, units]), None)
    if start is None:
        raise FitError(f"the preset {coarse}/{units} never reached the DAC")
    return trace[start:]


def first_move(trace):
    """Index of the first cycle whose code differs from the preset's."""
    moved = next((index for index, (_, coarse, units) in enumerate(trace) if (coarse, units) != trace[0][1:]), None)
    if moved is None:
        raise FitError("the code never moved from the preset")
    return moved


def after_first_step(trace):
    """The initial step and the errors from the first tracking step on.

    The trace starts with the preset held on the DAC. The step is the median error over the
    HELD_CYCLES before the code first moves, and the errors run from the cycle where it moved.
    """
    moved = first_move(trace)
    if moved < HELD_CYCLES:
        raise FitError(f"the preset was held for {moved} cycles, under {HELD_CYCLES}")
    held = sorted(error for error, _, _ in trace[moved - HELD_CYCLES:moved])
    return held[len(held) // 2], [error for error, _, _ in trace[moved:]]


# Codes in order: 64 levels a band, so every code has a level of its own and a hop moves the level
# the hop's way, whatever the hop table makes of the current.
UNITS_PER_COARSE = 64
SETTLED_CYCLES = 32  # at the end of a run, within two adjacent codes


def level(entry):
    _, coarse, units = entry
    return coarse * UNITS_PER_COARSE + units


def code_name(entry):
    return f"{entry[1]}/{entry[2]}"


def first_reversal(trace):
    """Index of the first cycle whose code moved against the direction of the code's first move."""
    direction = 0
    for index in range(1, len(trace)):
        change = level(trace[index]) - level(trace[index - 1])
        if change == 0:
            continue
        if direction == 0:
            direction = 1 if change > 0 else -1
        elif (change > 0) != (direction > 0):
            return index
    raise FitError("the code never reversed")


def check_settled(trace):
    """Fails unless the last SETTLED_CYCLES of a trace dither between two adjacent codes of one band at most."""
    if len(trace) < SETTLED_CYCLES:
        raise FitError(f"the trace holds {len(trace)} cycles, under {SETTLED_CYCLES}")
    tail = trace[-SETTLED_CYCLES:]
    bands = sorted({coarse for _, coarse, _ in tail})
    if len(bands) > 1:
        raise FitError(f"the code had not settled: its last {SETTLED_CYCLES} cycles visit coarse {bands[0]} to {bands[-1]}")
    units = {entry[2] for entry in tail}
    if max(units) - min(units) > 1:
        raise FitError(f"the code had not settled: its last {SETTLED_CYCLES} cycles span {max(units) - min(units) + 1} fine codes")


def reach(trace):
    """Fine codes from the preset to the code that the first reversal turns back from, a hop counting as
    one. The trace starts at the preset, and an overshoot past lock shows as a longer reach."""
    moves = 0
    for before, after in zip(trace[:first_reversal(trace) - 1], trace[1:first_reversal(trace)]):
        moves += abs(after[2] - before[2]) if after[1] == before[1] else abs(after[1] - before[1])
    return moves


def step_error(transistor, model, step):
    """Largest gap between the model's and the transistors' settling of the P8 error, in percent of the step.

    Both hold one error a reference cycle from the first tracking step. Errors are averaged over
    AVERAGE_CYCLES, and the transistor run sets the length.
    """
    if abs(step) < 1.0:
        raise FitError(f"an initial step of {step:.2f} ps is no step")
    if len(transistor) < 4 * AVERAGE_CYCLES:
        raise FitError(f"the transistor run holds {len(transistor)} cycles after its first step, too few")
    if len(model) < len(transistor):
        raise FitError(f"the model ran {len(model)} cycles after its first step, the transistors {len(transistor)}")
    gaps = []
    for first in range(0, len(transistor) - AVERAGE_CYCLES + 1, AVERAGE_CYCLES):
        span = slice(first, first + AVERAGE_CYCLES)
        gaps.append(abs(sum(model[span]) - sum(transistor[span])) / AVERAGE_CYCLES)
    return 100.0 * max(gaps) / abs(step)
