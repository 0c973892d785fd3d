mandl datasheet
===============

mandl is a split-control digital delay-locked loop for the strobe clock of a stacked-memory PHY,
on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 105 C). It takes a 200 to 400 MHz reference and
returns eight phases spaced by T/8. The figures of every row, with the run that made each, are
in the results table below. The delay line with its taps and dummies is drawn and
extracted, and every figure that holds the line comes from its extracted netlist. The other
blocks are schematics, and the model is fitted to them and to the extracted line.

Operation
---------

- After reset, and after every rise of en, the logic holds the code at coarse 8 with the fine
  counter at 256 for 32 cycles of clk_logic (the reference divided by four) while the bias
  settles. The bias settles in 199 to 258 ns at the three corners (``bias`` bench in the
  fresh-clone CI run of commit ac084cb, schematic), inside the 320 ns that the wait lasts at
  400 MHz.
- The search then tries each coarse bit from 3 down to 0 for four cycles and keeps it on a
  majority of "long" decisions over four more. After the last bit the logic waits four cycles and
  clears its decision history.
- Tracking moves the 9-bit fine counter one count a decision. After 32 equal decisions it moves
  8 counts (one DAC step) a cycle until the next reversal, and it starts in that fast gear. The
  counter's top six bits drive the fine DAC. Where the counter would pass an end, coarse moves
  one step and the counter takes the entry of a hop table for that code and direction, plus the
  signed trim in HOP (reset 0).
- The two hop tables, upward and downward with 16 entries each, are written by
  ``rtl/mandl_hop_table.py`` from the DAC's fine law (xschem/mandl_dac.py). A fine LSB is one
  reference unit below coarse 8 and 1.75 units from coarse 8 up, where only the slow corners
  lock, and the coarse MSB carries 169 units where the three lower bits carry 24, 48 and 96, so
  fine 32 of each band stays about one coarse step above the band below. Each entry puts the current after
  the hop as near as a fine code allows to the current before it, so a hop moves the DAC current
  by at most half a fine LSB of the new band, and never more than one fine LSB of either band. An
  upward hop leaves the counter one count short of its next fine code, and a downward hop on the
  first count of its code, so the next decision the same way moves the DAC. A trim that would
  carry an entry past 0 or 511 stops there, so the counter never wraps.
- A restart with CTRL.preset set loads PRESET, waits four cycles and starts tracking from there.
  The decision taken in the first of those cycles was sampled on the old code, and the wait
  keeps it out of tracking. If one of the first four decisions of tracking reads UNDER or OVER,
  the preset is far off and the loop runs the search after all, so a wrong preset locks about as
  fast as a reset. OVER at coarse 15 and UNDER at coarse 0 are left out, since the search would
  end at the same code.
- locked rises after 8 reversals at one count a decision with no UNDER or OVER. It falls on
  UNDER, OVER, a run of 16 equal decisions (whether or not the fast gear is enabled), out of
  range or a watchdog timeout, and a fall from lock sets the sticky lost flag. For the 32
  decisions after a hop the run may reach 32, because the carry of a hop can leave about two
  fine LSB to recover. Every search start, preset load, restart or en low also clears locked
  and the reversal count at once. A restart or preset written by the host does not set lost.
  The locked pin is low while en is low.
- CTRL.hold freezes the code and the state, and with them every count of the loop: the run of
  equal decisions, the fast gear, the decisions left since a hop, the reversal count, the
  preset check, the 8-of-16 flag window and the out-of-range counts. Each resumes at the
  release where it stopped. A restart, a preset load or the search after a watchdog timeout
  waits for the release, with STATUS.busy set.
- locked can still fall while held, and sets lost when it does. The held code sits on one side
  of the detector's threshold, so its decisions repeat. The first held decision was sampled on
  the code before the hold and is left out. A shadow counter, cleared at every hold, sums the
  next 31, and locked falls on UNDER, OVER, or 24 equal decisions in a row whose first decision
  goes against the sign of the sum so far. A drift of about one fine step across the held code
  gives such a run. A drift further onto the held code's own side gives the decisions of a still
  line, and only UNDER or OVER shows it. The same holds for a step that the first counted
  decision already sees, since the sum then takes the step's side. A watchdog timeout clears
  locked at once while held, as it does at any time. locked does not rise while held.
- UNDER (no bank sample high) and OVER (samp1 high, or a 1 followed by a 0 in the pairs samp1
  and samp2 to samp6 and samp7) override the detector wherever the line is off by a harmonic. A
  new search starts when either is seen in 8 of the last 16 cycles.
- out_of_range rises after 16 cycles at one end of the code with the decision pushing outward,
  and while it holds a new search starts every 1024 cycles.
