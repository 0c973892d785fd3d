#!/usr/bin/env python3
"""Writes xschem/mandl_dac.sch, the DAC with its 63 fine units drawn one instance each."""

import argparse
import sys
from pathlib import Path

# CURRENT RATIOS
# Every mirror copies the reference diode, so these counts of unit devices set I0, Ic and If.
REFERENCE_UNITS = 10  # 1 uA a unit at 10 uA of reference, centred on the extracted line's gain
I0_UNITS = 48  # code 0 over 6 ns at ff on the extracted line
COARSE_LSB_UNITS = 24  # each fine half reaches about 1.2 coarse steps
FINE_UNITS = 63

# FINE LAW
# The fine LSB steps up where only the slow corners lock. On the extracted line the 400 MHz lock
# is at coarse 5 (ff), 7 (tt) and 11 (ss), and one reference unit a fine code gave 9.0 to 10.4,
# 6.4 to 6.9 and 3.2 to 3.6 ps. The high level from coarse 8 lifts ss into the 5 to 12 ps window
# and leaves ff and tt where they are. The coarse MSB gives up the 32 fine codes' worth of the
# higher LSB less one unit, so fine 32 of coarse 8 stays about one coarse step above coarse 7,
# where the search decides, and a hop down from coarse 8 still lands inside coarse 7. The hop
# tables of the logic and the model's If(c) are computed from these functions.
FINE_LAW_CODE = 8  # the law follows coarse3
FINE_REFERENCE_UNITS = 8
FINE_LOW_UNITS = 8
FINE_HIGH_UNITS = 14
FINE_MID_CODE = 32
COARSE_MSB_UNITS = 8 * COARSE_LSB_UNITS - FINE_MID_CODE * (FINE_HIGH_UNITS - FINE_LOW_UNITS) // FINE_REFERENCE_UNITS + 1


def fine_unit_current(coarse):
    """Current of one fine unit at a coarse code, in reference units."""
    units = FINE_HIGH_UNITS if coarse >= FINE_LAW_CODE else FINE_LOW_UNITS
    return units / FINE_REFERENCE_UNITS


def coarse_current(coarse):
    """Current of the coarse band above I0, in reference units."""
    return COARSE_LSB_UNITS * (coarse % 8) + COARSE_MSB_UNITS * (coarse // 8)


UNIT_W = 1
UNIT_L = 1
NFET_UNIT_W = 1
NFET_UNIT_L = 2

# COARSE STEERING SWITCHES, W and fingers by bit
COARSE_SWITCH = {
    3: (20, 4, "lvt switch in triode, to vbn; sized for Vsd 0.11 V at the old 0.59 uA unit, 1.7 times that now"),
    2: (10, 2, "lvt switch, to vbn; sized for Vsd 0.10 V at the old 0.59 uA unit, 1.7 times that now"),
    1: (5, 1, "lvt switch, to vbn; sized for Vsd 0.10 V at the old 0.59 uA unit, 1.7 times that now"),
    0: (3, 1, "lvt switch, to vbn; sized for Vsd 0.09 V at the old 0.59 uA unit, 1.7 times that now"),
}

JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\" "
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\" "
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\" sa=0 sb=0 sd=0"
)


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.pins = 0

    def text(self, words, x, y, size=0.2):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def pin(self, kind, net):
        self.pins += 1
        self.lines.append(f"C {{{kind}.sym}} -1000 {30 * self.pins} 0 0 {{name=p{self.pins} lab={net}}}")

    def mos(self, model, name, x, y, w, l, drain, gate, source, body, reason, nf=1, mult=1):
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult={mult} "
            f"{JUNCTIONS} model={model} spiceprefix=X}}"
        )
        if reason:
            self.text(reason, x + 40, y - 20)
        # Pins of the kit symbols: gate on the left, body on the right, and the drain above for
        # an nfet but below for a pfet.
        top, bottom = (drain, source) if model.startswith("nfet") else (source, drain)
        self.label(x - 20, y, gate)
        self.label(x + 20, y - 30, top)
        self.label(x + 20, y, body)
        self.label(x + 20, y + 30, bottom)

    def capacitor(self, name, x, y, value, net):
        self.lines.append(f"C {{devices/capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value}}}")
        self.label(x, y - 30, net)
        self.label(x, y + 30, "vss")


