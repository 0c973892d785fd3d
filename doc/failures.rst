Design failures
===============

Each entry gives what failed, its cause and the fix. Runs are on the schematic unless an entry
says otherwise.

Bias reference
--------------

- **Start-up stuck at a false point.** The first start-up device pulled vbp to vss, so its
  current bypassed the follower and the core never took over. The start-up device now injects
  current from vbp into the resistor node.
- **No headroom under 1.71 V.** A regular pfet needs about 1.4 V at 10 uA and a regular nfet
  about 0.67 V, which does not fit in the stack. The core uses LVT devices.
- **Core oscillation.** About 2.5 pF of output-mirror gate sat on the resistor node. The output
  now comes from a separate mirror branch, and the Vgs device was made smaller.
- **Current fell with temperature** by about 0.9e-3/K with the Vgs device at W/L of 10. A W/L
  of 1.25 was then meant to match the fall of Vgs to the coefficient of res_xhigh_po, which the
  simulation did not carry (next entry).
- **Resistor coefficient not simulated.** In the sign-off's model set res_xhigh_po keeps one
  resistance at every temperature, because its body resistance is an expression of the voltage
  across it and ngspice drops the model's tc1 and tc2 there. The reference read flat over
  temperature in simulation while the kit intends about -1.4e-3/K or more. The resistor is now
  res_high_po, whose body coefficient (about +0.5e-3/K) the models carry, and the ``bias`` bench
  reports iref at -40 and 105 C with a row on their ratio.
- **Temperature-flat reference out of headroom.** With res_high_po, a Vgs device of W 2, L 4 um
  rises with temperature as fast as the resistor, so iref moved 1% from -40 to 105 C. Its Vgs of
  0.83 V and the follower above it left the gate node 0.16 V under a 1.71 V supply, and iref
  moved 11% from 1.71 to 1.89 V. A four times wider follower gave the headroom back, but the
  spread over the corners and crossings grew to +-22%. The crossings put the low resistor corner
  at 105 C and the high one at -40 C, and only a current that falls with temperature pulls those
  two towards the middle. The Vgs device is now W 2, L 1 um, where iref falls about 12% from -40
  to 105 C and the spread is +-17%. These figures are from operating points of the schematic
  with its DAC load, run by hand and not kept.
- **No model bin.** An nfet_01v8_lvt with 3 um fingers at L = 4 um stopped ngspice with a
  non-positive Pclm. The device is drawn with one finger.
- **Ringing read as slow settling.** Trapezoidal integration rang step to step after the en
  edge and read as 378 ns of settling. The bias bench integrates with gear.
- **Weak start-up pull-up.** A W 0.42 / L 20 pull-up drew about 0.4 uA for good and charged
  slowly. A pair cut off by the core's gate node once it runs replaced it.

Buffers and divider
-------------------

- **TSPC output glitch.** A divider stage holding high dipped to 0.49 V at every clock rise,
  because the output stack raced the discharge of the precharge node and its middle node added
  charge. The precharge pulldown was widened to 2 um, the precharge pfet narrowed to 0.5 um,
  and the output stack put at minimum width with the clocked device at the bottom. The dip is
  now to 1.45 V or more.
- **Slow bank clock edge.** The first bank driver (P 3.5 / N 1.5) gave 184 ps rise at tt,
  because the real load of eight bank flop clocks is about 40 fF and the kit's pfet is about
  3.3 times weaker per width than its nfet. The driver is now P 12 / N 4 (80 ps at tt).
- **A measure cannot start at another measure's time** in ngspice, so duty and clock-to-output
  are built from raw crossing times in a parameter.
- **Bank sample point near T/8 at ss.** With the bank driver hung on the detector clock buffer, so
  that every tap carries one clock buffer input, bank flop 8 flipped 305 ps after P0 at ss on the
  pd bench, against T/8 = 312 ps at 400 MHz. P1 would then read high at lock and raise OVER. The
  buffer's first stage (P 2.4 / N 0.84) drove a 16 um second stage at a fanout near 5. It is now
  P 2 / N 2, so the middle node falls fast and the output rises early. The flip moved to 119 ps
  (tt), 142 ps (ss) and 100 ps (ff), while the falling output edge is slower, which no reader
  uses. With the wider first stage of the next entry it sits at 74 ps (tt), 81 ps (ss) and 59 ps
  (ff).
- **Detector buffer skew under mismatch (row unmet).** The first mismatch run of the detector
  pair (ten fixed-seed samples at tt, ``pd_match`` bench) gave a skew sigma of 2.9 ps, against a
  3 ps share at three sigma. Standalone runs of two buffers put nearly all of it in the first
  stage, which switches on the slow tap edge. Widening that stage helped as the square root of
  its area, and every width adds its gate to each of the nine taps. Each row below is one run of
  ``signoff sim signoff/mandl.toml pd_match --corner tt --samples 10``, and the input
  capacitance is estimated from the gate area:

  ===================  ===========  ===========  ===================  ======================
  First stage P / N    Input        Skew sigma   Skew, three sigma    Tap offset, three sigma
  ===================  ===========  ===========  ===================  ======================
  2 / 2 um             about 6 fF   2.87 ps      -9.2 to 8.0 ps       -13.9 to 13.6 ps
  4 / 4 um             about 11 fF  1.70 ps      -5.2 to 4.9 ps       -6.8 to 6.6 ps
  6 / 6 um             about 16 fF  1.34 ps      -4.0 to 4.0 ps       -6.3 to 5.8 ps
  4 / 8 um             17 fF        0.90 ps      -2.6 to 2.8 ps       -5.5 to 4.9 ps
  ===================  ===========  ===========  ===================  ======================

  The last column is the whole detector offset at the taps (the detector was doubled between
  the first and second rows). We first kept 4 / 4, since meeting 3 ps with equal devices would
  need a first stage near 12 / 12 (about 30 fF on every tap). A 10 mV offset on each device in
  turn then showed that the first-stage nfet alone carries nearly all of the skew variance, so
  only that device was doubled, to 8/0.15 in two fingers, and the tap buffer's second stage went
  from 4 / 2 to 6 / 3 um to drive the wider input. That last row meets the 3 ps share at tt. Its
  input is measured (charge over swing on a 0 to 1.8 V step at tt). The same samples at ss give
  -3.4 to 3.6 ps, which the row does not judge.
- **Bank clock fall read across the window start.** At ss the bank clock was still falling when
  the buffers bench started reading, so the falling edge came out at -2403 ps. Tap figures are read
  from 0.4 ns into the cycle, where the bank clock is low at every corner.
- **Divider check averaged two periods.** A divider alternating three and five reference periods
  would have passed. Each output period is now held to four reference periods on its own, and the
  forced start states run at 200 and 500 MHz as well as 400 MHz.

Delay line and DAC
------------------

- **Fine MSB not monotonic at ss and -40 C.** The delay rose from fine 31 to fine 32 at every
  coarse code, by 20 to 120 ps. The code switches were nfets with their gates at vdd and their
  sources at vbn (about 0.8 to 1 V), which left almost no gate drive at the cold slow corner with
  body effect. The switches are now pfets driven by inverters inside the DAC, sized for each
  bit's current.
- **Bench and post script disagreed on the lock code** when the table was not monotonic. Both
  now replay the same binary search (coarse bits at fine 32, then fine bisected), so a
  non-monotonic DAC shows up in band reach or fine step rather than as a crash.
- **Fine step near 15 ps at tt in the first sizing.** The first reference diode of 14 units gave
  0.71 uA a unit against the plan's slower line estimate. The diode is now 25 units (0.4 uA a
  unit), centred on the measured line gain of about 160 uA.ns plus a fixed 0.6 ns.
- **Falling edges drifted along the line.** In the first cut the high time shrank by about 30 ps
  a cell, so the falling edges were spaced 29 to 35 ps short of T/8 (the design review's open-loop
  runs). Each edge crosses one inverter output that rises and one that falls, and the two cost
  the same time only when the mid node and the output carry equal loads. The output also carried
  the tap buffer and more wire. The cell now has a dummy tap reader on its mid node, a copy of the
  tap buffer's first stage whose output is loaded by the gates of a copy of the second stage, and
  equal wire estimates on both nodes. A dummy first stage with only its wire on its output still
  left some drift at ff, because its input then saw less Miller charge than the real reader's.
- **Tap buffer tripped well below mid-rail.** The first stage (P 1.5/0.3, N 1/0.3) pulled down
  much harder than it pulled up, so the outputs' duty ran several percent above the reference's.
  The kit's pfet at L = 0.3 um works close to its threshold at mid-rail, so widening it moves the
  trip point only slowly while it loads the tap heavily. The nfet is now 0.6/0.5 at the same
  0.3 um2, which balances the first stage's edges against the second stage's. These were
  open-loop sizing runs that were not kept, and the tap_duty row now holds it on the line bench.
- **Line gain up by a third.** The dummy reader raised the line gain from about 167 to 226
  uA.ns and the fixed delay from about 0.54 to 0.64 ns at tt (fits of D = D0 + K/I over the
  single-edge table). At the old currents the tt fine step fell from 8.6 to 5.2 ps and the
  top-code delay rose from 1448 to 1871 ps (line bench at tt, schematic). A reference diode of 18
  units still left the slow-cold crossing at a 4.3 ps step and 2036 ps at the top code, so the
  diode is now 17 units and every DAC current is 1.47 times the old one, with the ratios kept (I0
  60 units, coarse step 24 units, HOP 192).
- **Line bench past its time limit.** With the tap readers on every tap and the 63-unit DAC the
  deck has about 870 devices, and the first running-clock version took over 10 minutes at tt and
  ff. A ``reset`` to apply a new code reloads the kit models (about 9 s), and at ff and -40 C every
  operating point fell back to about a thousand iterations of gmin stepping on the long inverter
  chains. The bench now alters the code and reference sources in place, gives the chains'
  nodes their rail levels as nodesets (46 iterations), stops each single edge once P8 has risen,
  takes the running clock on its third edge, and decides a search step from its single edge
  where that is over 100 ps from the period. It then took 6.6 min at tt, 7.2 at ss and 8.1 at ff
  against its 10 minute limit, two runs side by side on a machine loaded to about six of its
  eight cores.