- The duty corrector's counter runs while locked and CTRL.duty is set (on after reset). Four
  fresh samples of high (P8 still high at the P4 edge) make one decision: three or four high step
  the 6-bit duty code down, three or four low step it up, and a two-two tie leaves it. The two
  samples after a step are dropped, since the first was taken before the step and the second
  across the falling edge that the step disturbs. The code saturates at 0 and 63 and then sets
  STATUS.duty_range. duty_locked rises after 8 reversals and falls on a run of 8 equal steps.
  The code holds when lock falls and returns to 32 on reset or en low. In this release the
  corrector (mandl_dcc) and the duty flop are designed but not wired into the core, so the taps
  carry the reference's own duty and the counter is exercised around the model alone.

Across 200 to 400 MHz
---------------------

The line's delay goes as the inverse of the starving current, so the delay that one fine unit
moves at the lock code grows about as the square of the period. At 200 MHz the search also ends
on coarse 0 to 2, where a fine unit is a larger share of the current. The loop dithers
between two adjacent codes at every frequency, so its dither is about one fine step and a little
more. The specification holds the phase error and the dither at 400 MHz, and below it the dither
grows with the step to 39 to 64 ps peak to peak at 200 MHz.

At code 0 the line does not carry a 200 MHz clock at any corner, because the high pulse narrows
in each cell until P8 stops toggling. At ss it also stops at coarse 1 fine 0 and coarse 0 fine 16.

The model, fitted at each corner from the block benches on the extracted line with the other
blocks as schematics, finds the lock code by the logic's search and then runs the logic from 12
fine steps off that code for 30 us (``make model-frequencies`` on commit b14ca16, with the fine
law in the DAC, 12.1 min for the three corners). The fine step is the delay of one code at the
code the loop holds. The phase error is the mean P8 error and the dither the span of the P8 error
over the 200 reference cycles after lock. The model locked at every frequency and corner, within
1.00 us of the preset, with no model assertion. Its worst dither over the range is 63.92 ps, at
ff and 200 MHz.

.. list-table:: Fine step at the held code (model)
   :header-rows: 1

   * - Reference
     - tt
     - ss
     - ff
   * - 200 MHz
     - 40.29 ps (1/40)
     - 31.34 ps (2/36)
     - 51.34 ps (0/47)
   * - 250 MHz
     - 23.51 ps (2/48)
     - 17.13 ps (3/55)
     - 30.93 ps (1/48)
   * - 300 MHz
     - 14.77 ps (4/36)
     - 10.07 ps (6/33)
     - 20.04 ps (2/51)
   * - 350 MHz
     - 9.83 ps (5/51)
     - 10.57 ps (8/41)
     - 13.88 ps (3/55)
   * - 400 MHz
     - 6.77 ps (7/46)
     - 6.62 ps (11/41)
     - 9.98 ps (5/37)

.. list-table:: Static phase error and dither of P8 (model)
   :header-rows: 1

   * - Reference
     - tt
     - ss
     - ff
   * - 200 MHz
     - -4.23 ps, 49.79 ps pp
     - -6.03 ps, 38.58 ps pp
     - 5.20 ps, 63.92 ps pp
   * - 250 MHz
     - -4.11 ps, 28.76 ps pp
     - -4.36 ps, 20.83 ps pp
     - 3.37 ps, 38.32 ps pp
   * - 300 MHz
     - -5.59 ps, 17.87 ps pp
     - 2.40 ps, 12.09 ps pp
     - -8.36 ps, 24.65 ps pp
   * - 350 MHz
     - -3.09 ps, 11.76 ps pp
     - -3.47 ps, 12.52 ps pp
     - -1.41 ps, 16.94 ps pp
   * - 400 MHz
     - -2.04 ps, 8.01 ps pp
     - 2.12 ps, 7.75 ps pp
     - 2.05 ps, 12.08 ps pp

The ``loop`` bench ran at tt at 200 and 300 MHz (``make loop-frequencies``, commit b14ca16) and
at 400 MHz (its second command, commit 97a0f28), 7 to 9 min each. Its transistor cycles hold the
codes around the lock code on the extracted line with every other block on transistors from its
schematic. Its phase error is a bound, the largest settled P8 error at the codes where the
detector's decision turns, and so it is about one fine step where the model's mean error is
smaller.

.. list-table:: Transistor loop at tt (extracted line)
   :header-rows: 1

   * - Reference
     - Lock code
     - Phase error, bound
     - Dither, peak to peak
     - Analog power
   * - 200 MHz
     - 1/41
     - 26.06 ps
     - 41.64 ps
     - 3.12 mW
   * - 300 MHz
     - 3/61
     - 7.49 ps
     - 15.13 ps
     - 4.27 mW
   * - 400 MHz
     - 7/49
     - 4.26 ps
     - 7.81 ps
     - 5.50 mW

