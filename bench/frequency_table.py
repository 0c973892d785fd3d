#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

FREQUENCIES_MHZ = (200, 250, 300, 350, 400)
COLUMNS = (
    ("Lock code", "{lock_coarse:.0f}/{lock_fine:.0f}"),
    ("Fine step at the lock code", "{fine_step_ps:.2f} ps"),
    ("Fine step within four codes", "{fine_step_least_ps:.2f} to {fine_step_largest_ps:.2f} ps"),
    ("Static phase error", "{phase_error_signed_ps:.2f} ps"),
    ("Dither, peak to peak", "{dither_pp_ps:.2f} ps"),
    ("Codes after lock", "{visited_codes:.0f}"),
    ("Lock after preset", "{lock_after_preset_us:.3f} us"),
)
NAMES = ("lock_coarse", "lock_fine", "fine_step_ps", "fine_step_least_ps", "fine_step_largest_ps",
         "phase_error_signed_ps", "dither_pp_ps", "visited_codes", "lock_after_preset_us", "assertions")
FIGURE = re.compile(r"^(\w+)_(\d+)mhz\s*=\s*(\S+)\s*$")


class TableError(Exception):
    pass


def read_figures(path):
    """{mhz: {name: value}} from a run's 'name_NNNmhz = value' lines, each given once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot open {path}: {error.strerror}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, mhz = match[1], int(match[2])
        try:
            value = float(match[3])
        except ValueError:
            raise TableError(f"{name} at {mhz} MHz in {path} is not a number: {match[3]!r}")
        if not math.isfinite(value):
            raise TableError(f"{name} at {mhz} MHz in {path} is not finite")
        if name in figures.setdefault(mhz, {}):
            raise TableError(f"{name} at {mhz} MHz is given twice in {path}")
        figures[mhz][name] = value
    for mhz in FREQUENCIES_MHZ:
        missing = [name for name in NAMES if name not in figures.get(mhz, {})]
        if missing:
            raise TableError(f"{path} gives no {', '.join(missing)} at {mhz} MHz")
        if figures[mhz]["assertions"] != 0:
            raise TableError(f"{figures[mhz]['assertions']:.0f} model assertions fired at {mhz} MHz in {path}")
    return figures


def table(runs):
    """One markdown table a quantity, frequency down and corner across."""
    corners = list(runs)
    lines = []
    for title, pattern in COLUMNS:
        lines += [f"### {title}", "", "| Frequency | " + " | ".join(corners) + " |",
                  "|---|" + "---|" * len(corners)]
        for mhz in FREQUENCIES_MHZ:
            cells = [pattern.format(**runs[corner][mhz]) for corner in corners]
            lines.append(f"| {mhz} MHz | " + " | ".join(cells) + " |")
        lines.append("")
    return "\n".join(lines)


def corner_run(text):
    corner, equals, path = text.partition("=")
    if not equals or not corner or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not CORNER=LOG")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Table of the model's figures across 200 to 400 MHz at each corner.")
    parser.add_argument("--run", type=corner_run, action="append", required=True, help="CORNER=command.log of its run")
    parser.add_argument("--out", required=True, help="markdown file to write")
    arguments = parser.parse_args(argv)
    try:
        runs = {corner: read_figures(path) for corner, path in arguments.run}
    except TableError as error:
        print(f"frequency_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(table(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