- **Running-clock runs cut short.** A tighter run length counted the line's delay from the pad
  and left out the input buffer and D0 ahead of p0 (about 0.7 ns), so at ss every code near the
  lock lost its third p8 edge. The search read those codes as long and the bench failed on the
  missing window codes. The run length again allows 0.8 ns plus 1.15 times the single-edge delay.
- **Edge counts never matched.** Crossings counted from a sign vector came out as 0.999999 and
  4.999999, so an exact comparison saw no edge on every run. The counts are rounded first.
- **Starving devices at W 6, L 0.84 um ran out of overdrive at ss.** The starving devices went
  from W 12, L 0.42 um to W 6, L 0.84 um (nf 2, the same gate area) for matching, with the DAC's
  diodes alongside. On the extracted line (line bench, ``build/recentre_line0``, DAC unchanged)
  the top code gave 2442.8, 3159.7 and 1875.5 ps at tt, ss and ff against 1958.9, 2429.8 and
  1583.1 ps before. At ss the line never came down to the period (the search ended at coarse 15,
  fine 63 with 3141 ps on the running clock), and the fine step near the lock fell to 1.31 to
  1.72 ps at tt and 0.70 to 0.91 ps at ss. The pfets set the limit. At W/L = 7 even 1.5 V of
  source-gate voltage (vbp at 0.20 V, with MMN in triode) leaves them short of the ss top current.
  In a DC operating point at ss (1.71 V, 105 C) at the top code, a copy of the starving pfet
  carried 74 uA at 0.85 V of drop against 117 uA in the nfet copy, where the W 12, L 0.42 pfet
  carried 113 uA with vbp at 0.49 V. No DAC setting can fix this, because more current only pulls
  vbp further into MMN's triode region.
- **W 24 at L 0.84 um restored the drive but broke the running clock.** This was tried on a copy
  of the extracted netlist with every starving finger widened fourfold and the DAC's diodes to
  match (reference 9 units, I0 44 units), with no layout drawn. The ss top code fell to 1794 ps,
  but the line gain fell to about 100 uA.ns, so at that DAC scale the lock moved to coarse 0 at
  every corner. At that current the running-clock delay stood 88.5 ps (tt) and 64.9 ps (ss) from
  the single-edge delay, beyond the 50 ps that the line bench's search trusts. The likely cause,
  not checked further, is charge shared between the larger starved-node junctions and the output,
  which does not recover between edges at the low lock current. A pfet of W 24 with the nfet at
  W 6 (reference 12 units) reached 2209 ps at ss, but the band reach fell to 21% in the upper
  bands, most likely because vbn rose past about 0.95 V there and the fine units' nfet switches
  lost their gate drive (not checked in that variant). Neither was kept.
- **W 12 at L 0.84 um, with the DAC re-centred, still misses at ss.** The starving devices are
  now W 12, L 0.84 um (nf 2), the DAC's diodes W 12 (dump diode 15), the reference diode 12
  units (0.83 uA a unit at 10 uA) and I0 40 units. The coarse step stays at 24 units, so HOP is
  unchanged. On the drawn and extracted line (line bench, ``build/recentre_line``) the top code
  gives 1741.3, 2254.2 and 1347.4 ps (tt, ss, ff), code 0 8024.4, 9007.7 and 7095.6 ps, the least
  band reach 119.9, 120.0 and 117.5%, and the fine step near the lock 7.76 to 8.71, 2.39 to 2.66
  and 13.13 to 14.73 ps (lock codes 4/33, 8/45 and 2/39). Fits of D = D0 + K/I over each
  single-edge table, with I the DAC's output current at the nominal 10 uA reference, give the
  following gains.

  ================================  =====================  =====================  =====================
  Line                              tt                     ss                     ff
  ================================  =====================  =====================  =====================
  Schematic, W 12, L 0.42 um        226 uA.ns, 0.64 ns
  Schematic, W 12, L 0.84 um        99 uA.ns, 0.77 ns
  Extracted, W 12, L 0.42 um        291 uA.ns, 0.90 ns     317 uA.ns, 1.25 ns     260 uA.ns, 0.61 ns
  Extracted, W 6, L 0.84 um         290 uA.ns, 1.25 ns     316 uA.ns, 1.81 ns     258 uA.ns, 0.83 ns
  Extracted, W 12, L 0.84 um        216 uA.ns, 1.05 ns     229 uA.ns, 1.50 ns     196 uA.ns, 0.72 ns
  ================================  =====================  =====================  =====================

  The fits leave up to 0.2 ns (L 0.42) and 0.5 ns (L 0.84) between table and curve, because D0
  grows with the current as the starving devices leave saturation. The W 12, L 0.42 um schematic
  figure is the tt fit of the entry on the line gain above, with the wire estimates that the
  schematic then carried. The W 12, L 0.84 um schematic has no wire estimates, since the extracted
  netlist now carries them, and was run at tt only (line bench with the drawn line left out,
  ``build/recentre_line_schematic``). It gives 1102.6 ps at the top code, 4077.7 ps at code 0 and
  a lock at coarse 0, so the DAC must be centred on the extracted line and never on this
  schematic.

  The fine step goes as If (T - D0)^2 / K. Near the ss lock current D0 is about 1.6 to 1.85 ns
  against about 0.8 ns at ff, and the bias gives 8.61 uA at ss against 11.92 uA at ff. The ff
  step is therefore about 5.5 times the ss step at any common scale of the DAC (13.9 against
  2.55 ps in the middle of each window), where the 4 to 15 ps window allows 3.75, and the ss
  step stays short (``fine_step``). The ss top code and the ff fine step pull that scale in
  opposite directions, so the top code at ss sits 4 ps over its 2250 ps (``range_fast_end``)
  while the ff step stands at 14.73 ps. The tap duty error
  also rose to 3.97% at ss and 3.67% at ff against 3% (2.93% and 1.53% before). At ff the high
  time grows along the line at 60% duty, and at ss it shrinks at 40% duty.

  On the schematic DAC and bias at the new currents, the worst fine DNL in five mismatch samples
  is 0.20, 0.20 and 0.23 LSB (tt, ss, ff; ``dac`` bench, ``build/recentre_dac``), and the bias
  settles 245.6, 287.9 and 224.7 ns after en (``bias`` bench, ``build/recentre_bias``), so both
  rows hold. Two margins were lost with them:

  - vbn and vbp now take 7.6 to 8.4 ns (tt), 8.8 to 9.0 ns (ss) and 6.9 to 7.3 ns (ff) to come
    within 1% after one fine LSB, and 8.7 to 9.9 ns after a coarse step (``dac`` bench), against
    4.7 to 6.0 ns before (the entry on vbp settling below). The diodes have twice the gate area
    and run at a higher overdrive.
  - vbn sits at 0.91 V at the ss top code against 0.80 V before, from the longer diode and the
    larger top current, which leaves the fine units' nfet switches less gate drive. In DC operating
    points at ss, 1.71 V and -40 C, the switch of unit 1 drops 0.08 V at coarse 8, 0.29 V at
    coarse 10 and 0.74 V at the top code, where the unit no longer carries its current. At 105 C
    the drop at the top code is 56 mV.

  The loop bench at ss (``build/recentre_loop``) does not lock on transistors. The settling run
  of the model locks in 0.53 us, but the transistor cycles make one wrong decision, and the mean
  errors at the held codes two below, one below, at and one above the lock code 8/49 are -0.09,
  -2.18, -4.57 and -6.80 ps against the detector's threshold of -0.16 ps. The wrong decision was
  not traced to its hold. With a fine step of about 2.3 ps the code two below sits only 0.07 ps
  above the threshold. The phase error reads 4.57 ps, the dither 6.53 ps and the power 4.02 mW.
- **Lock point too close to the unstarved delay at ss (recorded attempt).** After the DAC was
  re-centred on the extracted line (reference 12 units, I0 40, coarse step 24 units) the ss top
  code, the ss fine step and the ss and ff tap duty were out. We doubled the cell's inverter
  devices (pfets W 4 um as two W 2 um fingers, nfets W 2 um, all at L 0.15 um). The cell pitch
  grew from 7.8 to 10 um, and the wiring on each tap and mid node from about 5.9 and 4.6 fF to
  7.2 and 5.7 fF (PEX of ``signoff/mandl_line.toml``). A fit of D = D0 + K/I over the ss
  single-edge codes under 4 ns moved D0 from 1716 to 1238 ps, but K doubled, because the next
  cell's gates and the switches' own drains now carry most of each node's charge. The ff to ss
  ratio of fine steps fell from about 5.5 to 3.6, so the DAC could be re-centred at a larger
  unit (reference 8 units, coarse step 20 units). All figures are from ``signoff sim
  signoff/mandl.toml line`` on the extracted line:

  ==========================  =======================  =======================  =======================
  Row (ss / tt / ff)          Before                   Reference 12             Reference 8, step 20
  ==========================  =======================  =======================  =======================
  range_fast_end (ps)         2254 / 1741 / 1347       2276 / 1812 / 1442       2146 / 1671 / 1295
  range_slow_end (ps)         9008 / 8024 / 7096       16072 / 14020 / 12307    10352 / 9084 / 7948
  band_overlap, least (%)     120.0 / 119.9 / 117.5    119.8 / 119.2 / 112.9    125.2 / 137.2 / 133.5
  fine_step (ps)              2.39-2.66 /              2.68-3.32 /              4.24-4.86 /
                              7.76-8.71 /              6.24-6.95 /              9.23-10.57 /
                              13.13-14.73              9.19-10.16               14.13-15.32
  falling_spacing (ps)        5.36 / 5.70 / 8.28       7.40 / 4.79 / 5.43       7.14 / 5.18 / 7.06
  tap_duty (%)                3.97 / 1.51 / 3.67       5.32 / 1.88 / 2.25       5.33 / 1.90 / 2.28
  ==========================  =======================  =======================  =======================

  The top code and the ss fine step are now met, and the ff tap duty with them. Three ff fine
  steps (15.11 to 15.32 ps) sit just over 15 ps. The unit that would fit both ends, about 1.2 uA,
  lies between the 1.11 and 1.25 uA that 9 and 8 reference units give at 10 uA. The ss tap duty
  got worse (5.33% against 3.97%) and is not explained yet.