Relock
------

A reference step between 200 and 400 MHz leaves the line at half or twice the new period. The
bank then reads UNDER or OVER, which drops locked at once, and after 8 such clk_logic cycles the
logic starts a new search and then tracks, as it does from reset without the bias wait. In the
transistor runs below the search started 171 ns after the step down and 86 ns after the step up.
The model gives the relock time from the step to the return of locked at every corner (``model``
bench, rows relock_time and relock_up_time). The whole transistor loop ran each step once at tt
on the extracted line, with mandl_logic by d_cosim, after locking from the host's preset at the
first frequency (``make relock``, commit 0cfa759, 101 min for the step down and 88 min for the step up, on a
machine shared with a CI run).

.. list-table::
   :header-rows: 1

   * - Quantity
     - 400 to 200 MHz
     - 200 to 400 MHz
   * - Relock time, model at tt, ss, ff (fresh-clone CI run of commit ac084cb)
     - 1.74, 1.66, 1.88 us
     - 0.93, 0.88, 0.84 us
   * - Relock time, transistors at tt
     - 1.871 us
     - 0.856 us
   * - Lock flag falls after the step (transistors)
     - 30.8 ns
     - 15.8 ns
   * - P8 within its settled band after the step (transistors)
     - 1.261 us
     - 0.548 us
   * - Phase error at the new frequency, mean of 80 cycles (transistors)
     - -4.10 ps
     - -0.01 ps
   * - Dither at the new frequency, peak to peak over 80 cycles (transistors)
     - 66.82 ps
     - 11.28 ps
   * - Code at the end (transistors)
     - 0/23
     - 4/40
   * - Analog power at the new frequency (transistors)
     - 2.56 mW
     - 4.41 mW

The transistor runs are of the design before the fine law was put into the DAC (commit 0cfa759),
on which the model at tt gave 1.88 and 0.86 us, within 1% of them. They have not been repeated
with the fine law. The settled band is the
span of the P8 error over the last 80 cycles, and P8 enters it well before the lock flag returns,
because the flag waits for 8 reversals at one count a decision.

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
     - Phases, each through an inverter-pair buffer. Each pin must carry 50 fF, as P0 does
       inside the core. A lighter load moves p1 to p8 early against P0, and the interval from p8
       to the next p1 then misses the specification's 25 ps.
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
   * - duty_locked
     - out
     - clk_logic
     - Duty corrector settled. Low while the loop is not locked or CTRL.duty is clear, and
       cleared at once by rst_n, by en low and by a watchdog timeout
   * - vdd, vss
     - supply
     -
     - 1.8 V analog supply and ground

clk_logic is ref_in divided by four inside the IP. A pin on clk_logic must be synchronised
before the host samples it on another clock.

Registers
---------

Registers sit on hclk and are reached through addr. Every read is free of side effects.
Address 7 reads 0 and ignores writes, and DUTY ignores writes. Bits not listed read 0.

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
     - Freezes the code, the state and the loop's counts. locked can still fall (see Operation)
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
   * - 4
     - duty
     - read/write
     - 1
     - Duty corrector enable. While it is clear the duty code holds and duty_locked is low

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
     - A restart, a HOP write or the search after a watchdog timeout has not yet been taken by
       the loop
   * - 9
     - duty_locked
     - read
     - 0
     - As the pin, read 0 while no_clock is set
   * - 10
     - duty_range
     - write 1 to clear
     - 0
     - The duty corrector was asked to step past code 0 or 63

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
   * - 15:0
     - trim
     - read/write
     - 0
     - Signed counts added to every hop-table entry, two's complement. A write is clamped to
       -256 .. 255, reads back sign-extended, and sets busy until the loop has taken it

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

**DUTY (address 6)**

.. list-table::
   :header-rows: 1

   * - Bits
     - Field
     - Access
     - Reset
     - Description
   * - 5:0
     - code
     - read
     - 32
     - Duty corrector code from the running CODE snapshot. A higher code holds the falling
       edge into the line later and so lengthens the high time

