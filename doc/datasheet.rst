mandl datasheet
===============

mandl is a split-control digital delay-locked loop for the strobe clock of a stacked-memory PHY,
on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It takes a 200 to 400 MHz reference and
returns eight phases spaced by T/8. The figures of every row, with the run that made each, are
in the results table of the README. The delay line with its taps and dummies is drawn and
extracted, and every figure that holds the line comes from its extracted netlist. The other
blocks are schematics, and the model is fitted to them and to the extracted line.

Operation
---------

- After reset, and after every rise of en, the logic holds the code at coarse 8 with the fine
  counter at 256 for 32 cycles of clk_logic (the reference divided by four) while the bias
  settles. The bias settles in 222 to 284 ns at the three corners (``bias`` bench in the
  fresh-clone CI run of commit 314467a, schematic), inside the 320 ns that the wait lasts at
  400 MHz.
- The search then tries each coarse bit from 3 down to 0 for four cycles and keeps it on a
  majority of "long" decisions over four more. After the last bit the logic waits four cycles and
  clears its decision history.
- Tracking moves the 9-bit fine counter one count a decision. After 32 equal decisions it moves
  8 counts (one DAC step) a cycle until the next reversal, and it starts in that fast gear. The
  counter's top six bits drive the fine DAC. Where the counter would pass an end, coarse moves
  one step and the counter moves back by HOP counts (192, that is 8 Ic/If).
- locked rises after 8 reversals at one count a decision with no UNDER or OVER. It falls on
  UNDER, OVER, a run of 32 equal decisions (whether or not the fast gear is enabled), out of
  range or a watchdog timeout, and a fall from lock sets the sticky lost flag. Every search
  start, preset load, restart or en low also clears locked and the reversal count at once. A
  restart or preset written by the host does not set lost. The locked pin is low while en is
  low.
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
     - Clock
     - Description
   * - ref_in
     - in
     - clock
     - Reference clock, 200 to 400 MHz, CMOS levels
   * - p1 .. p8
     - out
     - ref_in
     - Phases, each through an inverter-pair buffer rated for 50 fF
   * - en
     - in
     - asynchronous
     - Enables the bias and the loop. A fall resets the loop at once, and the loop leaves
       reset on the second clk_logic edge after the rise, so a pulse of any width restarts the
       bias wait
   * - rst_n
     - in
     - asynchronous
     - Reset, asserted at once and released on the second edge of clk_logic and of hclk
   * - hclk
     - in
     - clock
     - Host clock of the register port, at most 100 MHz, free to run while ref_in is stopped
   * - addr[2:0], wdata[15:0], we
     - in
     - hclk
     - Register address, write data and write enable, taken on the rising edge of hclk
   * - rdata[15:0]
     - out
     - hclk
     - Read data of the register at addr, without a wait state
   * - locked
     - out
     - clk_logic
     - Loop locked. Cleared at once by rst_n, by en low and by a watchdog timeout
   * - lost
     - out
     - clk_logic, hclk
     - Sticky loss of lock, the OR of the loop's own flag and the watchdog's
   * - out_of_range
     - out
     - clk_logic
     - The code is held at one end with the decision pushing outward
   * - vdd, vss
     - supply
     -
     - 1.8 V analog supply and ground

clk_logic is ref_in divided by four inside the IP. A pin on clk_logic must be synchronised
before the host samples it on another clock.

Registers
---------

Registers sit on hclk and are reached through addr. Every read is free of side effects.
Addresses 6 and 7 read 0 and ignore writes. Bits not listed read 0.

**CTRL (address 0)**

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0
     - restart
     - write 1
     - 0
     - Restarts the loop. A write with this bit set changes no other CTRL bit. With preset
       set, the restart loads PRESET and skips the search, otherwise it starts a search. A
       restart in the bias wait is taken when the wait ends, and one written while hold is set
       is taken when hold clears. Reads 0
   * - 1
     - hold
     - read/write
     - 0
     - Freezes the code, the lock flag and the state where they are
   * - 2
     - preset
     - read/write
     - 0
     - A restart loads PRESET instead of searching
   * - 3
     - fast
     - read/write
     - 1
     - Fast gear enable

**PRESET (address 1)**

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 8:0
     - counter
     - read/write
     - 256
     - Fine counter loaded by a restart with preset set
   * - 12:9
     - coarse
     - read/write
     - 8
     - Coarse code loaded with it