- **DAC re-centred on the extracted line, with the first cell kept.** Neither the longer
  starving devices nor the doubled inverter devices kept every row (the two entries above), so
  the cell went back to W 12, L 0.42 um starving devices and minimum inverter devices, and the
  DAC alone moved to the extracted line's gain. A fit of D = D0 + K/I gives 226 uA.ns at tt on
  the schematic with its wire estimates, and 291, 317 and 260 uA.ns at tt, ss and ff on the
  extracted line (D0 of 0.90, 1.25 and 0.61 ns). The unit went from 0.59 to 1 uA (reference
  diode 17 to 10 units at 10 uA), I0 from 60 to 48 units, and the coarse step stays at 24
  units, so HOP stays 192. The line bench on the extracted line (``signoff sim
  signoff/mandl.toml line --corner tt,ss,ff``) gives, before and after the move:

  ===========================  ===========================  ===========================
  Row (tt / ss / ff)           Schematic's DAC              Re-centred DAC
  ===========================  ===========================  ===========================
  range_fast_end (ps)          1958.9 / 2429.8 / 1583.1     1643.7 / 2100.5 / 1294.3
  range_slow_end (ps)          9320.1 / 10454 / 8224.5      6992.9 / 7897.2 / 6091.3
  band_overlap, least (%)      not recorded                 112.35 / 121.34 / 121.03
  fine_step (ps)               4.67-5.26 / 2.19-2.53 /      8.03-8.94 / 3.63-4.17 /
                               7.40-8.02                    12.66-13.48
  400 MHz lock code            9/34 / 14/51 / 5/54          4/39 / 7/48 / 2/42
  falling_spacing (ps)         4.05 / 3.40 / 4.20           4.05 / 3.35 / 4.65
  tap_duty (%)                 0.54 / 2.93 / 1.53           0.56 / 2.93 / 1.58
  ===========================  ===========================  ===========================

  The ss fine step stays short of 4 ps. The ff step is 3.71 times the ss step, because the ss
  lock sits nearer the line's unstarved delay and the bias gives 8.60 uA at ss against 11.91 uA
  at ff (``bias`` bench), and the 4 to 15 ps window allows 3.75. With whole reference units the
  unit can be 1 or 1.11 uA, and 1.11 uA would put the ff step at about 14.97 ps, so 10 units are
  kept and the row stands in ``signoff/pending``. With the new DAC the loop bench locks at tt,
  ss and ff (phase-error bound 4.72, 4.34 and 10.75 ps, dither 9.46, 9.35 and 13.80 ps, power
  4.41, 4.30 and 4.69 mW), the bias settles in 242.6, 283.9 and 221.7 ns, the worst fine DNL of
  five samples is 0.21 LSB, and vbn and vbp settle within 2.2 to 2.9 ns of a code step (``dac``
  bench). At ss, 1.71 V and -40 C the least band overlap is 109.44% and the fine step 3.55 to
  4.13 ps (``signoff sim bench/crossings.toml line --corner ss_cold``), which stands as an open
  item. These runs were made on the commit that re-centred the DAC, on the extracted line.