Every value that crosses between hclk and clk_logic is held on its own side until the other
side answers, so a host clock as slow as 25 MHz misses nothing. A restart or HOP write made
while another of its kind is in flight waits and follows it. The sticky flags live on clk_logic and a
write of one to clear them reads back clear at once. CODE is refreshed without a break, and the
loop state and the duty code travel inside it, so STATUS.state, CODE and DUTY always show values
that the loop held together. A watchdog timeout clears lock at once, without a clk_logic edge, sets
no_clock, and starts a new search when clk_logic returns, or at the release if CTRL.hold is set. The clear ends as soon as clk_logic
has taken the timeout, so the loop locks again while hclk is stopped.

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
       selected or not, which counts toward the 50 fF that each pin must carry (charge over
       swing at tt in a separate ngspice run of the schematic, which the project does not keep)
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
(``flow/run``, ``make flow``). It has 2330 cells and 23,961 um2 of cell area at 40% core
utilisation. clk_logic and hclk are each constrained at 100 MHz as asynchronous
clocks. The routed layout is timed with its extracted parasitics and a 5% derate, one Liberty
corner at a time (``flow`` bench in the fresh-clone CI run of commit ac084cb):

.. list-table::
   :header-rows: 1

   * - Check
     - Slow (ss, 100 C, 1.60 V)
     - Fast (ff, -40 C, 1.95 V)
   * - Setup slack
     - 0.534 ns
     - 2.865 ns
   * - Hold slack
     - 0.306 ns
     - 0.137 ns

Detailed routing ends with no violation and no antenna violation. The kit has no standard-cell
view at 1.71 V or 105 C, so both views lie outside the supply range of the analog blocks. At the
slow corner the least setup slack is on the register read from addr to rdata on hclk, and on
clk_logic the least (0.830 ns) is on a path from coarse to a unit line of the DAC code.
The hop tables are looked up from coarse alone, off the path of the decision.

The retime flops launch dec and samp[8:1] ahead of the logic's clock tree. Their 67 ps minimum
clock-to-output is the minimum input delay of those pins, and the flow adds hold buffers on them.
The DAC codes reach the switch gates within 5 ns of their clk_logic edge, which leaves the bias
the rest of the cycle to settle.

Bias reference
--------------

mandl_bias is a self-biased Vgs/R reference. An LVT nfet (W 2, L 1 um) holds its Vgs across a
res_high_po resistor of 0.35 by 68.7 um, and an LVT pfet mirror returns the resistor current to
it. A third pfet copy feeds the output diode, which mirrors iref into the DAC. While en is low
every branch is cut. After en rises a start-up pair kicks the core and is then switched off by
it, so start-up leaves no standing current.

The resistor is res_high_po because the simulated models carry its temperature coefficient
(about +0.5e-3/K in its body). They drop that of res_xhigh_po, whose body resistance is an
expression of the voltage across it. At this current density the Vgs rises with temperature a
little less than the resistor does, so iref falls about 12% from -40 to 105 C. Most of the
spread comes from the resistor corners, about 15% of sheet resistance either way. We chose the
fall with temperature because the crossings put the low resistor at 105 C and the high one at
-40 C, and a falling current moves both towards the middle. A temperature-flat reference (a Vgs
device of W 2, L 4 um) spread further and ran out of headroom at 1.71 V.

iref is highest with the low resistor at slow process and lowest with the high resistor, and
within a corner it is highest at -40 C. Over the three corners and four crossings it lies
between 8.52 and 11.94 uA, that is -14.9% to +19.2% about the 10.01 uA at tt. The table is from
``signoff sim signoff/mandl.toml bias --corner tt,ss,ff -j 1`` and the bias bench in ``make
crossings`` at the four crossings, both on commit b14ca16 with the fine law in the DAC
(schematic). The bias bench takes the cold and hot figures from operating points of the same
deck at the corner's process, resistors and supply. The currents are the same as in the runs
before the fine law (commit ba26ce0), and the settling after en is 26 to 34 ns shorter with the
new DAC, whose rails set it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, resistors
     - iref
     - At -40 C
     - At 105 C
     - 105 C over -40 C
     - Settling after en
   * - tt
     - tt, 1.8 V, 25 C, nominal
     - 10.01 uA
     - 10.52 uA
     - 9.28 uA
     - 0.881
     - 218.8 ns
   * - ss
     - ss, 1.71 V, 105 C, high
     - 8.52 uA
     - 9.60 uA
     - 8.52 uA
     - 0.887
     - 257.9 ns
   * - ff
     - ff, 1.89 V, -40 C, low
     - 11.86 uA
     - 11.86 uA
     - 10.44 uA
     - 0.880
     - 199.5 ns
   * - ss_cold
     - ss, 1.71 V, -40 C, high
     - 9.60 uA
     - 9.60 uA
     - 8.52 uA
     - 0.887
     - 256.7 ns
   * - ff_hot_low_supply
     - ff, 1.71 V, 105 C, low
     - 10.24 uA
     - 11.56 uA
     - 10.24 uA
     - 0.885
     - 212.2 ns
   * - ss_passives_low
     - ss, 1.71 V, 105 C, low
     - 11.94 uA
     - 13.23 uA
     - 11.94 uA
     - 0.903
     - 212.9 ns
   * - ff_passives_high
     - ff, 1.89 V, -40 C, high
     - 8.63 uA
     - 8.63 uA
     - 7.47 uA
     - 0.865
     - 247.4 ns