A restart takes the PRESET and CTRL.preset in place when it is written, so a later write to
PRESET does not change a restart that is still busy.

**STATUS (address 2)**

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 0
     - locked
     - read
     - 0
     - The locked flag, read 0 while no_clock is set
   * - 1
     - lost
     - write 1 to clear
     - 0
     - Lock has fallen for any cause but a restart, a preset, en or reset. A watchdog
       timeout sets it only if the loop was locked
   * - 2
     - out_of_range
     - read
     - 0
     - As the pin
   * - 3
     - under
     - write 1 to clear
     - 0
     - UNDER was seen while tracking
   * - 4
     - over
     - write 1 to clear
     - 0
     - OVER was seen while tracking
   * - 5
     - no_clock
     - read
     - 0
     - No answer from clk_logic for WATCHDOG hclk cycles. Held until the loop has started
       its search after clk_logic returns
   * - 7:6
     - state
     - read
     - 0
     - Loop state from the running CODE snapshot: 0 bias wait, 1 search, 2 settle, 3 track
   * - 8
     - busy
     - read
     - 0
     - A restart or a HOP write has not yet been taken by the loop

**CODE (address 3)**

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 8:0
     - counter
     - read
     - 256
     - Fine counter
   * - 12:9
     - coarse
     - read
     - 8
     - Coarse code
   * - 14:13
     - state
     - read
     - 0
     - Loop state, taken on the same clk_logic edge as the code
   * - 15
     - ready
     - read
     - 1
     - A write of any value to CODE clears it, and it reads 1 again once a snapshot taken
       after that write has arrived

**HOP (address 4)**

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 8:0
     - hop
     - read/write
     - 192
     - Counts the counter moves back when coarse steps. A write is clamped to 9 .. 502 and
       sets busy until the loop has taken it

**WATCHDOG (address 5)**

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 15:0
     - limit
     - read/write
     - 64
     - hclk cycles without an answer from clk_logic before no_clock is set. A write below 16
       is taken as 16

Every value that crosses between hclk and clk_logic is held on its own side until the other
side answers, so a host clock as slow as 25 MHz misses nothing. A restart or HOP write made
while busy is set waits and follows the one in flight. The sticky flags live on clk_logic and a
write of one to clear them reads back clear at once. CODE is refreshed without a break, and the
loop state travels inside it, so STATUS.state and CODE always show a state and a code that the
loop held together. A watchdog timeout clears lock at once, without a clk_logic edge, sets
no_clock, and starts a new search when clk_logic returns.

Strobe select
-------------

Each byte lane picks its strobe from P1 to P8 with its own mandl_mux8, an 8:1 transmission-gate
multiplexer with an output driver rated for the lane's 50 fF.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Clock
     - Description
   * - p1 .. p8
     - in
     - ref_in
     - The eight phases from the line's tap buffers. Each mux loads every tap by about 1.8 fF,
       selected or not, which counts within the pin's 50 fF rating (charge over swing at tt in
       a separate ngspice run of the schematic, which the project does not keep)
   * - sel[2:0]
     - in
     - asynchronous
     - Strobe select of the lane, driven by the PHY: 0 selects P1 and 7 selects P8. It may
       change at any time while the clock runs. Each bit loads the PHY by about 1.8 fF, from
       the same run
   * - out
     - out
     - ref_in
     - The selected phase, for the lane's 50 fF
   * - vdd, vss
     - supply
     -
     - 1.8 V supply and ground, shared with the DLL

sel needs no timing relation to the phases, and a change never shortens a lane pulse. Each input
has an enable flop clocked by its own phase, so a gate opens or closes only just after its phase
falls, and a new gate opens only once no other gate is on. The old gate closes after the old
phase's next fall and the new one opens after the new phase's next fall. A weak pull-down holds
the lane low in between, so a low time is stretched and a high time keeps its full width. The
new phase reaches the lane within three reference periods plus the mux delay (7.35 ns at most at
400 MHz, at ss). An enable flop that samples sel while it changes has half a period to settle
before its phase rises again. That case and the mux's mismatch were not simulated.