def draw():
    sheet = Sheet()
    sheet.text("Written by xschem/mandl_dac.py: edit the script and run it, not this file", -1000, -600, 0.4)

    # PORTS
    for bit in (3, 2, 1, 0):
        sheet.pin("ipin", f"coarse{bit}")
    for unit in range(FINE_UNITS, 0, -1):
        sheet.pin("ipin", f"unit{unit}")
    sheet.pin("iopin", "iref")
    sheet.pin("opin", "vbn")
    sheet.pin("opin", "vbp")
    sheet.pin("iopin", "vdd")
    sheet.pin("iopin", "vss")

    # REFERENCE AND I0
    sheet.text("REFERENCE AND I0", -400, -500, 0.4)
    sheet.mos("pfet_01v8", "MREF", -400, -300, UNIT_W, UNIT_L, "iref", "iref", "vdd", "vdd",
              f"input diode, {REFERENCE_UNITS} units, so one unit carries {10 / REFERENCE_UNITS:.2f} uA at I_REF = 10 uA",
              mult=REFERENCE_UNITS)
    sheet.mos("pfet_01v8", "MI0", -400, -100, UNIT_W, UNIT_L, "vbn", "iref", "vdd", "vdd",
              "I0, always on, sets the code 0 delay", mult=I0_UNITS)

    # COARSE BAND
    sheet.text("COARSE BAND", 400, -500, 0.4)
    for column, bit in enumerate((3, 2, 1, 0)):
        x = 400 + 500 * column
        units = COARSE_MSB_UNITS if bit == 3 else COARSE_LSB_UNITS << bit
        width, fingers, reason = COARSE_SWITCH[bit]
        node = f"nc{bit}"
        steps = 1 << bit
        reason = f"{steps} coarse step{'s' if steps > 1 else ''}, never switched off"
        if bit == 3:
            reason = f"{units} units, eight coarse steps less what the high fine level adds at fine 32, plus one"
        sheet.mos("pfet_01v8", f"MC{bit}", x, -300, UNIT_W, UNIT_L, node, "iref", "vdd", "vdd", reason, mult=units)
        sheet.mos("pfet_01v8_lvt", f"MSC{bit}", x, -150, width, 0.35, "vbn", f"coarse{bit}_n", node, "vdd",
                  reason, nf=fingers)
        sheet.mos("pfet_01v8_lvt", f"MDC{bit}", x + 200, -150, width, 0.35, "dump", f"coarse{bit}", node, "vdd",
                  "dump switch, same as the vbn switch, so the source drain stays put either way", nf=fingers)
        sheet.mos("pfet_01v8", f"MIPC{bit}", x, 0, 0.84, 0.15, f"coarse{bit}_n", f"coarse{bit}", "vdd", "vdd",
                  "inverse for the vbn switch, minimum size")
        sheet.mos("nfet_01v8", f"MINC{bit}", x, 100, 0.42, 0.15, f"coarse{bit}_n", f"coarse{bit}", "vss", "vss",
                  "inverter pull-down, minimum size")

    # FINE REFERENCE
    # The fine units mirror their own diode, whose current is the low level below coarse 8 and the
    # high level from it up. Mirror errors here scale every fine unit alike.
    sheet.text("FINE REFERENCE", -400, -900, 0.4)
    sheet.mos("pfet_01v8", "MFC", -400, -800, UNIT_W, UNIT_L, "nfr", "iref", "vdd", "vdd",
              f"copies {FINE_REFERENCE_UNITS} reference units into the nfet diode", mult=FINE_REFERENCE_UNITS)
    sheet.mos("nfet_01v8", "MNFR", 0, -800, NFET_UNIT_W, NFET_UNIT_L, "nfr", "nfr", "vss", "vss",
              "nfet diode, L 2 for a low Vds error on the copies", mult=FINE_REFERENCE_UNITS)
    sheet.mos("nfet_01v8", "MNFL", 400, -800, NFET_UNIT_W, NFET_UNIT_L, "fref", "nfr", "vss", "vss",
              "low level, always on", mult=FINE_LOW_UNITS)
    sheet.mos("nfet_01v8", "MNFH", 800, -800, NFET_UNIT_W, NFET_UNIT_L, "nfh", "nfr", "vss", "vss",
              "added from coarse 8 up", mult=FINE_HIGH_UNITS - FINE_LOW_UNITS)
    sheet.mos("nfet_01v8_lvt", "MSFH", 1200, -800, 2, 0.15, "fref", "coarse3", "nfh", "vss",
              "lvt switch, on with coarse3, wide so its drop is small beside the legs' own")
    sheet.mos("pfet_01v8", "MFD", 1600, -800, UNIT_W, UNIT_L, "fref", "fref", "vdd", "vdd",
              f"fine diode, {FINE_REFERENCE_UNITS} units, so a fine unit carries its current over "
              f"{FINE_REFERENCE_UNITS}", mult=FINE_REFERENCE_UNITS)

    # FINE UNITS
    # Eight units to a row. Each unit is its own instance, because the kit draws mismatch once for
    # each instance.
    sheet.text("FINE UNITS", -400, 300, 0.4)
    sheet.text("Unit k is on for fine codes of k and above. Every unit conducts all the time, "
               "into vbn when on and into the dump diode when off, so its drain never moves far.",
               -400, 350)
    for unit in range(1, FINE_UNITS + 1):
        row, column = divmod(unit - 1, 8)
        x = -400 + 600 * column
        y = 500 + 300 * row
        node = f"nu{unit}"
        first = unit == 1
        sheet.mos("pfet_01v8", f"MU{unit}", x, y, UNIT_W, UNIT_L, node, "fref", "vdd", "vdd",
                  "fine unit, sets the fine step, 1 um2 for 8% mismatch" if first else None)
        sheet.mos("pfet_01v8_lvt", f"MSU{unit}", x, y + 120, 0.42, 0.35, "vbn", f"unit{unit}_n", node, "vdd",
                  "switch to vbn, the dump switch's twin. Its source is the unit's drain, which rises "
                  "until the switch passes the unit's current, where an nfet with its source on vbn "
                  "ran out of gate drive at ss, 1.71 V, -40 C. There at coarse 15, fine 63 this switch drops "
                  "80 to 92 mV and a unit gives 1.74 to 1.75 times its coarse 7 current, as the law sets "
                  "(schematic, dac bench at ss_cold with coarse_at 15 and 7)" if first else None)
        sheet.mos("pfet_01v8", f"MIPU{unit}", x, y + 220, 0.42, 0.15, f"unit{unit}_n", f"unit{unit}", "vdd", "vdd",
                  "inverter for the vbn switch, minimum size" if first else None)
        sheet.mos("nfet_01v8", f"MINU{unit}", x + 200, y + 220, 0.42, 0.15, f"unit{unit}_n", f"unit{unit}", "vss",
                  "vss", None)
        sheet.mos("pfet_01v8_lvt", f"MDU{unit}", x + 200, y + 120, 0.42, 0.35, "dump", f"unit{unit}", node, "vdd",
                  "dump switch, on with the code low, minimum size for the least charge into vbn"
                  if first else None)

    # DIODES
    sheet.text("DIODES", 4500, -500, 0.4)
    sheet.mos("nfet_01v8", "MDN", 4500, -300, 12, 0.42, "vbn", "vbn", "vss", "vss",
              "vbn diode, twice a starving nfet, so it runs at twice the cell current", nf=2, mult=2)
    sheet.mos("nfet_01v8", "MMN", 4500, -150, 12, 0.42, "vbp", "vbn", "vss", "vss",
              "copies three times the diode current into the vbp diode", nf=2, mult=6)
    sheet.mos("pfet_01v8", "MDP", 4500, 0, 12, 0.42, "vbp", "vbp", "vdd", "vdd",
              "vbp diode, six starving pfets at three times the current, for a faster vbp after a code step",
              nf=2, mult=6)
    sheet.mos("nfet_01v8", "MDD", 4500, 150, 15, 0.42, "dump", "dump", "vss", "vss",
              "dump diode, 30 um against 24 um at vbn, so it sits within 2 mV of vbn at the tt lock code "
              "(272 units dumped, 211 to vbn)", nf=2, mult=2)

    # WIRE LOADS
    sheet.text("WIRE LOADS", 5500, -500, 0.4)
    sheet.text("iref, fref, vbn and dump run 20 um from the bias and diodes and along the eight rows of the unit "
               "array (about 200 um); 2 um at each switch pair", 5500, -450)
    for index, (name, net, value) in enumerate((("Cwiref", "iref", "30f"), ("Cwvbn", "vbn", "30f"),
                                                ("Cwvbp", "vbp", "4f"), ("Cwdump", "dump", "30f"),
                                                ("Cwfref", "fref", "30f"))):
        sheet.capacitor(name, 5500 + 100 * index, -300, value, net)
    for bit in (3, 2, 1, 0):
        sheet.capacitor(f"Cwnc{bit}", 6100 + 100 * (3 - bit), -300, "0.4f", f"nc{bit}")
    for unit in range(1, FINE_UNITS + 1):
        row, column = divmod(unit - 1, 8)
        sheet.capacitor(f"Cwnu{unit}", 5500 + 100 * column, -100 + 100 * row, "0.4f", f"nu{unit}")

    return "\n".join(sheet.lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).with_name("mandl_dac.sch")))
    arguments = parser.parse_args(argv)
    Path(arguments.out).write_text(draw())
    return 0


if __name__ == "__main__":
    sys.exit(main())