The row bias_hot_cold_ratio (own) holds the ratio of the hot to the cold current between 0.84
and 0.92. A resistor that the simulation reads with no temperature coefficient gives 0.94 to
0.98 at the same corners, so the row fails if the coefficient is lost (a scratch run of the same
bench on commit ba26ce0 with the body coefficient of res_high_po set to zero, not kept).

The settling after en is set by the DAC rails. At ss iref itself is within 1% 94 ns after the
edge, and vbn and vbp take until 233 and 258 ns (each wave of the ss run above read alone with
the settling function of ``bench/bias_measure.py``).

Power
-----

The analog blocks and the logic are supplied and reported apart.

.. list-table::
   :header-rows: 1

   * - Part
     - Condition
     - tt
     - ss
     - ff
     - Run and view
   * - Analog blocks (line, buffers, bias, DAC, detector, bank, divider)
     - 400 MHz, in lock
     - 5.51 mW
     - 5.41 mW
     - 5.84 mW
     - ``loop`` bench, transistor cycles, in the fresh-clone CI run of commit ac084cb, extracted
       line with the other blocks on the schematic
   * - Analog blocks
     - 200 MHz, in lock
     - 3.12 mW
     -
     -
     - ``make loop-frequencies`` on commit b14ca16, outside CI, same view
   * - mandl_logic
     - clk_logic and hclk at 100 MHz, toggle rate 0.1
     - 6.13 mW
     -
     -
     - ``flow`` bench in the fresh-clone CI run of commit ac084cb, routed layout at the typical
       Liberty corner

The specification's 6 mW at tt covers the analog supply alone. The logic's figure is the flow's
vectorless estimate (2.42 mW in flops, 1.98 mW in gates and 1.73 mW in the clock tree). At a
400 MHz reference clk_logic runs at 100 MHz, but hclk idles between register accesses, so the
figure is an upper one. The strobe multiplexers were not included, and their power was not
simulated.

Random jitter
-------------

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the random
jitter is an estimate from simulated sensitivities and device noise, not from a noisy transient.
The ``budget`` bench finds the 400 MHz lock code on the extracted line and then, in one
transient, puts 24 small charge kicks on the line. Each stage node (the two inverters of the
input buffer, of a cell and of a tap buffer) is kicked at three to five moments around its own
edge, and each bias rail (vbn, vbp) once, and the shift of the following P8 edges gives the
node's impulse sensitivity. ``.noise`` at each stage's switching point and at the rails' bias
point gives the noise of every device. ``model/jitter_budget.py`` weighs each device's density
by its sensitivity, counts the cell nine times (D0 to C8), and integrates from 100 kHz, below
which the loop tracks, to 200 MHz, half the reference.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss
     - ff
   * - Input buffer
     - 0.06 ps
     - 0.09 ps
     - 0.04 ps
   * - Cells (line)
     - 0.65 ps
     - 0.60 ps
     - 0.75 ps
   * - Tap buffer
     - 0.08 ps
     - 0.13 ps
     - 0.06 ps
   * - Bias
     - 1.95 ps
     - 1.53 ps
     - 2.08 ps
   * - DAC
     - 1.81 ps
     - 1.44 ps
     - 2.47 ps
   * - Total at P8, rms
     - 2.74 ps
     - 2.19 ps
     - 3.31 ps

The worst corner gives 3.31 ps rms, against 6 ps (and the 4 ps stretch goal). These are from the
``budget`` bench in the fresh-clone CI run of commit ac084cb (the extracted line with the other
blocks on the schematic). The bias and the DAC together give 2.66 of the 2.74 ps at tt (added in
power), because their noise reaches every cell at once through vbn and vbp. The
reference's own jitter and the loop's dither are not included.

Results
-------