- **Pull-up switch at the ss top code.** With the matching sizes (starving devices 17/0.6, pull-up
  switch 4/0.15 in two fingers) the switch still trims the top-code current at ss. An operating
  point of the cell's pull-up half, with mid held at half supply and vbp from a 17/0.6 diode
  carrying the current that the DAC gives a 12/0.42 starving pfet, gives at the ss top code
  (15/63):

  ==================  ================  =====================  ==============  ==============
  ss condition        Switch drop       Starving Vsd / Vdsat   Current         With 8/0.15
  ==================  ================  =====================  ==============  ==============
  1.8 V, 27 C         0.50 V            0.40 / 0.39 V          165 uA          172 uA
  1.71 V, -40 C       0.56 V            0.29 / 0.33 V          142 uA          152 uA
  1.71 V, 105 C       0.46 V            0.40 / 0.43 V          160 uA          169 uA
  ==================  ================  =====================  ==============  ==============

  At the ss 400 MHz lock code of the extracted line (7/48) the starving device keeps 0.20, 0.12
  and 0.17 V over its Vdsat, so the fine step there is the starving device's. A 6/0.15 switch in
  three fingers leaves 0.36 / 0.33 V cold and 0.49 / 0.43 V hot, but its gate loads every line
  node. On the schematic line (no wire estimates, ``signoff sim`` of the ``line`` bench at ss with
  the line's layout left out) it took the top-code delay from 1682 to 1893 ps and the code-0
  delay from 9939 to 13122 ps, and moved the 400 MHz lock code from 5/49 to 8/47. The lost 6%
  of current costs less than that, so the switch stays at 4/0.15. The operating points are
  scratch decks on the schematic cell with the DAC schematic of commit ce17c02 (``signoff sim``
  at corner ss with ``--at temp`` and ``--at vdd``).

Closed loop
-----------

The loop was first closed around a behavioural line in the logic testbench (Icarus), which
settled the logic's search, gears and lock rules. The transistor blocks were each run on their
own benches and then put into the ngspice loop together, not one at a time, because they were
ready at about the same time. The entries below are what the transistor loop taught.


- **The transient ran twice.** With ``run`` in the control block, ``ngspice -b`` runs the
  transient once for the block and once more for the ``.tran`` card, and the second set of
  measures overwrote the first. Without ``run``, the block ran before the transient and found no
  vectors. The block now runs the transient, writes the waveforms and quits.
- **Measures at the last time point were out of interval.** The codes and flags are now read one
  reference period before the end of the run.
- **100 ns of loop took 5 minutes** with the default tolerances, 12.5 ps steps and kit buffer
  cells between the logic and the DAC. KLU, a relative tolerance of 2e-3, a 25 ps step cap and
  the logic's output stage as its bridge behind 1 kOhm brought a 1.7 us run to about 21 minutes
  at tt (1.9 to 2.0 us of simulated time would still be near the 30 minute budget).
- **Dither of 39.7 ps at tt (limit 30 ps).** Every code change made the next P8 edges land 25
  to 30 ps early, and the line recovered over two or three reference cycles. The DAC switched its
  unit sources off, so their drain nodes rose to vdd and dumped their charge into the diode that
  sets vbn when they were switched on again (up to 7 mV on vbn and 9.5 mV on vbp as a cycle mean,
  and P8 edges up to 194 ps early on a 31 to 32 carry in an open-loop run at tt). Every unit now
  conducts all the time and is steered between vbn and a dump diode near vbn's voltage. In the
  same open-loop run no edge then lands more than 3.4 ps outside the two settled values. The
  dither row took three attempts, each a closed-loop run (``signoff sim signoff/mandl.toml loop``):

  ========================================  =========  =========  =========
  Attempt                                   tt (ps)    ss (ps)    ff (ps)
  ========================================  =========  =========  =========
  First cut                                 39.7       18.5       30.5
  Divider behind its own clock buffer       37.1       not run    not run
  Steered DAC, with the divider buffer      11.5       7.2        15.0
  ========================================  =========  =========  =========
- **Regular pfet steering switches left triode at ss.** With the source about 1 V below the
  n-well, body effect puts the pfet threshold near 0.8 V, and an on switch sat at Vsd 0.26 V
  against Vdsat 0.22 V. The switches are pfet_01v8_lvt at L = 0.35 um (Vsd 0.11 V or less against
  a Vdsat of at least 0.27 V at ss).
- **A 4-cycle pattern of 8 ps on every tap.** The divider's clock load changes with its state,
  and it hung on the same input buffer output as the line. The divider now has a clock buffer of
  its own.
- **A restart took the search instead of the preset.** The bench host first wrote CTRL once with
  restart, preset and fast gear set, but a restart write leaves the other CTRL bits alone, so the
  preset bit stayed clear and the logic searched from the reset code. An Icarus check of the host
  around mandl_logic found it. The host now sets the preset and fast gear bits in one write and
  writes the restart on its own.
- **A 3.6 GHz ring of the whole die on its bond wires.** Both pads first had their 1 pF to the
  board ground, so the die's common mode rang on the two wires in parallel with a Q near 300. The
  200 ns start of the loop at tt took 136,000 Newton iterations against 72,000 without it. The vdd
  pad's capacitance now goes to the substrate (vss), and the die sits on a grounded paddle
  through about 5 pF and 10 Ohm of substrate, which damps the common mode.
- **Gate-capacitance decoupling stopped the ff run.** With 95 pF of nfet gate capacitance behind
  the bond wires, the ff loop stopped at 4 ns with "timestep too small" at the bond-wire node. The
  same deck ran with linear capacitors or with damped bond wires. The decoupling is now kit MIM
  capacitors, which take four times the area.
- **Latches balanced at mid-rail.** The DC point left every sense-amplifier latch at about 0.86 V,
  and the ff run with a 50 ps step cap stopped at 5 ns as they resolved. The loop decks set each
  latch to a definite state with ``.ic``.
- **trtol had no effect.** ngspice lowers trtol to 1 wherever an XSPICE device is in the circuit
  (the log says so), so ``.option trtol`` and ``itl4`` changed nothing and half the steps were
  under 14 ps with a 25 ps cap. ``set xtrtol=7`` puts the default back, and 78% of the steps then
  sit at the cap. A 50 ps cap was also tried and moved the lock code at tt by one fine step, so
  the cap stays at 25 ps.
- **A port wider than 32 bits hangs the Icarus shim of d_cosim.** The 63 unit lines leave the
  testbench top in three ports of 21.
- **The transistor cycles searched from coarse 0.** The first run of ``bench/lock_cycles.sp`` at
  tt read OVER on the first trial at the reset code and ended the search at 8/1, with every hold
  reading short by 280 ps. The host held its coarse code in a continuous assignment, and the
  Icarus shim of d_cosim passed on no value for it before the first change, so the DAC sat at
  coarse 0 through the DC point and the start cycles. The host now sets every output in an
  ``always_comb`` block, and the same run found 4/56.
- **The loop bench reads locked = 0 at tt, with L-1 inside the detector's decision.** In
  ``signoff sim signoff/mandl.toml loop --corner tt`` the search read its last trial at 4/55 as
  long and took L = 4/56. At a fixed code P8-P0 alternates with the cycle's parity, by 1.1 ps
  peak to peak at tt and about 2 ps at ss and ff, and at 4/55 it swings between -0.9 and +0.2 ps
  around a detector offset of -0.16 ps (window 0.31 ps, from the model's detector fit). Two of the
  four settled decisions at L-1 read short, and the settled mean at L-1 is -0.28 ps, so P8-P0 at
  L-1 and L do not bracket T. ss (7/44) and ff (3/37) lock. The parity pattern comes from the
  divider. The supply current alternates by about 60 uA (1.95 and 2.01 mA as cycle means), the
  die supply by 0.4 mV, vbn by 0.05 mV and vdd-vbp by 0.08 mV. Putting the divider and its
  buffer on a rail of their own behind about 200 Ohm and 20 pF of MIM was tried at tt
  (``signoff sim signoff/mandl.toml lock_cycles``). The die supply's swing fell to 0.15 mV, but
  the supply current still alternated by 60 uA (the retime flops switch on every clk_logic edge),
  and P8-P0 still swung by 0.8 ps. The search then took L = 4/55, which sits at -0.2 ps against
  the -0.16 ps threshold, and its settled decisions alternated again. The rail was not kept. The
  rule failed whenever a code sat between T and the detector's threshold or inside the parity
  swing, while the whole transistor loop at tt (``make loop-full``) locks 410 ns after its preset
  and ends at 4/55, with a mean P8 error of 3.6 ps over 80 cycles (1.1 ps over 200 cycles in
  ``make loop-check``). The rule was changed after a fresh review (doc/design_review.rst, U1 to
  U3). The host now holds L-2, L-1, L, L+1 and back, each parity of the reference cycle must turn
  from long to short exactly once on the way out and read the same on the way back, the outer
  codes must bracket the detector's fitted threshold, and the phase-error bound takes every code
  at which either parity turns. A tt run with the new holds reads locked = 1 with a bound of 8.4 ps
  over 4/54 to 4/56.
- **Dither counted a step that the loop never takes.** With L-2 held before L-1, the disturbed
  first edge at L-1 after L-2 entered the dither span at ff, which read 33.8 ps. A hold's
  disturbed edges now count only after a step between two codes of the span, and the same ff
  cycles give 12.5 ps.
- **Bare dummy clock buffer outputs did not cause the ff Newton count.** The seven tap dummies
  and the detector's data dummy drove nothing. A 20 ns scratch run of the core at a fixed code
  (2/40, 400 MHz reference, schematic line with the matching sizes, ``signoff sim`` at ff, that
  is 1.89 V and -40 C) took 46,120 Newton iterations over 1,648 time points (28.0 a point, 250
  rejected) with them bare and 39,782 over 1,546 (25.7 a point, 225 rejected) with each loaded by
  17 fF, a clock buffer input. The same deck takes 5.3 a point at tt. The loads stay, since the
  real buffers carry them, but most of the ff count comes from elsewhere. A 2 fF load on the
  dummy bank flop's bare output changed nothing (26.2 a point), and without the divider it took
  30.9. Without the nine retime flops the deck takes 5.3 a point, and with the detector and bank
  flops taken out and the retime inputs held low, 5.6, so the ff count comes from the retime
  flops while their inputs move.
- **Ideal capacitors in the core netlist.** The 17 fF loads of the entry above went into
  ``spice/mandl_core.spice`` as eight ideal capacitors (``cdummy1`` to ``cdummy7`` and
  ``cdummydata``), which a chip built from the netlist would not have. Every bench simulated the
  core as written and no test read its elements. Each load is now a MIM plate of 2.77 by 2.77 um,
  17.05 fF at the nominal plate (20.3 fF with the high plate of ss, 14.2 fF with the low plate of
  ff), near the 16 fF input of a clock buffer. ``tests/test_spice_levels.py`` fails on any element
  of a level in ``spice/`` that is neither a kit device nor a subcircuit instance; on the core with
  the ideal capacitors it named the eight. In the fresh-clone CI run of commit ac084cb every row
  held. Against the run of commit 65e90f9 the ``loop`` bench moved at ss (phase error 3.36 to 3.35
  ps, dither 7.73 to 7.72 ps, power 5.38 to 5.41 mW) and at ff (5.66 to 5.42 ps, 11.42 to 11.37 ps,
  5.87 to 5.84 mW), the ``agree`` error at ff from 1.86 to 2.14% and the model's longest locked run
  at tt from 7 to 6. The benches that do not hold the core gave the same figures. The ``agree``
  bench on commit fdcb463, before the change, gave the listed miss ``agree_lag_doubled`` as 3.95,
  4.13 and 2.25% at tt, ss and ff, against 3.95, 4.12 and 2.52% after it, so no listed miss moved
  by a tenth the wrong way.

Detector and sampling flops
---------------------------

- **Time step too small in the detector search.** PWL corners a fraction of a ps from the clock
  breakpoints stopped the run. The data input is a pulse source whose delay sets the skew.
- **Stale measure at the end of the run.** A measure at the last time point was out of interval
  and its stale value fed the search. The read point moved inside the run, and each read sets a
  sentinel first that stops the run if it survives.
- **Search state lost between runs.** Vectors made by ``let`` vanish at each ``run``, because
  every run opens a new plot. The search keeps its state in shell variables.
- **Detector offset read at the sources.** The first pd bench reported the source skew at the
  flip, but the two drivers load differently and gave 0.9 ps of skew at the pins at zero source
  skew. Each search run now measures both edges at the pins and reports the skew there.
- **Checks that passed on an unread output.** A q level that could not be read left the pd and
  retime checks passing, and the retime bench then printed a clock-to-output of 0, or a setup of
  -1000 ps when d had no edge at the pins. Every read now starts from a sentinel that stops the
  run if it survives. A known-answer test on a behavioural stand-in flop found all three.
- **Silent comparisons.** ``let x = a > b`` makes no vector in ngspice, so a capture check did
  nothing. Plain ``if`` comparisons replaced it.
- **Detector offset under mismatch.** Ten fixed-seed mismatch samples at tt gave a detector
  offset sigma of 3.4 ps (three sigma about 11 ps against the 6 ps share). The sense devices were
  near minimum width, and the mismatch of the pair and the latch reaches the decision with
  little gain. Their widths were doubled, which gave a sigma of 1.39 ps and a three-sigma band of
  -4.5 to 3.9 ps. The detector's pins now carry about 9 fF instead of 4.5 fF.
- **Word comparisons and counted loops in the control block.** ``if $flop = detector`` was never
  true, so the detector search ran as a second bank search, and ``repeat $count`` is not accepted.
  The searches loop over numbers and repeat a fixed count.
- **Detector bench at 15 minutes a corner.** With the taps built as output buffers, kit MIM loads,
  clock buffers and the bank, each search run took 13 s under a 2 ps step cap, and the kit MIM
  alone doubled that. A 10 ps cap gave the same figures at tt within 0.05 ps (offset), 0.02 ps
  (buffer skew) and 1 ps (bank sample point), and the bench takes about 2.5 minutes a corner.
- **Time step too small at the last time point.** Runs whose stop time fell on a P8 edge failed
  there. The runs now end before P8 falls.
- **Delay elements in the known-answer test.** Ideal lines copying P0 and P8 to the buffer outputs
  lost the edge breakpoints, and the stand-in flop then read a 12.3 ps offset as 41.9 ps. The test
  uses copies of the deck's own pulse sources, shifted by the buffer delays.

Logic
-----

- **Each clk edge counted twice in d_cosim.** adc_bridge passes an unknown between its
  thresholds, so a rising clk went 0, x, 1 and gave two rising edges. The d_cosim top reads an
  input as 1 only when it is exactly 1.
- **Bank bits reversed.** d_cosim puts a vector's highest bit first, and the first smoke deck
  listed samp1 first, which held OVER on. The decks list samp8 down to samp1.
- **Braces in a control-section measure.** ``{vdd/2}`` is not evaluated inside ``.control``.
  The smoke deck normalises its levels with ``let`` and measures at 0.5.
- **Restart status.** A commanded restart set STATUS.lost, and its write-one-to-clear could not
  reach the loop's own flag. lost moved into mandl_ctrl with a clear pulse, and a commanded
  restart no longer sets it.
- **Lock flag left set by a stopped reference.** The watchdog ran on hclk and could only mask
  STATUS.locked, while the flag and the pin stayed on a stopped clk_logic. After the return the
  pin read 1 at 140 ps of error until the loop noticed. The timeout now clears lock and the
  reversal count asynchronously, releases through a clk_logic synchroniser, and holds no_clock
  until the loop has started its search.
- **Lock fell only through the fast gear.** With CTRL.fast clear a step from 300 to 250 MHz kept
  locked at 1 for 247 cycles, and writing CTRL.restart cleared the fast gear because CTRL was
  written whole. Lock now falls on a run of 32 equal decisions whatever the gear, and a write
  with restart set changes no other CTRL bit.
- **Restart, preset and en did not drop lock.** A restart or a preset 24 steps off went through
  the search or the approach with locked at 1. Every search start, preset load and restart now
  clears lock and the reversal count on the edge that takes it, and en clears them at once.
- **Fine units a cycle behind coarse.** A thermometer register after the counter moved coarse one
  edge before the units at a hop, a jump of a whole band for one cycle. The units are now
  registered beside the counter from its next value.
- **Requests lost across the clocks.** Restart and preset were sampled into clk_logic without a
  handshake, a restart in the bias wait was dropped, a one-cycle OVER was caught about one time in
  four at a 25 MHz hclk, and the state crossed bit by bit. Every request is now held in hclk until
  clk_logic answers, the sticky flags live on clk_logic, and the state crosses inside a CODE
  snapshot that runs without a break.
- **Short en pulses missed.** An en pulse shorter than two clk_logic cycles never reached the
  loop. en now clears its synchroniser directly and resets the loop while it is low.
- **X in the reset test.** The power-up case left the detector inputs unknown past the release
  of reset, so the first search voted on X and coarse went unknown. The testbench hands the
  inputs to the model before the release.
- **$isunknown wrong in Icarus 13.** It returned 1 for a known concatenation of the outputs, so every
  output check failed. The testbench reduces the bits with XOR instead.
- **The model's phase check fired between cases.** The testbench moved the reference while the
  loop was still locked, so the model's locked-error assertion fired on the first edges of the
  next case. Every change of the reference or the line speed now pauses that check until lock
  falls, since no loop can know of a step sooner.
- **Harmonic start at 30% duty beyond the line (listed miss).** The case harmonic_2p71_duty_30
  presets the loop at 2.72 T with a 30% duty reference at 400 MHz. The logic locks from there
  in 111 cycles with a worst delay error of 4.8 ps (``bash tb/run``, the model with the plan
  constants), but the inverter delay is 0.43 ns against a high time of 0.75 ns, and
  the model asserts that the starved line swallows the pulse. The case stays in the logic
  testbench as a listed miss, counted apart from its failures. The decode sweep still covers
  that band of the decode.

- **The step mask hid a stuck lock flag.** The pause of the model's locked-error check after a
  step lasted until lock fell, so a lock that never fell was never checked. With hold set and the
  reference moved from 400 to 380 MHz the pin stayed at 1 at 136 ps of error, and a 48 ps step
  kept it at 1 at 54 ps. The pause now lasts exactly 19 clk_logic cycles (27 while held), lock
  falls on a run of 16 equal decisions, and hold no longer freezes the flags.
- **A held shadow counter dropped a still lock.** The first hold rule let a shadow counter follow
  the held decisions and dropped lock when it moved two DAC steps from the held count. A held
  code sits on one side of the threshold, so every decision is the same and the counter walks a
  count a cycle: locked was low in 9,985 of 10,000 held cycles on a still line. While held, a
  shadow sum of the held decisions now gives the side the held code sits on, and lock falls on a
  run of 24 that begins against it, or on UNDER or OVER.
- **The first held decision is stale.** It was sampled on the code from before the last tracking
  step, and when it fell on the far side of the threshold it gave the shadow sum the wrong sign,
  so ``hold_static_10000_cycles`` dropped lock at held decision 24 once the new cases moved the
  seeded decisions. The first held decision is left out of the sum and the run, and UNDER or OVER
  on it still drops lock. In 120 seeded still holds of 300 cycles on the model, 34 dropped lock
  before and 2 after (``hold_stray_first_decision``, a listed miss).
- **A timeout while held read as not busy.** A timeout's search waits for the release of hold,
  and STATUS.busy was clear meanwhile. busy now covers a waiting timeout search.
- **Hop tables as array parameters.** The first hop tables were unpacked localparam arrays in the
  generated include, which Icarus 13 refuses ("unpacked array parameters are not supported yet").
  The generator now writes each table as a function with a case statement on coarse, which Icarus
  and the flow's slang front end both take.
- **Preset offsets counted in fine codes.** With the fine law in the testbench's DAC, the preset
  cases 24 fine codes from the 400 MHz lock code landed 36 reference units off, because the lock
  sits in a band of 12/8 units a code, and the first decisions read OVER and sent the loop to the
  search. The offset is now counted in reference units, the fine step of a DAC with no law, so the
  cases start as far off in current as before.
- **A held step at the hold's start (listed miss).** In ``register_hold`` the reference steps
  four cycles after the hold is written, so the third counted held decision is the first to see
  it. At the 300 MHz lock code of the fine law (3/44 against 3/38 before) the two decisions before
  it summed to 0, the run of short decisions was not against the sum, and lock stayed high 660 ps
  off the period (``bash tb/run``, commit 8ce8c39). This is the limit of
  ``hold_step_at_decision_1``, and the case stood beside it as a listed miss. With the law moved
  to coarse 8 up and one reference unit a fine code below it, the 300 MHz lock code is 3/38
  again, lock falls 25 cycles after the step, and the case left the listed misses (``signoff sim
  signoff/mandl.toml logic --corner tt``).

Model
-----

The model's constants are fitted at each corner by the ``model`` bench. The entries below were
met while building that bench and the model, on the schematic of the blocks at that time, at tt
unless an entry says otherwise.

- **The model searched up to coarse 15 at 200 MHz.** Its bank sampled the taps at the bank clock
  pin's mid-rail crossing, 268 ps after p0, which is later than p1 at the reset code (D/8 of
  255 ps), so samp1 read the edge that had just passed and OVER held. The transistor bank takes
  its data earlier than its clock pin crosses mid-rail. The bank lag is now the p8 skew at which
  bank flop 8 flips, found by bisection like the detector offset.
- **Flops read before they had decided at ss.** Read 0.5 ns after p0, the detector's output was
  still crossing (480 ps from clock to output at 10 ps of skew) and samp8 still showed its old
  level (it moved about 630 ps after p0). Both are now read 1 ns after p0, which is still more
  than 1 ns before the retime flop takes them at 400 MHz.
- **A 200 MHz clock died in the line at code 0.** On a running clock at coarse 0, fine 0 the
  high time shrank by 0.3 to 0.5 ns a cell and the pulse was gone by P6, so the sweep had no
  settled edge there. The sweep runs that code at 100 MHz. The line's fall is slower than its
  rise at this current, which the line's own work on equal rise and fall addresses.
- **A sweep point took an edge from the next code.** An edge still in the line when the code
  stepped was counted, and code 0/32 read 5686 ps against 5155 ps. Only edges that reach P8
  before the next step are counted now.
- **The line current settles long after the bias current.** The bias current was within 1% at
  100 ns after en, while vbn and vbp were still rising at 200 ns. The bias start is now read
  from the delay of each edge down the line after en, which gives the current as the line sees
  it (start 160 ns, time constant 19 ns, within 1% in delay at 236 ns).
- **Delay noise from the time step.** With a 100 ps step cap the bias run read the settled
  delay with about 10 ps of scatter, which hid the 1% settling. The cap is 50 ps.
- **The I0 fault missed its row.** Drawn as one device of W = 3 um in place of 1 um, the
  too-wide I0 mirror raised I0 only about 1.5 times, and code 0 stayed at 5.5 ns, so 200 MHz
  still locked. In an operating-point check at the same bias, three 1 um pfets carried 2.5 times
  the current of one 3 um pfet, so the kit's narrow device carries more current per width. The
  fault now draws 180 unit devices in place of 60, which puts code 0 at 2.8 ns.
- **Icarus Verilog 13 limits.** ``$isunknown`` on the 68-bit code and en reported unknown for
  known values, a ``case`` on a string stopped the run, and functions take no outputs. The model
  tests for unknowns with a reduction XOR, matches names with ``if``, and uses tasks.

The entries below were met on the ``agree`` bench once it ran the whole transistor loop deck
(``bench/loop_full.sp``) with the preset 12 fine steps below the lock code found in the run.

- **The agree run stopped on the lock flag's measure.** Stopped at 750 ns, before the lock flag
  rose, the deck's ``lock_at`` measure failed ("out of interval") and ``lock_after_preset_ns``
  then had no ``lock_at``. The script read both as a failed ngspice run. It now excuses exactly
  those two measures in the agree run, as the loop bench does, and still fails on any other error.
- **A 50 ps step cap moved the transistor lock by a code.** The run's step sat at the deck's 25 ps
  cap almost throughout (35283 points in 750 ns at tt). With the cap at 50 ps the tt bench took
  15.3 min for 680 ns, against 22.4 min for 750 ns at 25 ps on the same loaded machine, but the
  open-loop search found fine code 55 in place of 54, the P8 error at the same code read about
  7 ps higher, and its scatter from one cycle to the next grew from about 2 ps to about 7 ps. The
  agree run keeps the deck's 25 ps cap.
- **The ff agree run outran its 40 minutes.** The transistor run of 272 reference cycles (680 ns)
  was stopped by the bench's limit at ff. Run again with more time, the bench took 44 min at ff
  on a loaded machine, against 19 min at tt and 17 min at ss. The ff run wrote 36496 time points
  against 32028 at tt, so each step cost about twice the work. About half of every run comes
  before the host hands the loop over (139 to 142 reference cycles), inside the logic's bias
  wait. The bench has 90 minutes now, and its run time is given in the README's CI section.
- **A doubled lag passed the step comparison.** With ``lag_ns`` doubled the model ran one fine
  code further before its first reversal at tt (15 codes from the preset in place of 14) and
  reversed 4 cycles later, yet ``step_error_pct`` read 12.8%, under its 20% limit, because one
  code is about 8% of a 12-step response. At ss the doubled lag read 8.5% against 7.9% for the
  fitted model, and both model runs reached 15 codes against the transistors' 14: the fitted
  model's line is about 3 ps longer than the transistors' at fine 44, within the fit's 3.9 ps
  rms, so its crossing moves by a code. At ff the doubled lag read 7.8% against 7.4%, with the
  same reach of 14 codes in all three runs. The bench prints the reach of each run (the codes from
  the preset to the first reversal) and both figures of the model with its lag doubled, and no
  row reads them. The comparison does not yet tell a doubled lag apart, which stays listed.

The entry below was met by ``make model-frequencies``, which runs the model at 200 to 400 MHz.

- **No room for the preset at 200 MHz.** The search ends on coarse 0 below about 250 MHz (0/12
  at ff, 200 MHz), so a preset 12 fine steps below the searched code fell off the code range and
  the run stopped. Where coarse 0 has no room below, the preset now goes 12 steps above the
  searched code, and the loop settles down onto it.

- **Hops on the fitted constants move more than one fine LSB.** The logic hops by one HOP of
  192 counts at every band end, while the fitted coarse weights differ from 24 units a step by up
  to a quarter of a unit at tt and more at ss (from coarse 11 to 12,
  coarse_weight2 less coarse_weight1 and coarse_weight0 reads 27.15 units against 24). The model bench's hop case,
  with a check of one fine LSB a hop, moved the current by up to 1.36, 4.15 and 1.30 LSB at tt, ss
  and ff on the fits of the CI run of commit fb78185. It stays as the listed miss
  ``model_hop_fitted`` until the hop tables of the fine law.
- **Hop tables of a law that the DAC does not yet have.** The logic now takes its hop tables from
  the fine law, and the model fits one fine weight below the law's coarse code and one from it up.
  On the DAC circuit of this release, whose fine units all carry one reference unit, the fit at tt
  reads the high weight at 0.92 of the low one against the law's 12/7, and the hops moved the
  current by up to 21.3 fine LSB, all 30 over one LSB (``signoff sim signoff/mandl.toml model
  --corner tt``, commit 8ce8c39). The first run of that case stopped the bench: the reference was
  set four codes past the table's landing code, which on such a fit lay inside the band below, so
  the 5 to 6 hop never came. The reference is now set four fine LSB past the band's end on the
  fitted constants, and every case hops.
- **Free DAC weights took up the delay curve's error.** Fitted from the delays alone, the coarse
  weights and the high fine level bent to absorb where the line departs from D0 + K/I. On the DAC
  of commit cf32ea4, whose fine units carry one reference unit at every code, the fit at ss read
  coarse bit 3 at 212.4 units against the 167.2 that the DAC's own current gives, and the high
  fine level at 1.44 against 0.87. At tt the hop case failed by up to 17.8 fine LSB (28 of 30
  hops). The code sweep now records the vbn diode's drain current, averaged over the whole periods
  that end each code, and the coarse weights and both fine levels are fitted to it, with the unit
  set so that the low fine level is the law's. D0, K and I0 are fitted to the delays with those
  weights held. The DAC follows its two-level form within 0.09, 0.17 and 0.09 low fine LSB at tt,
  ss and ff. The delay fit now shows the curve's own error: its rms went from 2.31 to 10.47 ps at
  tt (worst 4.13 to 19.74 ps), 36.7 to 78.7 ps at ss (71.1 to 189.2 ps) and 2.63 to 8.92 ps at ff
  (4.77 to 19.70 ps), on the same sweeps (``signoff sim signoff/mandl.toml model``, commits d6b27eb
  at tt and ss and 8f868dc at ff, schematic blocks around the extracted line). On that DAC the hop
  case reads what the DAC does against the law's tables: about 3 LSB in the low bands, 8 in the
  high bands and 18.1 at the 5 to 6 hop, 30 of 30 over one LSB at every corner. On the DAC with the
  law in circuit (a scratch merge of the DAC's commit 3da7b6c at tt, with the hop tables written
  from its law) the held fit reads 7.53 ps rms (12.49 ps worst) against 4.15 ps free, and 29 of 30
  hops stay within one LSB. The 5 to 6 hop moves 1.56 LSB, mostly because the measured high level
  is 1.70 units against the law's 1.75. The miss stays listed.
- **Late dips in a settled bias run.** With the fine law in circuit the bias run at ff ended on
  three edges 3 to 12 ps short of the settled 2022 ps, while vbn, vbp, iref and fref stood still
  to 10 uV from 300 ns on. The tail test averaged three edges at each point, the last average
  moved by more than half the tail's scatter, and the bench stopped (``signoff sim
  signoff/mandl.toml model --corner ff`` and ``make model-frequencies`` on commit c15a02f). The
  three averages are now over whole fifths of the run.
