#!/usr/bin/env python3
"""Writes xschem/mandl_dcc.sch, the duty-cycle corrector with its code units drawn one instance each."""

import argparse
import sys
from pathlib import Path

# SIZES
# Device widths and lengths in um. The discharge path is twice the line cell's, and the unit length
# sets the step from that current.
P = dict(
    unit_w=0.42, unit_l=0.925,
    starve_w=34, starve_l=0.6, starve_nf=8,
    charge_w=8, switch_w=4,
    split_p=2, split_n=1,
    nor_p=2, nor_n=1,
    buf1_p=2, buf1_n=1, buf2_p=4, buf2_n=2,
    inv_w=0.42, rise_code=29, reader_p=4, reader_n=2,
)

# DEVICE NOTES
NOTE = dict(
 MPX='splitter: the fall stage starts one inverter after in, to balance the extra NOR that the latch takes on a fall',
 MNX='half the PMOS width, for a trip near mid-rail',
 MP='recharge, untimed: refills the node with all 63 units on within a third of the shortest high time (1 ns at 60% duty, ss)',
 MN='switch, twice the line cell MN2 beside twice its starving device, so the discharge path is a scaled copy of the line',
 MS='starving, twice the line cell MN1 on the same vbn, so the discharge current is twice the line current at every code and corner',
 MGP='unit gate driver, binary with its units, so every bit sees the same gate time constant; the rise bank copies the fall bank with its code tied at 29, which puts the rising and falling delays level near code 32 (at code 32 with the rise bank at 32 the fall came 23 ps early at tt and 33 ps at ss on the dcc bench)',
 MC='unit, PMOS gate in inversion while its gate is low; its length sets the step from the discharge current. One instance a unit keeps the bits binary, where single wide devices left the carry from 31 to 32 at under 2 ps',
 MPL='NOR latch, set by the rise reader and reset by the fall reader; the series PMOS at twice the NMOS width',
 MNL='',
 MPS='reader, a copy of the line cell first inverter on vbp and vbn, so the node is read at the threshold at which the line reads its own stages',
 MPW='', MNW='', MNS='',
 MPB1='output buffer',
 MPB1D='dummy on qb, so q and qb carry equal loads',
 MPB2='drives D0 and the divider clkbuf (about 26 fF), as the input buffer did',
 MPB2D='gate load only, as MPB2',
)