Unless the last column names another run, each figure is from the fresh-clone CI run of commit
ac084cb (``bash .ci/run``). The four duty corrector rows come from the ``dcc`` bench outside CI
(``make dcc``), since the bench is not in CI yet, and stand in ``signoff/pending``. The view says
where the figure comes from: "extracted" means the line extracted from its layout with the other
blocks on the schematic, "schematic" the xschem netlists with estimated wire loads, "model" the
loop model fitted at that corner to those benches, "RTL" the logic in Icarus Verilog, and "routed"
the logic's routed layout. Rows marked (stretch) gate nothing, and rows marked (own) are the
project's own rows beside the specification's. Runs outside CI that name a commit before f7c51a3
were made with the DAC before its fine law. The crossings, the loop bench at 200 and 300 MHz, the
model across 200 to 400 MHz and the plots were repeated on commits b14ca16 to effecb6 with the fine
law, and the relock and cold-start runs have not been repeated.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Bench, view
   * - Line delay at the top code (range_fast_end)
     - at most 2250 ps
     - 1735.3 ps
     - 2192.4 ps
     - 1375.7 ps
     - ``line``, extracted
   * - Line delay of a single edge at code 0 (range_slow_end)
     - at least 5500 ps
     - 11646.6 ps
     - 13690.9 ps
     - 10213.9 ps
     - ``line``, extracted
   * - Band overlap, least of 30 (band_overlap)
     - at least 110%
     - 120.67%
     - 120.98%
     - 120.27%
     - ``line``, extracted
   * - Fine step within four codes of the 400 MHz lock code (fine_step)
     - 4 to 15 ps
     - 6.32 to 6.96 ps
     - 5.79 to 6.34 ps
     - 8.95 to 10.13 ps
     - ``line``, extracted
   * - Falling-edge spacing error at 40, 50 and 60% duty (falling_spacing, own)
     - at most 12 ps
     - 4.80 ps
     - 4.63 ps
     - 5.03 ps
     - ``line``, extracted
   * - Tap duty error at 40, 50 and 60% duty (tap_duty, own)
     - at most 3%
     - 1.19%
     - 2.60%
     - 0.62%
     - ``line``, extracted
   * - Adjacent-phase error, worst of 10 mismatch samples (phase_spacing, phase_spacing_extracted)
     - at most 25 ps
     - 16.66 ps
     - 17.43 ps
     - 19.45 ps
     - ``spacing``, extracted
   * - P4 against half a period after P0, worst of 10 mismatch samples (half_period_tap_error)
     - within 20 ps
     - 9.45 ps
     -
     -
     - ``spacing``, extracted, typical corner
   * - Fine DAC DNL, worst of 5 mismatch samples (fine_dac_dnl, own)
     - at most 0.5 LSB
     - 0.20 LSB
     - 0.14 LSB
     - 0.23 LSB
     - ``dac``, extracted
   * - Lock on transistors (lock_on_transistors, lock_on_transistors_typical)
     - locked
     - yes
     - yes
     - yes
     - ``loop``, model settling run and transistor cycles, extracted
   * - Static phase error of P8 at 400 MHz, bound (phase_error)
     - at most 20 ps
     - 4.26 ps
     - 3.35 ps
     - 5.42 ps
     - ``loop``, transistor cycles, extracted
   * - Dither of P8 at 400 MHz, peak to peak (dither)
     - at most 30 ps
     - 7.81 ps
     - 7.72 ps
     - 11.37 ps
     - ``loop``, transistor cycles, extracted
   * - Analog power at 400 MHz (power)
     - at most 6 mW at tt
     - 5.51 mW
     - 5.41 mW
     - 5.84 mW
     - ``loop``, transistor cycles, extracted
   * - Random jitter added at P8 at 400 MHz (random_jitter, random_jitter_stretch)
     - at most 6 ps rms (4 ps stretch)
     - 2.74 ps
     - 2.19 ps
     - 3.31 ps
     - ``budget``, estimate from the extracted line's sensitivities and the schematic's device noise
   * - Lock from reset at 200 MHz (lock_time)
     - at most 10 us
     - 2.238 us
     - 2.158 us
     - 2.377 us
     - ``model``, model
   * - Worst lock from reset over 200 to 400 MHz in 20 MHz steps (lock_time_sweep, own)
     - at most 10 us
     - 2.261 us
     - 2.243 us
     - 2.382 us
     - ``model``, model
   * - Relock, 400 to 200 MHz (relock_time, stretch)
     - at most 10 us
     - 1.736 us
     - 1.656 us
     - 1.876 us
     - ``model``, model
   * - Relock, 200 to 400 MHz (relock_up_time, own)
     - at most 10 us
     - 0.93 us
     - 0.88 us
     - 0.84 us
     - ``model``, model
   * - Model assertions in the lock and relock cases (model_assertions, own)
     - 0
     - 0
     - 0
     - 0
     - ``model``, model
   * - Longest run of equal decisions while locked, where lock falls at 16 (figure of the model bench)
     - under 16
     - 6
     - 3
     - 3
     - ``model``, model
   * - Largest DAC current step of a hop on the fitted constants (model_hop, listed miss)
     - one fine LSB
     - 2.34 LSB
     - 3.32 LSB
     - 1.78 LSB
     - ``model``, model
   * - Worst dither over 200 to 400 MHz (dither_over_range, stretch)
     - at most 30 ps
     - 49.79 ps
     - 38.58 ps
     - 63.92 ps
     - ``model``, model
   * - Duty code settled after lock, 40 and 60% at 400 MHz, 45 and 55% at 200 MHz (duty_settle)
     - at most 5 us
     - 2.80 us
     - 2.80 us
     - 2.80 us
     - ``model``, model on the plan's corrector constants
   * - Model against transistors on a 12-step settling (model_agreement)
     - at most 20%
     - 4.89%
     - 10.76%
     - 2.14%
     - ``agree``, model and extracted
   * - Bias start after a supply ramp (bias_startup)
     - 0.95 to 1.05
     - 1.000
     - 1.000
     - 1.000
     - ``bias``, schematic
   * - Bias start after en rises (bias_enable_restart, own)
     - 0.95 to 1.05
     - 1.000
     - 1.000
     - 1.000
     - ``bias``, schematic
   * - Bias settling after en rises (bias_enable_settle, own)
     - at most 300 ns
     - 218.8 ns
     - 257.9 ns
     - 199.5 ns
     - ``bias``, schematic
   * - Bias current at 105 C over -40 C (bias_hot_cold_ratio, own)
     - 0.84 to 0.92
     - 0.881
     - 0.887
     - 0.880
     - ``bias``, schematic
   * - Detector offset at its pins (detector_offset, own)
     - within 6 ps
     - 0.14 ps
     - 0.14 ps
     - 0.12 ps
     - ``pd``, schematic
   * - Detector buffer skew (detector_buffer_skew, own)
     - within 3 ps
     - 0.24 ps
     - 0.28 ps
     - 0.21 ps
     - ``pd``, schematic
   * - Detector offset at its pins, 10 mismatch samples, mean and 3 sigma (detector_offset_mismatch, own)
     - within 6 ps
     - -4.76 to 4.24 ps
     -
     -
     - ``pd_match``, schematic
   * - Detector buffer skew, 10 mismatch samples, mean and 3 sigma (detector_buffer_skew_mismatch, own)
     - within 3 ps
     - -2.61 to 2.79 ps
     -
     -
     - ``pd_match``, schematic
   * - Detector offset at the taps, 10 mismatch samples, mean and 3 sigma (detector_tap_offset_mismatch, own)
     - within 9 ps
     - -5.60 to 4.92 ps
     -
     -
     - ``pd_match``, schematic
   * - Bank flop 8 sample point (bank_sample_point, own)
     - within 287.5 ps
     - 65.4 ps
     - 73.2 ps
     - 51.3 ps
     - ``pd``, schematic
   * - Bank clock rise (bank_clock_edge, own)
     - at most 156 ps
     - 63.5 ps
     - 72.2 ps
     - 56.3 ps
     - ``buffers``, schematic
   * - Retime setup margin (retime_setup_margin, own)
     - at least 0
     - 421 ps
     - 403 ps
     - 436 ps
     - ``retime``, schematic
   * - Misdivided periods at 200, 400 and 500 MHz (divider_start, own)
     - 0
     - 0
     - 0
     - 0
     - ``div4``, schematic
   * - Logic testbench (logic_bench, logic_cases, logic_reset)
     - no failure, at least 10 cases, no unknown output after reset
     - 0 failures in 105 cases, 0 unknowns, 5 listed misses
     -
     -
     - ``logic``, RTL around the model
   * - Route violations (flow_routing)
     - 0
     - 0 and 0
     -
     -
     - ``flow``, routed
   * - Setup and hold slack at the slow corner (flow_setup_slow, flow_hold_slow)
     - at least 0
     - 0.534 and 0.306 ns
     -
     -
     - ``flow``, routed, ss 100 C 1.60 V
   * - Setup and hold slack at the fast corner (flow_setup_fast, flow_hold_fast)
     - at least 0
     - 2.865 and 0.137 ns
     -
     -
     - ``flow``, routed, ff -40 C 1.95 V
   * - Adjacent-phase error after the strobe mux, both edges (strobe_mux_spacing, stretch)
     - at most 25 ps
     - 12.11 ps
     - 15.25 ps
     - 6.71 ps
     - ``mux``, extracted
   * - Narrowest lane pulse over T/2 across select changes (strobe_no_runt, own)
     - at least 0.9
     - 0.988
     - 0.967
     - 0.960
     - ``mux``, extracted

   * - Least move of the falling edge each way from the middle duty code (duty_correction_range)
     - at least 250 ps
     - 300.02 ps
     - 251.72 ps (e92022a)
     - 329.9 ps
     - ``dcc``, extracted, outside CI on commit b9bda7b (pending)
   * - Largest falling-edge move for one duty step (duty_correction_step)
     - at most 10 ps
     - 9.73 ps
     - 8.18 ps (e92022a)
     - 10.67 ps
     - ``dcc``, extracted, outside CI on commit b9bda7b (pending)
   * - Largest rising-edge move for one duty step (duty_rise_shift)
     - at most 2 ps
     - 0.13 ps
     -
     - 0.16 ps
     - ``dcc``, extracted, outside CI on commit b9bda7b (pending)
   * - Duty error at P1 to P8 at the settled duty code, 40 to 60% reference duty (duty_corrected_error)
     - at most 1%
     - 2.23%
     -
     -
     - ``dcc``, extracted, outside CI on commit b9bda7b (pending)