- **The ff bias run read a settled delay as unsettled.** At ff the line delay after en scatters by
  about 6 ps around 2024 ps once settled, from the time step. The three averages of the tail
  moved by 3.2 ps against a tolerance of 0.1% (2 ps) and did not fall in order, so no exponential
  tail could be drawn through them and the bench stopped. A tail that moves by less than half the
  scatter of its last fifth now counts as settled (start 153.4 ns, rise 19.1 ns, within 1% at
  231 ns at ff on commit 8f868dc).

Fine DAC
--------

- **ngspice hung at time 0 in the closed loop.** The d_cosim wrapper first sent the 63 units out
  as one 63-bit port. The Icarus shim keeps each port in one 32-bit word and loops for ever on a
  wider one once its top bit is set. The units now leave the wrapper in three 21-bit ports.
- **The line bench ran past its 10 minute limit.** With 159 more devices in the DAC each
  single-edge run took about three times as long, and the bench would have needed about
  12 minutes at tt. Each run now stops once p8 has risen past its measure level
  (``stop when``), which left the delays unchanged and brought the bench to 4 min 45 s at tt.
- **vbp settled too slowly after a code step.** At the tt lock current vbp took 6.8 ns after one
  coarse step and 8.3 ns after one fine LSB to come within 1% of its step, against 5 ns. The
  vbp branch ran at the diode current into two starving-pfet widths. It now runs at three times
  the diode current into six (MMN and MDP), with the cell current unchanged. One LSB then settles
  in 4.9 ns at tt, 5.0 ns at ss and 4.7 ns at ff (``dac`` bench, schematic, lock coarse codes 5,
  7 and 3), and in 5.0 to 5.2 ns at tt in three mismatch samples, so the 5 ns figure is not met
  everywhere. What remains is vbn's own time constant of about 0.9 ns, the vbn diode against the
  gates of the cells, which only a larger diode current at the same cell current would shorten.
  A coarse step also kicks the coarse mirror's drain by about 95 mV, which reaches iref through the
  mirror's gate-drain capacitance. iref then recovers over tens of nanoseconds and drags vbn
  behind it, which made one coarse step at ss take 6.0 ns (coarse 8 to 9, one of two mismatch
  samples).
