#!/usr/bin/env python3
"""Writes xschem/mandl_mux8.sch, the 8:1 strobe select with one enable flop for each input."""

import argparse
import sys
from pathlib import Path

from mandl_dac import Sheet

INPUTS = 8
SELECT_BITS = 3
MINIMUM_N = 0.42
MINIMUM_P = 0.42
LENGTH = 0.15


def inverter(sheet, name, x, y, input_net, output_net, n_width, p_width, reason=None, n_reason=None):
    sheet.mos("pfet_01v8", f"MP{name}", x, y, p_width, LENGTH, output_net, input_net, "vdd", "vdd", reason)
    sheet.mos("nfet_01v8", f"MN{name}", x, y + 100, n_width, LENGTH, output_net, input_net, "vss", "vss", n_reason)


def clocked_inverter(sheet, name, x, y, input_net, output_net, p_clock, n_clock, reason=None):
    """Feedback inverter of a latch, driving only while p_clock is low and n_clock high."""
    stack_p = f"{name.lower()}_sp"
    stack_n = f"{name.lower()}_sn"
    sheet.mos("pfet_01v8", f"MP{name}", x, y, MINIMUM_P, LENGTH, stack_p, input_net, "vdd", "vdd", reason)
    sheet.mos("pfet_01v8", f"MP{name}C", x, y + 100, MINIMUM_P, LENGTH, output_net, p_clock, stack_p, "vdd", None)
    sheet.mos("nfet_01v8", f"MN{name}C", x, y + 200, MINIMUM_N, LENGTH, output_net, n_clock, stack_n, "vss", None)
    sheet.mos("nfet_01v8", f"MN{name}", x, y + 300, MINIMUM_N, LENGTH, stack_n, input_net, "vss", "vss", None)


def gate_pair(sheet, name, x, y, a, b, n_gate, p_gate, n_width, p_width, reason=None):
    """Transmission gate between a and b, on with n_gate high and p_gate low."""
    sheet.mos("nfet_01v8", f"MN{name}", x, y, n_width, LENGTH, b, n_gate, a, "vss", reason)
    sheet.mos("pfet_01v8", f"MP{name}", x, y + 100, p_width, LENGTH, b, p_gate, a, "vdd", None)


def literal(value, bit):
    return f"selp{bit}" if value >> bit & 1 else f"seln{bit}"