The drawn line has its own checks in ``signoff/mandl_line.toml``: no DRC error in Magic's rules
and the kit's KLayout deck, an LVS match by Netgen, and 1686.9 um2 (72.82 by 23.165 um) with
425.4 fF of extracted wiring (``signoff run signoff/mandl_line.toml --only drc,lvs,pex`` on commit
33114aa).

Plots
-----

.. figure:: tuning_curves.png

   Line delay from P0 to P8 against the DAC code at tt, ss and ff, from the line bench on the
   extracted line with the other blocks as schematics and the fine law in the DAC (``make
   plots``, commit effecb6).

.. figure:: lock_transient.png

   The whole transistor loop at tt on the extracted line with the other blocks as schematics and
   the fine law in the DAC (``make loop-full LOOP_CORNERS=tt``, commit 14035bd, about 13 min).
   The host finds the lock code 7/48 during the bias wait and presets the logic 4 fine steps
   below it. The loop locks 410 ns after the preset, with 1.07 ps of phase error and 8.70 ps of
   dither, at 5.50 mW, and ends on 7/49.

.. figure:: phase_noise.png

   Phase noise of P8 by source at tt, an estimate from the ``budget`` bench (``make phase-noise``
   on commit ac084cb, whose table is byte for byte that of the fresh-clone CI run of the same
   commit), integrated to 2.74 ps rms from 100 kHz to 200 MHz.