- **A fine step kicked vbn by four times its own size.** Widening the unit's vbn switch from
  0.42 to 1 um, for more current margin at ss and -40 C, made vbn jump 1.5 mV on a 0.34 mV step
  as the switch gate rose, and the tail of that kick set the settling. The vbn switch went back to
  0.42 um (10 mV drop at the top code at ss, 1.71 V, -40 C) and the dump switch went from 1 to
  0.42 um, which leaves a kick of 0.64 mV at tt.
- **A unit drawn twice as wide carried about 1.2 times the current.** The first circuit fault for
  the DAC row drew fine unit 32 at W = 2 um instead of 1 um, and the worst DNL stayed at 0.24 LSB
  in five mismatch samples at tt (the step of unit 32 was 248 nA in the first sample, against a
  mean step of about 210 nA). The kit's pfet model shifts its threshold by a term in 1/W, and the
  units run near weak inversion at 0.4 uA, so a 2 um unit does not carry twice a 1 um one. The
  planted fault gives the unit mult=2 instead, which doubles it exactly (DNL 0.97 LSB at tt). It
  also shows why every unit and the reference diode share one geometry.
- **The fine law's jump opened a gap at fine 32.** The first law in circuit gave the fine units
  one reference unit below coarse 9 and 1.75 from coarse 9 up, on a binary coarse band. The line
  bench reached the targets on the fine step (5.75 to 6.35 ps at ss) but the least band reach
  fell to 69.1% at ss and 68.7% at tt, at the 8 to 9 step. Fine 32 of the upper band carries
  32 times 0.75 units more than the law's own coarse step, so the step that the search decides on
  was twice as long as the half band below it (working-tree runs on commit 813e9fc with the law
  changed, not kept). The coarse MSB now gives that current back, and the law follows coarse3, so
  no decode is needed.
- **A full MSB offset put a hop on the band's end.** With the MSB at 168 units, fine 0 of
  coarse 8 carried what fine 0 of coarse 7 does, and ``rtl/mandl_hop_table.py`` refused the
  downward hop, which would land on the end of its band. The MSB carries 169 units, so the hop
  lands on fine 1 and the step at fine 32 is 25 units against 31 in the half band.
- **The unit switch ran out of gate drive at ss, 1.71 V and -40 C.** The lvt nfet switch to vbn
  had its source on vbn, which sits near 0.9 V at the high codes, so with 1.75 units a unit it
  limited the units' current. At that crossing the least band reach was 104.83% and the fine step
  3.63 to 4.41 ps at the lock code 11 (``signoff sim bench/crossings.toml line --corner ss_cold``,
  commit f7c51a3). The switch is now an lvt pfet behind a minimum inverter, whose source is the
  unit's drain, and the same run gives 118.73% and 6.25 to 7.30 ps (commit 14035bd).

Layout
------

The line is drawn by ``layout/mandl_line.tcl`` and judged by ``signoff run
signoff/mandl_line.toml``. Magic's full DRC, the kit's KLayout deck and the LVS match passed at
the first run. The entries below were met while drawing.

