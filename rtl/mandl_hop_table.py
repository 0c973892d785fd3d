#!/usr/bin/env python3
"""Writes rtl/mandl_hop_table.svh, the counter values after a band hop, from the fine law of xschem/mandl_dac.py."""

import argparse
import importlib.util
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DAC_SCRIPT = ROOT / "xschem" / "mandl_dac.py"
TABLE = Path(__file__).with_name("mandl_hop_table.svh")

BANDS = 16
FINE_TOP = 63
COUNT_TOP = 511
COUNTS_PER_CODE = 8


class LawError(Exception):
    pass


def load_law(path=DAC_SCRIPT):
    spec = importlib.util.spec_from_file_location("mandl_dac_law", path)
    law = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(law)
    except (OSError, SyntaxError) as error:
        raise LawError(f"cannot read the fine law from {path}: {error}") from None
    for name in ("COARSE_LSB_UNITS", "COARSE_MSB_UNITS", "FINE_LAW_CODE", "FINE_REFERENCE_UNITS", "FINE_LOW_UNITS",
                 "FINE_HIGH_UNITS", "fine_unit_current", "coarse_current"):
        if not hasattr(law, name):
            raise LawError(f"{path} defines no {name}")
    return law


def fine_lsb(law, coarse):
    return law.fine_unit_current(coarse)


def current(law, coarse, fine):
    """DAC current above I0 in reference units."""
    return law.coarse_current(coarse) + fine_lsb(law, coarse) * fine


def check_two_levels(law):
    # The model and the testbench carry the law as two levels split at FINE_LAW_CODE, and the coarse
    # band as three binary bits of COARSE_LSB_UNITS and an MSB of COARSE_MSB_UNITS.
    for coarse in range(BANDS):
        binary = law.COARSE_LSB_UNITS * (coarse % 8) + law.COARSE_MSB_UNITS * (coarse // 8)
        if abs(law.coarse_current(coarse) - binary) > 1e-12:
            raise LawError(f"coarse_current({coarse}) is not the band of its constants")
        units = law.FINE_HIGH_UNITS if coarse >= law.FINE_LAW_CODE else law.FINE_LOW_UNITS
        if abs(fine_lsb(law, coarse) - units / law.FINE_REFERENCE_UNITS) > 1e-12:
            raise LawError(f"fine_unit_current({coarse}) is not the two-level law of its constants")
        if fine_lsb(law, coarse) <= 0:
            raise LawError(f"fine_unit_current({coarse}) is not positive")


def landing(law, coarse, before, upward):
    """Fine code of a band whose current lies nearest to the current before the hop; a tie goes the hop's way."""
    def distance(fine):
        return abs(current(law, coarse, fine) - before)

    order = range(FINE_TOP, -1, -1) if upward else range(FINE_TOP + 1)
    return min(order, key=distance)


def hops(law):
    """(band from, band to, fine before, fine after, current moved in reference units, fine LSB) of every hop."""
    found = []
    for coarse in range(BANDS - 1):
        for start, end, fine, upward in ((coarse, coarse + 1, FINE_TOP, True), (coarse + 1, coarse, 0, False)):
            before = current(law, start, fine)
            after = landing(law, end, before, upward)
            lsb = min(fine_lsb(law, start), fine_lsb(law, end))
            found.append((start, end, fine, after, current(law, end, after) - before, lsb))
    return found


def tables(law):
    """Counter after an upward and after a downward hop, by the coarse code hopped from.

    An upward hop leaves the counter one count short of the next fine code, as 511 was, and a downward hop
    leaves it on its fine code's first count, as 0 was, so the next decision the same way moves the DAC.
    """
    check_two_levels(law)
    up = [COUNT_TOP] * BANDS
    down = [0] * BANDS
    for start, end, _, after, moved, lsb in hops(law):
        if abs(moved) > lsb + 1e-9:
            raise LawError(f"a hop from coarse {start} to {end} moves the current by {abs(moved) / lsb:.2f} fine LSB")
        if not 0 < after < FINE_TOP:
            raise LawError(f"a hop from coarse {start} lands on fine {after}, at the end of its band")
        if end > start:
            up[start] = COUNTS_PER_CODE * after + COUNTS_PER_CODE - 1
        else:
            down[start] = COUNTS_PER_CODE * after
    return up, down


# CODES IN STEP ORDER
# Benches that search or count codes walk them as the counter steps up: every fine code of band 0,
# then each band from the fine code that an upward hop lands on. A code under its band's landing
# takes the index below that landing, so a dither across a hop still reads as adjacent codes.
def band_starts(law):
    up, _ = tables(law)
    return [0] + [entry // COUNTS_PER_CODE for entry in up[:BANDS - 1]]


def step_count(law):
    return sum(FINE_TOP + 1 - start for start in band_starts(law))


def step_index(law, coarse, fine):
    if not (0 <= coarse < BANDS and 0 <= fine <= FINE_TOP):
        raise LawError(f"no DAC code {coarse}/{fine}")
    starts = band_starts(law)
    return sum(FINE_TOP + 1 - start for start in starts[:coarse]) + fine - starts[coarse]


def step_code(law, index):
    for coarse, start in enumerate(band_starts(law)):
        width = FINE_TOP + 1 - start
        if 0 <= index < width:
            return coarse, start + index
        index -= width
    raise LawError("a DAC step index outside the DAC")


def render(law):
    up, down = tables(law)

    def lookup(name, values):
        body = [f"    function automatic logic [8:0] {name}(input logic [3:0] coarse);", "        case (coarse)"]
        body += [f"            4'd{code}: {name} = 9'd{value};" for code, value in enumerate(values)]
        body += ["        endcase", "    endfunction"]
        return body

    lines = [
        "// Written by rtl/mandl_hop_table.py from the fine law in xschem/mandl_dac.py: edit the law and run the",
        "// script, not this file.",
        "",
        "    // FINE LAW",
        "    // A fine unit carries FINE_LOW_UNITS / FINE_REFERENCE_UNITS of a reference unit below coarse",
        "    // FINE_LAW_CODE and FINE_HIGH_UNITS / FINE_REFERENCE_UNITS from it up. Coarse bits 0 to 2 carry",
        "    // COARSE_LSB_UNITS times their weight and bit 3 carries COARSE_MSB_UNITS.",
        f"    localparam int COARSE_LSB_UNITS = {law.COARSE_LSB_UNITS};",
        f"    localparam int COARSE_MSB_UNITS = {law.COARSE_MSB_UNITS};",
        f"    localparam int FINE_LAW_CODE = {law.FINE_LAW_CODE};",
        f"    localparam int FINE_REFERENCE_UNITS = {law.FINE_REFERENCE_UNITS};",
        f"    localparam int FINE_LOW_UNITS = {law.FINE_LOW_UNITS};",
        f"    localparam int FINE_HIGH_UNITS = {law.FINE_HIGH_UNITS};",
        "",
        "    // COUNTER AFTER A HOP",
        "    // By the coarse code hopped from. Coarse 15 never hops up and coarse 0 never hops down.",
        *lookup("hop_up_entry", up),
        "",
        *lookup("hop_down_entry", down),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--law", default=str(DAC_SCRIPT), help="the DAC script that holds the fine law")
    parser.add_argument("--out", default=str(TABLE))
    arguments = parser.parse_args(argv)
    try:
        text = render(load_law(Path(arguments.law)))
    except LawError as error:
        print(f"mandl_hop_table: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