.. figure:: layout.png

   The drawn line, mandl_line: ten cells in a row (D0, C1 to C8, D9) between an n-well ring and
   a substrate ring, vbn and vbp along the row, and the nine tap buffers below their taps. It is
   1686.9 um2 with 425.4 fF of extracted wiring (``signoff extract``, commit 33114aa), and is drawn by
   ``layout/mandl_line.tcl`` (``make layout``, plot by ``make layout-plot``).

The plots are drawn by ``doc/plots.py`` (``make plots`` after ``make loop-full``, and
``make phase-noise``).

Limits of this release
----------------------

- Only the line is drawn. The DAC, bias, detector, bank, buffers, divider and strobe mux are
  schematics with estimated wire loads. mandl_logic is placed and routed on its own and is not
  joined to the analog blocks.
- The fine step at the 400 MHz lock code meets its 4 to 15 ps at every corner and crossing on the
  extracted line, but leaves the 5 to 12 ps that the DAC was centred for at two crossings
  (4.57 ps at ss_passives_low, 13.63 ps at ff_passives_high, ``line`` bench at those crossings,
  commit 14035bd).
- The model's hop case moves the fitted DAC current by more than one fine LSB at the hop between
  coarse 7 and 8 (up to 3.32 LSB at ss), because the hop tables follow the nominal fine law.
  This is a listed miss in ``signoff/pending``.
- The loop rows come from the two runs that the specification allows in place of the whole
  transistor loop: the model's settling run and 66 reference cycles of the transistor core
  around its lock code. The whole transistor loop (lock transient, cold start and relock) runs
  outside CI.
- Below 400 MHz the phase error and dither grow with the fine step, to a 26.06 ps bound and
  41.64 ps peak to peak at 200 MHz on transistors at tt (``make loop-frequencies``, commit
  b14ca16, extracted line with the other blocks on the schematic). The specification sets their limits at
  400 MHz.
- The random jitter is an estimate from simulated sensitivities and device noise. No noisy
  transient was run, since ngspice's devices are silent in a transient.
- The strobe mux's mismatch, a select that changes while an enable flop samples it, other
  reference frequencies and the mux's power were not simulated.
- The kit has no standard-cell timing view at 1.71 V or 105 C, so the logic is timed at 1.60 V
  and 100 C (slow) and 1.95 V and -40 C (fast).
- The duty-cycle corrector (mandl_dcc) and its duty flop are designed but not wired into the core,
  so the taps carry the reference's own duty. Its rows stand in ``signoff/pending``.