- **Interleaved gate contacts at L = 0.15 um.** The kit's generator puts the gate contacts of a
  two-finger device with L under 0.26 um alternately above and below the fingers, because contacts
  on both fingers at that pitch break the local interconnect spacing. The gate of the dummy
  reader's load (MPDL, W = 4 um) and of the tap buffer's second pfet (MP2, W = 4 um) could then
  only be reached from both sides of the gap. Each was drawn as two single-finger devices of
  W = 2 um with their gate contacts on the gap side, which LVS merges as one parallel device.
  After the doubled sizes every device at L = 0.15 um has two or three fingers, so the redraw
  sets the generator's ``min_allc`` to 0, which puts all contacts on the gap side, and paints one
  poly and local interconnect bar across the pads, which alone sit 0.15 um apart.
- **A rail inside the cell could not be opened for D9 alone.** With vbn and vbp drawn in the cell,
  every cell carried the same piece of rail, so a slip in it opened all ten cells or none and the
  planned fault on D9 had nothing to act on. The bias rails are now drawn once along the row in
  the top cell. The flattened geometry is the same as before (an XOR of every layer is empty).
- **The loop, model and agree benches still simulated the schematic line.** Their scripts build
  their own decks and included ``spice/mandl_line.spice`` after the sign-off netlist, so the
  layout key reached only the deck benches. The scripts now drop that include, and the three
  benches list mandl_line among their cells, so the line comes from the sign-off netlist. Tests
  check that the built decks hold no include of the line's SPICE level.
- **The extracted configuration refused the spacing row.** With the undrawn blocks listed as cells
  of ``signoff/mandl_line.toml``, its spec check failed the row because those cells have no
  layout. They now come in through ``[spice] include`` as schematic subcircuits that ``make
  subckts`` writes from the xschem netlists, and the check notes the kit devices outside the
  layout.
- **The spacing search lost the pulse at ss.** On the extracted line at ss the starting code 3/48
  lost the 400 MHz pulse, and in one sample the next pair of codes then ran with the short reach
  of a search run (3.25 ns), so the higher code, shorter than the 3.46 ns of the lower one but
  longer than that reach, read as lost. Both starting codes now move up
  three bands at a time, at most twice, and keep the 4.5 ns reach of a starting run. The search
  now starts from the one code 8/32, which moves up in the same way.

The line was redrawn for the doubled matching sizes (Design review, Review of the built
specification, H3), with the starving devices of the whole row on one diffusion in each well.
The entries below were met on that redraw, each in ``signoff run signoff/mandl_line.toml --only
drc,lvs,pex``.

- **500.7 fF of wiring on the first redraw.** The generator covers every source and drain strip
  with first metal, and on the four-finger starving devices and the two-finger switches the
  strips of the switching nodes ran beside supply strips (2.2 fF from each starving drain node to
  vdd, 0.7 fF from a tap to the switch's own starving drain). First metal now stays only on strips
  that run to a supply, the others keep local interconnect alone and their vias land through
  their own contacts. With the rings and contact rows of the next entries already moved in, this
  took the wiring from 491.1 fF to 425.4 fF.
- **Gate contacts too near the substrate ring at the gap.** Magic's full rules reported
  licon.9 + psdm.5a (0.235 um from a poly contact to P-diffusion) between the nfet contact row and
  the ring's tap. The ring was first moved 0.03 um the wrong way, which added licon.14. It now
  sits 0.415 um from the contact row's centre.
- **Slivers between vias and wires.** Via pads 0.32 um tall on second-metal wires 0.30 um wide,
  and the tap's landing pad 0.01 um below the buffer's gate bar, left notches under the metal
  spacing (met1.2, met2.2). Horizontal wires through vias are as tall as the pads, and the gate
  risers as wide.
- **Ring clearance and gap height.** A ring centre 0.35 um from the outer diffusion failed
  difftap.3, and 0.4 um passes. Gate contact rows moved 0.65 um towards the gap failed nwell.1 and
  diff/tap.10 at the gap rings, and 0.6 um passes, so the rows sit 0.685 um from the gap centre.

Phase spacing
-------------

The entries below come from the ``spacing`` bench, which finds each mismatch sample's own
running-clock lock code and measures the adjacent spacings there, and from copies of its run
decks.

- **Phase spacing under mismatch (row unmet).** Ten fixed-seed samples at each corner gave a
  worst adjacent error of 28.91 ps at tt, 26.04 ps at ss and 32.10 ps at ff, against 25 ps
  (``signoff sim signoff/mandl.toml spacing --corner C --samples 10``, schematic, commit
  19386d7). Sample 8 is the worst at every corner, and only one sample (two at ff) is over the
  limit. Over the 80 spacings of a corner the errors have a sigma of 7.9 to 8.8 ps on rising
  edges and 9.8 to 10.6 ps on falling edges. Rising and falling errors of the same spacing are
  nearly independent (correlation 0.1), because each edge is set by the other device type in
  each of the cell's two inverters.

  To find the sources, the long run at the lock code of five tt samples (3, 4, 7, 8 and 10) was
  repeated with the threshold offset of one group of devices set to zero, by an ngspice
  ``alter`` of each device's ``delvto`` in copies of the run decks. The kit draws mismatch only
  as that offset, so each group's part is the change it makes. Three groups share the error
  about equally:

  ========================================  ==============  ==============
  Offsets set to zero                       Rising (sigma)  Falling (sigma)
  ========================================  ==============  ==============
  Starving devices (MP1, MN1, MP3, MN3)     4.1 ps          6.5 ps
  Inverter devices (MP2, MN2, MP4, MN4)     5.3 ps          4.5 ps
  Tap buffers, both stages                  4.3 ps          5.7 ps
  Dummy tap reader on the mid node          0.2 ps          0.3 ps
  All four groups                           7.8 ps          10.5 ps
  ========================================  ==============  ==============

  With all four groups at zero, a spread of 3.5 ps (rising) and 2.6 ps (falling) remains. Most
  of it is a pattern of up to about 5 ps that repeats in every sample, with P7 to P8 short on
  both edges and the middle spacings long, so it is not mismatch. The inverter devices are at
  the kit's least length (0.15 um, 1 and 2 um wide), and the tap buffer's first stage has 0.3
  and 0.45 um2 of gate.

  Each group's part falls as the square root of its gate area, so four times the area in each
  group would halve the mismatch, to about 5.2 ps rising and 5.9 ps falling with the remaining
  pattern. The resizing tried since is under Delay line and DAC, and the row stays in the
  pending list.
  Lengths need care there. A trial copy with the starving devices at twice W and twice L (the
  same W/L) ran the line at 1.50 ns at code 3/48 in sample 1, against 2.88 ns, because the DAC's
  diodes stayed at 0.42 um and a mirror keeps its ratio only at equal lengths. A longer starving
  device needs the diodes at the same length.
- **Spacing moved with the time step.** With steps of up to 25 ps the spacings moved by up to
  0.7 ps against a 5 ps run, and P8-P0 read about 3 ps long. The long run at the lock code takes
  10 ps steps (within 0.05 ps of the 5 ps run). The search keeps the line bench's 25 ps, so that
  both benches decide the lock code alike.
- **The search walked one code a run.** On the trial copy above, the two starting codes put the
  predicted lock below code 0, and every code near the bottom of band 0 lost its third edge in
  the run's 1.3 periods. A lost edge reads as long, so each check of fine+1 moved the search up
  by one code, and the run stopped at its limit of 12 search runs. A step now takes the
  prediction only where it falls between the band's known long and short codes and otherwise
  bisects them, and a lost edge moves the estimate on as a delay of the run's full reach would.
  The trial copy then stopped after six search runs, on a lock code whose own edge was lost in
  the line, which the bench reports as an error.
- **A lock check read a short code as long.** At ss sample 7 of the fresh-clone CI run of commit
  e281efd the search found 12/32, with 12/33 at 0.004 ps under the period. ngspice's echo keeps
  six digits and wrote 2500, so the figures read 12/33 as long and stopped. Each clock line now
  also carries the delay's offset from the period, which keeps the digits near it, and the
  figures take the delay from that offset.

Logic flow
----------

The logic goes through the stock ORFS flow by ``flow/run``, timed at the kit's slow and fast
Liberty corners with a 5% derate.

- **Setup missed by 2 ns at the slow corner.** The flow mapped the counter's adders onto the
  kit's full-adder cells, each about 0.9 ns at ss, 100 C and 1.60 V, and the path from samp
  through the decision, the next count and the hop to the unit register took 12.3 ns against
  the 10 ns period. Repair after placement and after the clock tree only reached -1.9 ns. The
  flow now leaves the adders to ABC (an empty ADDER_MAP_FILE), and the same path meets the
  period with about 0.65 ns to spare after routing.

Strobe select
-------------

The entries below come from the ``mux`` bench, which runs one lane's mandl_mux8 on the extracted
line at its running-clock 400 MHz lock code.

- **Rise slower than fall through the mux.** As first sized (pull-ups at 2.4 times the
  pull-downs in every stage, transmission-gate pfet twice the nfet), a lane rise came 37 ps
  (tt) and 70 ps (ss) later after its tap than a fall, so the lane's high time fell to 0.89 of
  T/2 at ss against the 0.9 of the strobe_no_runt row. The two heavy stages (the driver of the
  mux node through the gate, and the lane driver) both pull up on a lane rise, so a pfet that is
  weak at the corner slowed every rise twice. Their pfets and the gate's pfet were widened (P/N
  3.3 and 3.2, gate pfet three times the nfet). A fall now comes 21 ps (tt), 8 ps (ss) and
  36 ps (ff) later than a rise, and the row reads 0.986, 0.951 and 0.945.

Random jitter
-------------

The entries below come from the ``budget`` bench, which kicks the extracted line at its 400 MHz
lock code and runs ``.noise`` on the blocks at their switching points.

- **Kicks read on the wrong edge.** Each node was first kicked at its first crossing after the
  reference edge. The line holds more than a period of delay, so on the late stages that crossing
  belonged to the edge launched a cycle earlier. Each node's edge is now found after the edge of
  the stage before it, and the rail kicks start a cycle after the last stage edge.