def draw():
    sheet = Sheet()
    sheet.text("Written by xschem/mandl_mux8.py: edit the script and run it, not this file", -1000, -600, 0.4)

    # PORTS
    for tap in range(INPUTS, 0, -1):
        sheet.pin("ipin", f"p{tap}")
    for bit in range(SELECT_BITS - 1, -1, -1):
        sheet.pin("ipin", f"sel{bit}")
    sheet.pin("opin", "out")
    sheet.pin("iopin", "vdd")
    sheet.pin("iopin", "vss")

    # SELECT PIN BUFFERS
    sheet.text("SELECT PIN BUFFERS", -400, -500, 0.4)
    for column, bit in enumerate(range(SELECT_BITS - 1, -1, -1)):
        x = -400 + 400 * column
        first = column == 0
        inverter(sheet, f"SN{bit}", x, -400, f"sel{bit}", f"seln{bit}", MINIMUM_N, 1.0,
                 "pin load of one small inverter, P/N 2.4 for a mid-rail trip" if first else None)
        inverter(sheet, f"SP{bit}", x + 200, -400, f"seln{bit}", f"selp{bit}", 0.84, 2.0,
                 "drives four decode gates and about 40 um of wire" if first else None)

    # ANY ENABLE
    # any_low and any_high are high while an enable of their half is on, and none is high while
    # no gate is on, so it both releases a new enable and starts the hold of the mux node.
    sheet.text("ANY ENABLE", 1200, -500, 0.4)
    for half, first_tap in (("low", 1), ("high", 5)):
        x = 1200 if half == "low" else 1700
        net = f"any_{half}"
        for position, tap in enumerate(range(first_tap, first_tap + 4)):
            sheet.mos("pfet_01v8", f"MPA{tap}", x + 100 * position, -400, MINIMUM_P, LENGTH, net, f"enb{tap}",
                      "vdd", "vdd", "four-input NAND of the inverted enables, minimum size, since it only has "
                      "to settle within T/8 of an enable edge" if tap == 1 else None)
            top = net if position == 0 else f"any_{half}_{position}"
            bottom = "vss" if position == 3 else f"any_{half}_{position + 1}"
            sheet.mos("nfet_01v8", f"MNA{tap}", x + 100 * position, -200, 0.84, LENGTH, top, f"enb{tap}",
                      bottom, "vss", "four in series at twice the minimum width" if tap == 1 else None)
    sheet.mos("pfet_01v8", "MPNR1", 2300, -400, 1.68, LENGTH, "none_stack", "any_low", "vdd", "vdd",
              "NOR of the two halves, pfets at four times minimum for two in series")
    sheet.mos("pfet_01v8", "MPNR2", 2300, -300, 1.68, LENGTH, "none_raw", "any_high", "none_stack", "vdd", None)
    sheet.mos("nfet_01v8", "MNNR1", 2300, -200, MINIMUM_N, LENGTH, "none_raw", "any_low", "vss", "vss", None)
    sheet.mos("nfet_01v8", "MNNR2", 2400, -200, MINIMUM_N, LENGTH, "none_raw", "any_high", "vss", "vss", None)
    inverter(sheet, "NB1", 2600, -400, "none_raw", "any", MINIMUM_N, 1.0, "buffer for the heavy none net")
    inverter(sheet, "NB2", 2800, -400, "any", "none", 0.84, 2.0,
             "drives the eight decode gates (16 gate inputs), the hold device and about 60 um of wire")

    # INPUTS
    for tap in range(1, INPUTS + 1):
        value = tap - 1
        first = tap == 1
        x = -400
        y = 200 + 1600 * (tap - 1)
        sheet.text(f"INPUT P{tap}, SELECT {value}", x, y - 100, 0.4)
        pb, pt = f"pb{tap}", f"pt{tap}"

        # Input stage. The same two inverters sit on every tap whether or not it is selected, so
        # the mux loads all taps alike.
        inverter(sheet, f"I{tap}", x, y, f"p{tap}", pb, MINIMUM_N, 1.0,
                 "the only device on the tap, 1.8 fF of gate; P/N 2.4 trips near mid-rail" if first else None)
        inverter(sheet, f"B{tap}", x + 200, y, pb, pt, 1.5, 5.0,
                 "drives the mux node through the gate (about 30 fF with the other seven gates and the "
                 "output stage); P/N 3.3 because the rise also passes the gate's weaker half, so rise "
                 "and fall through the mux stay within about 20 ps of each other from ss to ff" if first else None)

        # Decode and interlock. rb is low when sel is this input's value and either no gate is
        # on or this one already is.
        sheet.mos("pfet_01v8", f"MPD{tap}_2", x + 600, y, 0.84, LENGTH, f"rb{tap}", literal(value, 2), "vdd", "vdd",
                  "decode pull-ups, one per select bit, twice the minimum width" if first else None)
        sheet.mos("pfet_01v8", f"MPD{tap}_1", x + 700, y, 0.84, LENGTH, f"rb{tap}", literal(value, 1), "vdd", "vdd", None)
        sheet.mos("pfet_01v8", f"MPD{tap}_0", x + 800, y, 0.84, LENGTH, f"rb{tap}", literal(value, 0), "vdd", "vdd", None)
        sheet.mos("pfet_01v8", f"MPD{tap}_N", x + 900, y, 0.84, LENGTH, f"rbp{tap}", "none", "vdd", "vdd",
                  "release pull-ups, none and own enable in series" if first else None)
        sheet.mos("pfet_01v8", f"MPD{tap}_E", x + 900, y + 100, 0.84, LENGTH, f"rb{tap}", f"en{tap}", f"rbp{tap}",
                  "vdd", None)
        sheet.mos("nfet_01v8", f"MND{tap}_2", x + 600, y + 200, 0.84, LENGTH, f"rb{tap}", literal(value, 2),
                  f"rbn{tap}_1", "vss", "four in series at twice the minimum width" if first else None)
        sheet.mos("nfet_01v8", f"MND{tap}_1", x + 700, y + 200, 0.84, LENGTH, f"rbn{tap}_1", literal(value, 1),
                  f"rbn{tap}_2", "vss", None)
        sheet.mos("nfet_01v8", f"MND{tap}_0", x + 800, y + 200, 0.84, LENGTH, f"rbn{tap}_2", literal(value, 0),
                  f"rbn{tap}_3", "vss", None)
        sheet.mos("nfet_01v8", f"MND{tap}_N", x + 900, y + 200, 0.84, LENGTH, f"rbn{tap}_3", "none", "vss", "vss", None)
        sheet.mos("nfet_01v8", f"MND{tap}_E", x + 1000, y + 200, 0.84, LENGTH, f"rbn{tap}_3", f"en{tap}", "vss", "vss", None)

        # Enable flop. It takes rb as pb rises, which is as P falls, so the gate only opens or
        # closes while its own phase is low, with half a period for the flop to settle.
        master, masterb = f"master{tap}", f"masterb{tap}"
        slave, slaveb = f"slave{tap}", f"slaveb{tap}"
        gate_pair(sheet, f"MG{tap}", x + 1200, y, f"rb{tap}", master, pt, pb, MINIMUM_N, MINIMUM_P,
                  "master pass gate, open while P is high; minimum" if first else None)
        inverter(sheet, f"M{tap}", x + 1400, y, master, masterb, MINIMUM_N, 0.84,
                 "latch inverters, minimum nfet and a pfet twice as wide" if first else None)
        clocked_inverter(sheet, f"MK{tap}", x + 1600, y, masterb, master, pt, pb,
                         "master keeper, on while P is low" if first else None)
        gate_pair(sheet, f"SG{tap}", x + 1800, y, masterb, slave, pb, pt, MINIMUM_N, MINIMUM_P,
                  "slave pass gate, open while P is low" if first else None)
        inverter(sheet, f"S{tap}", x + 2000, y, slave, slaveb, MINIMUM_N, 0.84)
        clocked_inverter(sheet, f"SK{tap}", x + 2200, y, slaveb, slave, pb, pt,
                         "slave keeper, on while P is high" if first else None)

        # Gate drivers and gate
        inverter(sheet, f"E{tap}", x + 2400, y, slaveb, f"en{tap}", MINIMUM_N, 0.84,
                 "enable drivers at minimum size, since the gate switches while its input is at rest" if first else None)
        inverter(sheet, f"EB{tap}", x + 2600, y, f"en{tap}", f"enb{tap}", MINIMUM_N, 0.84)
        gate_pair(sheet, f"T{tap}", x + 2800, y, pt, "node", f"en{tap}", f"enb{tap}", 1.0, 3.0,
                  "transmission gate, pfet three times the nfet so that the rise through it is as fast "
                  "as the fall; each gate adds about 2 fF of junction to the mux node" if first else None)

        # Wire loads at this input
        sheet.capacitor(f"Cwpb{tap}", x + 3100, y, "0.5f", pb)
        sheet.capacitor(f"Cwpt{tap}", x + 3200, y, "1f", pt)

    # HOLD AND OUTPUT
    sheet.text("HOLD AND OUTPUT", 3600, -500, 0.4)
    sheet.text("Every gate opens and closes while its input is low, so the mux node is low whenever no "
               "gate is on, and a hold to vss never fights a gate.", 3600, -450)
    sheet.mos("nfet_01v8", "MNHOLD", 3600, -300, MINIMUM_N, 0.5, "node", "none", "vss", "vss",
              "hold of the mux node while no gate is on; long and weak, it only has to beat leakage and coupling")
    inverter(sheet, "O1", 3900, -400, "node", "outb", 0.84, 2.0,
             "output first stage, small to keep the mux node light; P/N 2.4 trips near mid-rail")
    inverter(sheet, "O2", 4100, -400, "outb", "out", 2.0, 6.4,
             "drives the lane's 50 fF with edges near 60 ps, as a tap buffer does; P/N 3.2 evens out "
             "the slower pull-ups of the two heavy stages at the slow corner")

    # WIRE LOADS
    sheet.text("WIRE LOADS", 4500, -500, 0.4)
    sheet.text("the mux node and none run about 60 um along the eight inputs, each select line about 40 um",
               4500, -450)
    sheet.capacitor("Cwnode", 4500, -300, "6f", "node")
    sheet.capacitor("Cwnone", 4600, -300, "6f", "none")
    for position, bit in enumerate(range(SELECT_BITS)):
        sheet.capacitor(f"Cwselp{bit}", 4700 + 200 * position, -300, "4f", f"selp{bit}")
        sheet.capacitor(f"Cwseln{bit}", 4800 + 200 * position, -300, "4f", f"seln{bit}")
    for index, tap in enumerate(range(1, INPUTS + 1)):
        sheet.capacitor(f"Cwen{tap}", 4500 + 100 * index, -100, "0.5f", f"en{tap}")
        sheet.capacitor(f"Cwenb{tap}", 4500 + 100 * index, 100, "2f", f"enb{tap}")

    return "\n".join(sheet.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).with_name("mandl_mux8.sch")))
    arguments = parser.parse_args(argv)
    Path(arguments.out).write_text(draw())
    return 0


if __name__ == "__main__":
    sys.exit(main())