def draw():
    DIFF = ('ad="\'int((nf+1)/2) * W/nf * 0.29\'" pd="\'2*int((nf+1)/2) * (W/nf + 0.29)\'" '
            'as="\'int((nf+2)/2) * W/nf * 0.29\'" ps="\'2*int((nf+2)/2) * (W/nf + 0.29)\'" '
            'nrd="\'0.29 / W\'" nrs="\'0.29 / W\'" sa=0 sb=0 sd=0')
    out = ['v {xschem version=3.4.5 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
           'T {Written by xschem/mandl_dcc.py: edit the script and run it, not this file} -1000 -700 0 0 0.4 0.4 {}']
    labels = [0]
    def lab(x, y, net):
        labels[0] += 1
        out.append('C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}' % (x, y, labels[0], net))
    def fmt(v):
        s = ('%.4f' % v).rstrip('0').rstrip('.')
        return s
    def mos(kind, name, x, y, d, g, s, b, w, l, nf, note):
        model = 'pfet_01v8' if kind == 'p' else 'nfet_01v8'
        out.append('C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s L=%s W=%s nf=%d mult=1 %s model=%s spiceprefix=X}'
                   % (model, x, y, name, fmt(l), fmt(w), nf, DIFF, model))
        if note:
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 40, y - 20))
        lab(x - 20, y, g)
        if kind == 'p':
            lab(x + 20, y - 30, s); lab(x + 20, y + 30, d)
        else:
            lab(x + 20, y - 30, d); lab(x + 20, y + 30, s)
        lab(x + 20, y, b)
    def cap(name, x, y, a, value, note):
        out.append('C {devices/capa.sym} %d %d 0 0 {name=%s m=1 value=%s}' % (x, y, name, value))
        out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 40, y - 20))
        lab(x, y - 30, a); lab(x, y + 30, 'vss')

    pins = [('ipin', 'in'), ('opin', 'out')] + [('ipin', 'duty%d' % k) for k in range(5, -1, -1)] + \
           [('ipin', 'vbn'), ('ipin', 'vbp'), ('iopin', 'vdd'), ('iopin', 'vss')]
    for i, (sym, name) in enumerate(pins):
        out.append('C {%s.sym} -600 %d 0 0 {name=p%d lab=%s}' % (sym, -300 + 50 * i, i + 1, name))

    row = [0]
    def place():
        row[0] += 1
        return (row[0] - 1) // 12 * 900, (row[0] - 1) % 12 * 120 - 600

    # SPLITTER
    x, y = place(); mos('p', 'MPX', x, y, 'x', 'in', 'vdd', 'vdd', P['split_p'], 0.15, 1, NOTE['MPX'])
    x, y = place(); mos('n', 'MNX', x, y, 'x', 'in', 'vss', 'vss', P['split_n'], 0.15, 1, NOTE['MNX'])

    # TIMED STAGES: rise from y onto r (fixed bank), fall from x onto f (coded bank)
    for side, inp, node in (('R', 'in', 'r'), ('F', 'x', 'f')):
        x0, y0 = place(); mos('p', 'MP' + side, x0, y0, node, inp, 'vdd', 'vdd', P['charge_w'], 0.15, 1, NOTE['MP'] if side == 'R' else 'as MPR')
        x0, y0 = place(); mos('n', 'MN' + side, x0, y0, node, inp, 's' + node, 'vss', P['switch_w'], 0.15, 1, NOTE['MN'] if side == 'R' else 'as MNR')
        x0, y0 = place(); mos('n', 'MS' + side, x0, y0, 's' + node, 'vbn', 'vss', 'vss', P['starve_w'], P['starve_l'], int(P['starve_nf']), NOTE['MS'] if side == 'R' else 'as MSR')
        x0, y0 = place(); cap('Cw' + node, x0, y0, node, '2f', 'wire estimate')
        for k in range(5, -1, -1):
            units = 2 ** k
            gate = 'g%s%d' % (node, k)
            drive = 'duty%d' % k if side == 'F' else ('vdd' if (int(P['rise_code']) >> k) & 1 else 'vss')
            dw = P['inv_w'] * units
            x0, y0 = place(); mos('p', 'MG%s%dP' % (side, k), x0, y0, gate, drive, 'vdd', 'vdd', dw, 0.15, 1,
                                  NOTE['MGP'] if (side, k) == ('R', 5) else '')
            x0, y0 = place(); mos('n', 'MG%s%dN' % (side, k), x0, y0, gate, drive, 'vss', 'vss', dw, 0.15, 1, '')
            for i in range(units):
                x0, y0 = place(); mos('p', 'MC%s%d_%d' % (side, k, i), x0, y0, node, gate, node, 'vdd', P['unit_w'], P['unit_l'], 1,
                                      NOTE['MC'] if (side, k, i) == ('R', 5, 0) else '')

    # READERS
    for side, node in (('R', 'r'), ('F', 'f')):
        o = node + 'r'
        x0, y0 = place(); mos('p', 'MPS%s' % side, x0, y0, 'ps' + node, 'vbp', 'vdd', 'vdd', 17, 0.6, 4, NOTE['MPS'] if side == 'R' else 'as MPSR')
        x0, y0 = place(); mos('p', 'MPW%s' % side, x0, y0, o, node, 'ps' + node, 'vdd', P['reader_p'], 0.15, 2, NOTE['MPW'] if side == 'R' else 'as MPWR')
        x0, y0 = place(); mos('n', 'MNW%s' % side, x0, y0, o, node, 'ns' + node, 'vss', P['reader_n'], 0.15, 2, NOTE['MNW'] if side == 'R' else 'as MNWR')
        x0, y0 = place(); mos('n', 'MNS%s' % side, x0, y0, 'ns' + node, 'vbn', 'vss', 'vss', 17, 0.6, 4, NOTE['MNS'] if side == 'R' else 'as MNSR')
        x0, y0 = place(); cap('Cw' + o, x0, y0, o, '1f', 'wire estimate')

    # LATCH: q = nor(fr, qb), qb = nor(rr, q)
    for side, a, other, o in (('R', 'fr', 'qb', 'q'), ('F', 'rr', 'q', 'qb')):
        x0, y0 = place(); mos('p', 'MPL%sA' % side, x0, y0, 'l' + o, a, 'vdd', 'vdd', P['nor_p'], 0.15, 1, NOTE['MPL'] if side == 'R' else 'as MPLRA')
        x0, y0 = place(); mos('p', 'MPL%sB' % side, x0, y0, o, other, 'l' + o, 'vdd', P['nor_p'], 0.15, 1, '')
        x0, y0 = place(); mos('n', 'MNL%sA' % side, x0, y0, o, a, 'vss', 'vss', P['nor_n'], 0.15, 1, NOTE['MNL'] if side == 'R' else 'as MNLRA')
        x0, y0 = place(); mos('n', 'MNL%sB' % side, x0, y0, o, other, 'vss', 'vss', P['nor_n'], 0.15, 1, '')
        x0, y0 = place(); cap('Cw' + o, x0, y0, o, '1f', 'wire estimate')

    # OUTPUT
    x0, y0 = place(); mos('p', 'MPB1', x0, y0, 'qn', 'q', 'vdd', 'vdd', P['buf1_p'], 0.15, 1, NOTE['MPB1'])
    x0, y0 = place(); mos('n', 'MNB1', x0, y0, 'qn', 'q', 'vss', 'vss', P['buf1_n'], 0.15, 1, '')
    x0, y0 = place(); mos('p', 'MPB1D', x0, y0, 'qbn', 'qb', 'vdd', 'vdd', P['buf1_p'], 0.15, 1, NOTE['MPB1D'])
    x0, y0 = place(); mos('n', 'MNB1D', x0, y0, 'qbn', 'qb', 'vss', 'vss', P['buf1_n'], 0.15, 1, '')
    x0, y0 = place(); mos('p', 'MPB2', x0, y0, 'out', 'qn', 'vdd', 'vdd', P['buf2_p'], 0.15, 1, NOTE['MPB2'])
    x0, y0 = place(); mos('n', 'MNB2', x0, y0, 'out', 'qn', 'vss', 'vss', P['buf2_n'], 0.15, 1, '')
    x0, y0 = place(); mos('p', 'MPB2D', x0, y0, 'vdd', 'qbn', 'vdd', 'vdd', P['buf2_p'], 0.15, 1, NOTE['MPB2D'])
    x0, y0 = place(); mos('n', 'MNB2D', x0, y0, 'vss', 'qbn', 'vss', 'vss', P['buf2_n'], 0.15, 1, '')
    return '\n'.join(out) + '\n'


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(Path(__file__).with_name("mandl_dcc.sch")))
    arguments = parser.parse_args(argv)
    Path(arguments.out).write_text(draw())
    return 0


if __name__ == "__main__":
    sys.exit(main())
