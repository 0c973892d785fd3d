#!/usr/bin/env python3
import argparse
import datetime
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import line_figures  # noqa: E402
import loop_figures  # noqa: E402

COARSE_CODES = 16
COARSE_UNITS = 24  # fine units in one coarse step
CODE_SIGNALS = ("coarse3", "coarse2", "coarse1", "coarse0", "units")  # units is the sum of the 63 unit levels
FINE_UNITS = 63
LOCK_FLAG = "locked"
CORNER_STYLES = {"tt": ("tab:blue", "o"), "ss": ("tab:red", "s"), "ff": ("tab:green", "^")}
FREQUENCIES_MHZ = (400, 200)
SOURCE = "Line extracted from its layout (Magic, capacitance only), other blocks on the schematic"
BUDGET_SOURCE = ("Estimate from simulated sensitivities and device noise, not from a noisy transient.\n"
                 "Charge kicks on the extracted line with the other blocks on the schematic, .noise of the schematic blocks")
BUDGET_BAND = (1e5, 2e8)
SOURCE_STYLES = {"inbuf": "tab:olive", "cell": "tab:blue", "tapbuf": "tab:cyan", "bias": "tab:red", "dac": "tab:orange",
                 "total": "black"}
SIZE = (6.4, 4.0)  # inches at 100 dpi
PICO = 1e12


class PlotError(Exception):
    pass


def describe(path):
    path = Path(path).resolve()
    try:
        name = path.relative_to(ROOT)
    except ValueError:
        name = path
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return f"{name} ({stamp:%Y-%m-%d %H:%M} UTC)"


# LINE TABLES
def read_line_table(path):
    """Single-edge delays, the lock code and its delay on the running clock."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    try:
        table = line_figures.read_table(text)
    except line_figures.TableError as error:
        raise PlotError(f"{path}: {error}")
    delays, lock = table.edge, table.lock
    if lock is None:
        raise PlotError(f"{path}: no lock code")

    # Every coarse code at the band fines must be there, so a cut-short run is not drawn.
    for coarse in range(COARSE_CODES):
        for fine in line_figures.BAND_FINES:
            if (coarse, fine) not in delays:
                raise PlotError(f"{path}: no delay for coarse {coarse} fine {fine}")
    if table.clock.get(lock, line_figures.LONG) == line_figures.LONG:
        raise PlotError(f"{path}: no running-clock delay for the lock code {lock[0]}/{lock[1]}")
    return delays, lock, table.clock[lock]


def units(coarse, fine):
    return COARSE_UNITS * coarse + fine


def tuning_bands(delays):
    """Points of each coarse band as (units, delay in ns), in fine order."""
    bands = {}
    for (coarse, fine), delay in sorted(delays.items()):
        bands.setdefault(coarse, []).append((units(coarse, fine), delay / 1000))
    return bands


def corner_paths(pairs):
    paths = {}
    for pair in pairs:
        corner, separator, path = pair.partition("=")
        if not separator or not corner or not path:
            raise PlotError(f"--line wants CORNER=PATH, not {pair!r}")
        if corner in paths:
            raise PlotError(f"corner {corner} given twice")
        paths[corner] = path
    return paths


def range_limits(path):
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}")
    rows = {row.get("name"): row for row in limits.get("spec", [])}
    try:
        return rows["range_fast_end"]["max"] / 1000, rows["range_slow_end"]["min"] / 1000
    except (KeyError, TypeError):
        raise PlotError(f"{path} has no max of range_fast_end or min of range_slow_end")


# LOOP RUN
def read_codes(path, vdd):
    """Code word and lock flag at each change, as (time, coarse, fine, locked)."""
    signals = CODE_SIGNALS + (LOCK_FLAG,)
    steps = []
    previous = None
    try:
        for number, previous, levels in loop_figures.wrdata_rows(path, signals):
            # A level far off both rails means a wrong column or a wrong supply. The units
            # column sums 63 lines, each with its own overshoot.
            for name, value in zip(signals, levels):
                lines = FINE_UNITS if name == "units" else 1
                if not -0.2 * lines * vdd <= value <= 1.2 * lines * vdd:
                    raise PlotError(f"{path} line {number}: {name} at {value:g} V is no logic level for {vdd} V")
            bits = [value > vdd / 2 for value in levels[0:4]]
            coarse = sum(bit << shift for bit, shift in zip(bits, (3, 2, 1, 0)))
            fine = min(max(round(levels[4] / vdd), 0), FINE_UNITS)
            state = (coarse, fine, levels[5] > vdd / 2)
            if not steps or steps[-1][1:] != state:
                steps.append((previous,) + state)
    except loop_figures.MeasureError as error:
        raise PlotError(f"{path}: {error}")

    if previous is None or previous == steps[0][0]:
        raise PlotError(f"{path} has fewer than 2 data rows")
    steps.append((previous,) + steps[-1][1:])
    return steps


def p8_errors(edges, end):
    """Each P8 rising edge against the nearest P0 rising edge, as (time, error in s)."""
    tap0, tap8 = edges["p0"], edges["p8"]
    if len(tap0) < 2:
        raise PlotError(f"{len(tap0)} P0 rising edges, at least 2 needed")
    period = (tap0[-1] - tap0[0]) / (len(tap0) - 1)

    # Edges within a quarter period of either end of P0 may have lost their partner.
    errors = [(time, time - loop_figures.nearest(tap0, time)) for time in tap8
              if tap0[0] - period / 4 <= time <= end - period / 4]
    if not errors:
        raise PlotError("no P8 rising edge beside the P0 edges")
    return errors


def read_errors(path, vdd):
    try:
        edges, end = loop_figures.read_edges(path, vdd / 2)
    except loop_figures.MeasureError as error:
        raise PlotError(f"{path}: {error}")
    return p8_errors(edges, end)


def read_lock_time(path):
    """lock_at from the bench's log, or None when the measure failed because the loop did not lock."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    found = None
    for line in text.splitlines():
        name, separator, value = line.partition("=")
        if separator and name.strip() == "lock_at":
            word = value.split()[0] if value.split() else ""
            if word == "failed":
                found = None
            else:
                try:
                    found = float(word)
                except ValueError:
                    raise PlotError(f"{path}: lock_at is {word!r}")
            break
    else:
        raise PlotError(f"{path} has no lock_at line")
    return found