The ``mux`` bench drives the extracted line at its running-clock 400 MHz lock code, with the
tap buffers, readers, bias and DAC as schematics, and moves sel from 0 to 7 in turn and then from
7 to 0 and 0 to 4, at moments spread over the cycle (run of the circuit of commit 1c97cf9):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Limit
     - tt
     - ss
     - ff
   * - Worst adjacent-phase error after the mux, both edges, P8 to the next P1 included
     - 25 ps (stretch)
     - 4.51 ps
     - 14.06 ps
     - 9.11 ps
   * - Narrowest lane high or low time over T/2, over every select change
     - at least 0.9
     - 0.986
     - 0.951
     - 0.945
   * - Delay from the tap to the lane, rise and fall
     -
     - 405, 426 ps
     - 560, 568 ps
     - 295, 330 ps
   * - Time from a sel change to the first lane rise of the new phase, worst of 9
     -
     - 7.07 ns
     - 7.35 ns
     - 6.88 ns

Logic implementation
--------------------

mandl_logic is synthesised, placed and routed on sky130_fd_sc_hd by the kit's stock OpenROAD flow
(``flow/run``, ``make flow``). It has 2066 cells and 20,797 um2 of cell area on a 217.6 um square
die at 40% core utilisation. clk_logic and hclk are each constrained at 100 MHz as asynchronous
clocks. The routed layout is timed with its extracted parasitics and a 5% derate, one Liberty
corner at a time (``flow`` bench, run of commit 5968cc3):

.. list-table::
   :header-rows: 1

   * - Check
     - Slow (ss, 100 C, 1.60 V)
     - Fast (ff, -40 C, 1.95 V)
   * - Setup slack
     - 0.654 ns
     - 2.867 ns
   * - Hold slack
     - 0.315 ns
     - 0.130 ns

Detailed routing ends with no violation and no antenna violation. The kit has no standard-cell
view at 1.71 V or 105 C, so both views lie outside the supply range of the analog blocks. The
longest path runs from the decision through the next counter value to the unit register.

The retime flops launch dec and samp[8:1] ahead of the logic's clock tree. Their 67 ps minimum
clock-to-output is the minimum input delay of those pins, and the flow adds hold buffers on them.
The DAC codes reach the switch gates within 5 ns of their clk_logic edge, which leaves the bias
the rest of the cycle to settle.

Plots
-----

.. figure:: tuning_curves.png

   Line delay from P0 to P8 against the DAC code at tt, ss and ff, from the line bench on the
   extracted line with the re-centred DAC (commit ae52fea).

.. figure:: lock_transient.png

   The whole transistor loop at tt on the extracted line (``make loop-full``, commit f22149d,
   28.6 min). The host finds the lock code 4/39 during the bias wait and presets the logic 4
   fine steps below it. The loop locks 410 ns after the preset, with 0.41 ps of phase error and
   11.28 ps of dither, at 4.41 mW, and ends on 4/40.

.. figure:: phase_noise.png

   Phase noise of P8 by source at tt, an estimate from the ``budget`` bench (commit d5e6cd2),
   integrated to 2.44 ps rms from 100 kHz to 200 MHz.

.. figure:: layout.png

   The drawn line, mandl_line: ten cells in a row (D0, C1 to C8, D9) between an n-well ring and
   a substrate ring, vbn and vbp along the row, and the nine tap buffers below their taps. It is
   2678.5 um2 with 440.6 fF of extracted wiring (``signoff extract``), and is drawn by
   ``layout/mandl_line.tcl`` (``make layout``, plot by ``make layout-plot``).

The plots are drawn by ``doc/plots.py`` (``make plots`` after ``make loop-full``, and
``make phase-noise``).

Limits of this release
----------------------

- Only the line is drawn. The DAC, bias, detector, bank, buffers and divider are schematics with
  estimated wire loads.
- On the extracted line the phase spacing misses its 25 ps in one of 30 mismatch samples
  (26.07 ps at ss), and the fine step at ss is 3.63 ps against 4 ps, after three recorded
  attempts each (``spacing`` and ``line`` benches in the CI run of commit 314467a). At ss,
  1.71 V and -40 C the band overlap is 109.44% against 110% (``line`` bench at that crossing,
  commit ae52fea). These stand in ``signoff/pending``.
- The loop rows come from the two runs that the specification allows in place of the whole
  transistor loop: the model's settling run and 66 reference cycles of the transistor core
  around its lock code. The whole transistor loop runs outside CI.
- The jitter budget, the logic's flow, the strobe multiplexer and duty-cycle correction are not
  built. They stand in ``signoff/pending``.
- The mismatch of the detector's buffer pair misses its own 3 ps share (5.4 ps at three sigma
  over ten samples at tt, ``pd_match`` bench in the CI run of commit f521ee5, schematic), while
  detector and buffers together hold their 9 ps.