- **Bias and DAC noise counted twice.** Each bias and DAC device was first taken at both rails,
  with its two parts added in amplitude as a bound. A kick on vbn already moves vbp through the
  DAC's mirror, so the mirror's share was counted twice. Each device now counts at the one rail
  its noise enters (vbp for the mirror's pfet and diode, vbn for the rest), with its density
  referred to that rail.
- **False operating point at ff.** With ngspice's device bypass on and no nodesets, the ff
  operating point of the rail run settled with the line input at half the supply, which made the
  cells' noise that of a biased amplifier. The bench sets nodesets on the line, the readers and
  the bias, and turns bypass off.
- **The lock-code search ran out of runs at ff.** In the fresh-clone CI run of commit e281efd the
  two codes nearest the period were both short (4/63 and 5/40, 2482 and 2473 ps), so the slope
  through them was nearly flat, and after a long code at 4/52 each guess landed on a code already
  run and walked up one code a run, until the ten runs were spent. The search now predicts from
  the closest long and short codes once both are known, tries the code above a prediction that
  was already run, and otherwise halves the open codes. At ff it found 4/61 in six runs (2.86 ps
  of random jitter, ``signoff sim signoff/mandl.toml budget --corner ff -j 2`` on commit 813e9fc).

Sign-off run
------------

- **Bias nodesets far from the working point.** The line bench ran about twice as long at ff as
  at tt, because 72 of its 80 operating points fell back to gmin stepping, which also left the
  reader latches balanced at mid-rail. The bias nodesets still held sense at 0.5 V and gate and
  vbp at 1.1 V, 0.17 to 0.24 V from the working point of the res_high_po reference, and from
  there Newton failed at ff for most codes. They now sit at 0.66, 1.3, 1.15 and 0.55 V, within
  40 mV of the working point at tt, ss and ff, in every deck that sets them, and every operating
  point of the line bench converges directly. The ff line bench went from 466 s to 307 s with the
  same figures (``signoff sim signoff/mandl.toml line --corner ff -j 1`` on commits f7c51a3 and
  06d0f72, the machine shared).

- **Time-outs at ff under the sign-off's own load.** With the budget, mux and flow benches
  added, ``signoff run`` on the main configuration kept eight benches going at once, and the
  loop, model, budget and agree benches and the flow each keep two processes busy. The load sat
  near 12 on 8 cores, and in the fresh-clone run of commit b324e87 the ff run of the line bench was
  stopped at its 20 minutes (it takes 8.0 min on an idle machine), while the ff runs of the model
  and loop benches had printed no figure after about 20 minutes. ``make check`` now runs that configuration four benches at a time. The four ff runs
  then took 8.4 (line), 9.5 (model), 9.6 (loop) and 8.9 min (budget) side by side (``signoff sim
  signoff/mandl.toml line model loop budget --corner ff -j 4``), with the same figures as before.
- **Nodesets dropped with no error.** The decks that the command benches write, and names that
  match no net, lost their nodesets with only a warning, and the dac, pd, retime and buffers decks
  fell back to gmin stepping at ff. Every deck now lists its nodeset nets and reads them back after
  its first analysis, so a missing net is an ngspice error that voids the run.
- **The loop bench stopped on a name it shadowed.** A helper added to ``bench/loop.py`` took the
  name of a text label inside ``main``, and the tests called the helper alone, so the loop bench
  failed at every corner in a fresh-clone run (``UnboundLocalError``). The helper was renamed, and
  a test now runs the bench's ``main`` on canned cycles.
- **The spacing bench's search took 5 to 12 runs a sample.** The 30 mismatch samples took 53
  run-minutes in the fresh-clone CI run of commit 775f571, because each one searched its own lock
  code from two starting codes three bands apart (at ss the first of them lost the pulse) and then
  checked the band edges one run at a time. The search now starts from 8/32, predicts a band's
  fine code from the slope of the model at its one known code, runs fine 32 of the band above
  first and predicts again after entering a band from above. It took 135 search runs against 210
  with every lock code of the 30 samples and of the mux bench's three corners unchanged, and the
  long run ends after the fifth P8 fall, which moved no spacing by more than 0.04 ps. These did
  not help and were left out: ``.option bypass=1`` (the search delay at 7/44 moved by 7.2 ps with
  no gain in speed), saving only the pad and taps (no gain), a long run of two cycles (spacings
  moved by up to 0.09 ps), the delay on the second P8 edge (about 10 ps shorter than the third,
  so lock codes would move), and the long run's 10 ps steps as the lock check (its delay reads
  1.2 to 3.3 ps below the search's 25 ps steps, and lock margins go down to 0.03 ps).

Runs outside CI
---------------

- **loop-frequencies stopped after 200 and 300 MHz.** ``signoff sim`` exits non-zero when a row
  misses, and at 200 MHz the phase error and dither miss their 400 MHz limits as expected, so make
  never reached the 400 MHz run. The target now runs both commands and exits with the first
  failure.
- **make plots failed after its line runs.** matplotlib was missing from the machine, and the
  target found out only after 19 minutes of line runs. It now checks for matplotlib first.

Duty-cycle corrector
--------------------

- **The duty error check read the loop's own dither at 200 MHz.** The first assertion on the P8
  duty error while duty_locked fired in the model at 200 MHz, because a DAC step between the two
  edges of one P8 pulse moved that pulse's fall by up to 55.7 ps against a 46 ps limit. That is
  the DLL's dither and not the corrector's error, so the check now leaves out the delay change
  between a pulse's two edges.
- **The duty flop shared the detector's random draws.** With one random sequence for both, the
  duty flop's draws moved the detector's, and the model bench's longest locked run went from 7 to
  11 decisions with no change to the loop. The duty flop now draws from a seed of its own.
- **A saturation case started on a line too slow for its reference.** The logic testbench case
  that drives 25% duty at 400 MHz begins on the 200 MHz lock code left by the case before, whose
  312 ps stage delay is over a third of the 625 ps high time, so the model asserts that the line
  swallows the pulse before the reset takes effect. The corrector then reaches 63 and sets
  duty_range as it should. The case stays in as a listed miss, and a 38% case beside it checks
  the same saturation with no assertion.
- **40% duty at 200 MHz on the ff fit, outside the specified range.** With the constants fitted
  at ff, 40% duty at 200 MHz gives 816 assertions of the P8 duty error (about -51 ps against
  45.8 ps). The loop dithers 77 ps at that lock code, which moves P4 by 48 ps, so the duty flop
  follows the dither and the corrector settles at codes 57 and 58. The specification asks for
  45 to 55% at 200 MHz, where the same fit gives no assertion. The cause is the large fine step
  at 200 MHz that the dither_over_range row also misses.
- **Many-finger unit devices stopped the simulation.** The kit's combined models pick a bin by
  total width, and a device such as W=6.72 with 16 fingers got a negative Pclm or u0, on which
  ngspice stops. Every corrector device has one finger.
- **Units behind transmission gates gave steps that were not monotonic.** The first corrector put
  NMOS units behind transmission gates into a NAND latch, and the steps at tt ran 12.9, 4.9, 14.9
  and -6.3 ps, because each gate's own channel, about one unit, switched with its bit and the
  gates were not binary-sized. The units are now PMOS gates in inversion, switched by their own
  gate drivers with no series switch.
- **Wide single devices short of the sum of their units.** With one device a bit, the carry from
  code 31 to 32 gave 0.85 to 2.4 ps against about 8 ps, and at L=1.0 the ss step from 47 to 48
  was negative. A 2 um recharge device also left the node short of vdd at high codes. Every unit
  is now its own instance and the recharge device is 8 um, and the carry at ss is 8.58 ps.
- **The step spread with the corner.** With the discharge path a plain copy of the line cell the
  step at ss was 0.62 of the step at ff. A discharge path at exactly twice the line cell's switch
  and starving device raised that to about 0.8, and line-copy readers and weaker reader switches
  did not move it further. The step follows the line's current but not its fixed delay, so the
  gain still spreads about 1.29 times where 31 steps between 8.06 and 10 ps allow 1.24, and the
  ff step is 10.67 ps. A 7-bit code or a term that follows the fixed delay is still to be tried.
- **Rising and falling delays apart at the middle code.** With the rise bank tied at code 32 the
  falling edge came 23 ps early at tt and 33 ps at ss. The rise bank is tied at code 29.
- **The lock search lost P8 near the lock code.** The shared lock search allows 0.8 ns from the pad
  to P0, and the corrector adds about 0.75 ns at tt and 0.9 ns at ss ahead of D0, so search runs
  ended before their P8 edges. The search now takes that time (front) from its deck, 0.8 ns in
  the spacing and mux decks and 2.2 ns in the dcc deck, which includes the same search.
- **Source stepping at ff.** The corrector's operating points fell back to source stepping at ff
  (about 20 s a run). Nodesets now cover the unit gates, the corrector's inner nodes, the duty
  flop's clock buffer nodes and its retime flop.
- **Edges still settling in the first cycles.** The rising edge moved 10 ps from the second cycle
  to the third and the falling edge at code 63 moved 7 ps, while vbn and vbp settled. The bench
  measures on the fourth and fifth cycles and checks each move against the cycle before it.
- **The duty flop settles P8 near 48% duty.** P8's falling edge reaches the flop through two clock
  buffers and P4's rising edge through two, and the buffer is faster on a rising edge, so the flop
  flips at a P8 duty of about 48% and P1 to P8 settle about 2% low at every reference duty (2.23%
  at tt against 1%). Both paths must carry the same edge direction, through an inverting stage on
  one of them or a buffer with matched rise and fall delays. Not yet fixed.
- **40% duty at ss beyond the range.** At code 32 the input buffer, the corrector and the line lose
  about 3.3% of high time at ss, so the 40% case ran to code 63 with a 4.1% error. The range
  reaches 250 ps each way but does not cover the chain's own loss at ss.