# DRAWING
# PHASE NOISE TABLE
def read_phase_noise(path):
    """Offsets in Hz and the phase noise of each source in dBc/Hz, from the budget bench's table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    rows = [line.split() for line in text.split("\n") if line.strip() and not line.startswith("#")]
    if not rows or rows[0][0] != "offset_hz" or "total" not in rows[0]:
        raise PlotError(f"{path}: no offset_hz header with a total column")
    names = rows[0][1:]
    offsets, curves = [], {name: [] for name in names}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names) + 1:
            raise PlotError(f"{path}: row {number} has {len(row)} fields, not {len(names) + 1}")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise PlotError(f"{path}: row {number} holds a field that is no number")
        if offsets and values[0] <= offsets[-1]:
            raise PlotError(f"{path}: offsets do not rise at row {number}")
        offsets.append(values[0])
        for name, value in zip(names, values[1:]):
            curves[name].append(value)
    if len(offsets) < 2:
        raise PlotError(f"{path}: fewer than two offsets")
    return offsets, curves


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def caption(figure, lines):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.25", va="bottom", ha="left")


def save(figure, out, description):
    figure.savefig(out, dpi=100, metadata={"Software": "doc/plots.py", "Description": description})


def draw_tuning(tables, limits, out, runs):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)

    for corner, (delays, lock, lock_delay) in tables.items():
        color, marker = CORNER_STYLES.get(corner, ("black", "x"))
        for index, points in enumerate(tuning_bands(delays).values()):
            x, y = zip(*points)
            axes.plot(x, y, color=color, marker=marker, markersize=3, linewidth=0.8,
                      label=corner if index == 0 else None)
        axes.plot(units(*lock), lock_delay / 1000, color=color, marker="*", markersize=11,
                  markeredgecolor="black", markeredgewidth=0.5, linestyle="none")

    # Line labels sit in the right margin, so they never cover a curve.
    margin = axes.get_yaxis_transform()
    for frequency in FREQUENCIES_MHZ:
        period = 1000 / frequency
        axes.axhline(period, color="0.35", linestyle="--", linewidth=0.8)
        axes.text(1.01, period, f"{frequency} MHz", transform=margin, va="center", fontsize=7, color="0.35")
    for limit in limits:
        axes.axhline(limit, color="tab:purple", linestyle=":", linewidth=1.0)
        axes.text(1.01, limit, f"limit {limit:g} ns", transform=margin, va="center", fontsize=7,
                  color="tab:purple")

    axes.set_xlim(-8, COARSE_UNITS * (COARSE_CODES - 1) + 63 + 8)
    axes.set_xlabel("DAC code, 24 x coarse + fine (fine units)")
    axes.set_ylabel("Line delay P0 to P8 (ns)")
    axes.set_title("Line delay from single edges (stars: 400 MHz lock on a running clock)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="upper right")
    lines = [f"{SOURCE}.", "signoff sim signoff/mandl.toml line, one run per corner:"]
    lines += [f"  {corner}: {run}" for corner, run in runs.items()]
    lines.append("Drawn by doc/plots.py.")
    figure.subplots_adjust(left=0.09, right=0.84, top=0.93, bottom=0.12 + 0.03 * len(lines))
    caption(figure, lines)
    save(figure, out, "Line delay against DAC code, from the line bench on the extracted line")
    plt.close(figure)


def draw_lock(errors, steps, lock_time, out, runs):
    plt = pyplot()
    if steps is not None:
        figure, (code_axes, error_axes) = plt.subplots(2, 1, sharex=True, figsize=SIZE,
                                                       gridspec_kw={"height_ratios": [1, 1.3]})
    else:
        figure, error_axes = plt.subplots(figsize=SIZE)
        code_axes = None

    micro = 1e6
    if code_axes is not None:
        times = [step[0] * micro for step in steps]
        codes = [units(step[1], step[2]) for step in steps]
        code_axes.step(times, codes, where="post", color="tab:blue", linewidth=1.0)
        code_axes.set_ylabel("Code (fine units)", fontsize=8)
        flag = code_axes.twinx()
        flag.step(times, [int(step[3]) for step in steps], where="post", color="tab:orange", linewidth=1.0)
        flag.set_ylim(-0.1, 1.6)
        flag.set_yticks([0, 1])
        flag.set_ylabel("locked", fontsize=8, color="tab:orange")
        code_axes.set_title("Whole transistor loop at tt: DAC code, lock flag and P8 error", fontsize=10)
        code_axes.grid(True, linewidth=0.3)
    else:
        error_axes.set_title("Whole transistor loop at tt: P8 error against the nearest P0 edge", fontsize=10)

    x, y = zip(*errors)
    error_axes.plot([time * micro for time in x], [error * PICO for error in y], ".", markersize=1.5,
                    color="tab:green")
    error_axes.axhline(0, color="0.35", linewidth=0.6)
    if lock_time is not None:
        for axes in (code_axes, error_axes):
            if axes is not None:
                axes.axvline(lock_time * micro, color="tab:orange", linestyle="--", linewidth=0.8)
        error_axes.text(lock_time * micro, error_axes.get_ylim()[1], " lock_at", va="top", fontsize=7,
                        color="tab:orange")
    error_axes.set_xlabel("Time (us)")
    error_axes.set_ylabel("P8 error (ps)", fontsize=8)
    error_axes.grid(True, linewidth=0.3)

    lines = [f"{SOURCE}.", "signoff sim signoff/mandl.toml loop_full --corner tt:"]
    lines += [f"  {run}" for run in runs]
    if steps is None:
        lines.append("This run wrote no loop_codes.txt, so the code panel and lock flag are not drawn.")
    lines.append("Drawn by doc/plots.py.")
    figure.subplots_adjust(left=0.1, right=0.9, top=0.93, bottom=0.12 + 0.03 * len(lines))
    caption(figure, lines)
    save(figure, out, "Closed loop lock transient at tt, from the whole transistor loop with the extracted line")
    plt.close(figure)


def draw_phase_noise(offsets, curves, corner, rms_ps, out, run):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for name, values in curves.items():
        points = [(offset, value) for offset, value in zip(offsets, values) if value > -400]
        if points:
            x, y = zip(*points)
            axes.semilogx(x, y, color=SOURCE_STYLES.get(name, "0.5"), linewidth=1.8 if name == "total" else 1.0,
                          label=name)
    axes.set_xlim(*BUDGET_BAND)
    axes.set_xlabel("Offset from 400 MHz (Hz)")
    axes.set_ylabel("Phase noise of P8 (dBc/Hz)")
    title = f"Phase noise of P8 by source at {corner}, 100 kHz to 200 MHz"
    if rms_ps is not None:
        title += f": {rms_ps:.2f} ps rms"
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    lines = [f"{BUDGET_SOURCE}.", f"signoff sim signoff/mandl.toml budget --corner {corner}:", f"  {run}",
             "Drawn by doc/plots.py."]
    figure.subplots_adjust(left=0.13, right=0.96, top=0.93, bottom=0.15 + 0.03 * len(lines))
    caption(figure, lines)
    save(figure, out, "Phase noise of P8 by source, an estimate from the budget bench")
    plt.close(figure)


# COMMAND LINE
def tuning(arguments):
    paths = corner_paths(arguments.line)
    tables = {corner: read_line_table(path) for corner, path in paths.items()}
    limits = range_limits(arguments.limits)
    draw_tuning(tables, limits, arguments.out, {corner: describe(path) for corner, path in paths.items()})


def lock(arguments):
    if not arguments.vdd > 0:
        raise PlotError(f"supply {arguments.vdd} V is not a positive voltage")
    errors = read_errors(arguments.taps, arguments.vdd)
    runs = [describe(arguments.taps)]
    steps = None
    if arguments.codes:
        steps = read_codes(arguments.codes, arguments.vdd)
        runs.append(describe(arguments.codes))
    lock_time = None
    if arguments.log:
        lock_time = read_lock_time(arguments.log)
        runs.append(describe(arguments.log) + (", no lock" if lock_time is None else f", lock_at {lock_time * 1e6:.3f} us"))
    draw_lock(errors, steps, lock_time, arguments.out, runs)


def read_rms(path):
    """rj_rms_ps from a run log, or None when the log has none."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}")
    found = re.findall(r"(?m)^rj_rms_ps = (\S+)$", text)
    if len(found) > 1:
        raise PlotError(f"{path}: rj_rms_ps printed {len(found)} times")
    try:
        return float(found[0]) if found else None
    except ValueError:
        raise PlotError(f"{path}: rj_rms_ps is no number")


