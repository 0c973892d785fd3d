mandl datasheet
===============

mandl is a split-control digital delay-locked loop for the strobe clock of a stacked-memory PHY,
on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It takes a 200 to 400 MHz reference and
returns eight phases spaced by T/8. The figures of every row, with the run that made each, are
in the results table of the README. All of them come from the schematics so far.

Operation
---------

- After reset, and after every rise of en, the logic holds the code at coarse 8 with the fine
  counter at 256 for 32 cycles of clk_logic (the reference divided by four) while the bias
  settles. The bias settles in 199 to 237 ns at the three corners (``bias`` bench in the CI run
  ``signoff run signoff/mandl.toml``, schematic), inside the 320 ns that the wait lasts at
  400 MHz.
- The search then tries each coarse bit from 3 down to 0 for four cycles and keeps it on a
  majority of "long" decisions over four more. After the last bit the logic waits four cycles and
  clears its decision history.
- Tracking moves the 9-bit fine counter one count a decision. After 32 equal decisions it moves
  8 counts (one DAC step) a cycle until the next reversal, and it starts in that fast gear. The
  counter's top six bits drive the fine DAC. Where the counter would pass an end, coarse moves
  one step and the counter moves back by HOP counts (192, that is 8 Ic/If).
- locked rises after 8 reversals at one count a decision with no UNDER or OVER, and falls on
  UNDER, OVER, the fast gear, out of range or a watchdog timeout. Any fall sets the sticky lost
  flag.
- UNDER (no bank sample high) and OVER (samp1 high, or a 1 followed by a 0 in the pairs samp1
  and samp2 to samp6 and samp7) override the detector wherever the line is off by a harmonic. A
  new search starts when either is seen in 8 of the last 16 cycles.
- out_of_range rises after 16 cycles at one end of the code with the decision pushing outward,
  and while it holds a new search starts every 1024 cycles.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ref_in
     - in
     - Reference clock, 200 to 400 MHz, CMOS levels
   * - p1 .. p8
     - out
     - Phases, each through an inverter-pair buffer rated for 50 fF
   * - en
     - in
     - Enables the bias and the loop; a rise restarts the bias wait
   * - rst_n
     - in
     - Asynchronous reset, released through a two-flop synchroniser
   * - hclk, addr[2:0], wdata[15:0], we, rdata[15:0]
     - in/out
     - Register port on the host clock (at most 100 MHz)
   * - locked, lost, out_of_range
     - out
     - Status
   * - vdd, vss
     - supply
     - 1.8 V analog supply and ground

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Contents
   * - 0
     - CTRL
     - restart (bit 0, clears itself), hold (1), preset (2), fast gear enable (3, reset 1)
   * - 1
     - PRESET
     - coarse (bits 12:9) and counter (8:0), loaded by a restart with preset set, which skips
       the search
   * - 2
     - STATUS
     - locked, lost (write 1 to clear), out_of_range, under, over, no_clock, state (7:6)
   * - 3
     - CODE
     - a write asks for a snapshot of coarse and counter; bit 15 reads 1 when it is ready
   * - 4
     - HOP
     - reset 192, writes clamped to 9 .. 502
   * - 5
     - WATCHDOG
     - hclk cycles without a clk_logic answer before no_clock is set, reset 64, at least 16

Restart, HOP and the lost clear cross to clk_logic as toggles through two flops.

Plots
-----

.. figure:: tuning_curves.png

   Line delay from P0 to P8 against the DAC code at tt, ss and ff, from the line bench on the
   schematic.

.. figure:: lock_transient.png

   The closed transistor loop at tt from a preset 24 fine steps below lock: DAC code, lock flag
   and the error of each P8 edge against P0, from the loop bench on the schematic.

Both plots are drawn by ``doc/plots.py`` (``make plots`` after ``make lock``).

Limits of this release
----------------------

- No block is drawn yet, so nothing here is from an extracted layout.
- The real-number model, the phase-spacing mismatch run, the jitter budget, the logic's flow
  and the strobe multiplexer are not built. They stand in ``signoff/pending``.
- The closed-loop bench loads its preset through the preset port of mandl_ctrl. The register
  block is exercised by the logic testbench only.