def phase(arguments):
    offsets, curves = read_phase_noise(arguments.table)
    rms_ps = read_rms(arguments.log) if arguments.log else None
    draw_phase_noise(offsets, curves, arguments.corner, rms_ps, arguments.out, describe(arguments.table))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the line and loop benches.")
    commands = parser.add_subparsers(dest="command", required=True)

    line = commands.add_parser("tuning", help="line delay against DAC code")
    line.add_argument("--line", action="append", required=True, metavar="CORNER=PATH",
                      help="line_delays.txt of one corner, once per corner")
    line.add_argument("--limits", default=str(ROOT / "signoff" / "mandl.limits.toml"))
    line.add_argument("--out", required=True)
    line.set_defaults(run=tuning)

    loop = commands.add_parser("lock", help="closed loop transient")
    loop.add_argument("--taps", required=True, help="loop_taps.txt")
    loop.add_argument("--codes", help="loop_codes.txt")
    loop.add_argument("--log", help="run.log, for lock_at")
    loop.add_argument("--vdd", type=float, required=True)
    loop.add_argument("--out", required=True)
    loop.set_defaults(run=lock)

    noise = commands.add_parser("phase", help="phase noise of P8 by source")
    noise.add_argument("--table", required=True, help="phase_noise.txt of the budget bench")
    noise.add_argument("--log", help="the run's command.log, for rj_rms_ps")
    noise.add_argument("--corner", required=True)
    noise.add_argument("--out", required=True)
    noise.set_defaults(run=phase)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
