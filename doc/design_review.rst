Design review
=============

The plan was reviewed by reading and arithmetic before any circuit was drawn. A second set of
cases, also found by reading the plan and the specification, was worked through with the first
circuits and the logic. Each finding below gives the failing case, its
severity, the fix taken into the design and the test or run that covers it. Where that test
belongs to a later part of the work, the table says so and the row or case stands in
``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A constant-gm reference moves its current about 1.9 times hot and 0.5 times cold on
       res_xhigh_po, so at ss the delay at code 0 fell to about 4.3 ns and 200 MHz could not
       lock. At the slow-cold and fast-hot crossings no choice of I0 and top current covered
       both range ends.
     - Serious
     - Vgs/R reference on res_xhigh_po, whose resistor coefficient offsets the fall of Vgs.
       The current plan is re-centred from the measured line gain.
     - ``line`` bench rows (range_fast_end, range_slow_end, band_overlap, fine_step) at tt, ss
       and ff. The crossing runs are a make target outside CI (``make crossings``).
   * - R2
     - With one or two cycles of latency a fast-gear pass overshoots a DAC boundary by 8 to 23
       counts, the crawl back re-entered a fast gear set at 16, and the DAC cycled over three
       codes with about 50 ps of dither.
     - Serious
     - Fast gear only after 32 equal decisions, and one clk_logic cycle from the retimed
       decision to a new code, kept equal in the model.
     - Transistor ``loop`` bench (lock_on_transistors_typical, dither). Logic testbench cases
       entering tracking from a search tie and from a preset on a DAC boundary, each with a
       latency of one and of two cycles (``logic`` bench).
   * - R3
     - At 500 or 600 MHz every search step read OVER, coarse ended at 15 and eight OVERs
       restarted the search before the counter reached 511. At 150 MHz the same happened with
       UNDER at coarse 0, and out_of_range never rose.
     - Serious
     - The restart count ignores UNDER at coarse 0 and OVER at coarse 15, and starts at the
       first reversal after each search. Out of range is coarse and counter at one end with
       the decision outward for 16 cycles, with a new search every 1024 cycles while it holds.
     - Logic testbench cases at 150 MHz and 500 MHz, where out_of_range rises and exactly four
       searches follow in 4096 cycles, and a reference that steps from 500 back to 400 MHz and
       locks again (``logic`` bench).
   * - R4
     - clk_logic came from the starved P0 tap and en from a register on clk_logic, so en
       written low or a dead bias stopped the logic clock for good. At reset a starved D0
       could swallow a 400 MHz pulse.
     - Serious
     - div4 runs from the input buffer, en is a pin, rst_n is asynchronous, reset and the bias
       wait hold coarse 8 with the counter at 256, and the bias has a start-up circuit with
       its own row.
     - ``bias`` bench (bias_startup at every corner, and the en step at a steady supply). Logic
       testbench cases for a stopped clk_logic (watchdog), reset in every state and en low then
       high (``logic`` bench). The 400 MHz cold start on the slowest extracted line needs the
       layout and is pending.
   * - R5
     - The phase-spacing budget summed to 27 ps against 25 ps, and 80 spacings a corner must
       all pass, so the spacing sigma must stay under 6.4 ps.
     - Serious
     - Starving devices of about 5 um2 at L near 0.42 um, output buffer first stage with L of
       at least 0.3 um and W*L of at least 0.3 um2, no LVT in the line.
     - phase_spacing row on the ``spacing`` bench, 10 samples at each corner (pending: the
       mismatch bench is a later part).
   * - R6
     - A coarse MSB of four units overlaps codes 4 to 7 instead of opening a gap, and a
       doubled fine unit keeps the step inside 15 ps, so neither fault moved its row.
     - Serious
     - The model fault is the I0 mirror built three times too wide (code 0 under 5 ns, 200 MHz
       out of range). The coarse MSB of four units is aimed at range_fast_end.
     - The two circuit [[fault]] entries (pending: they come with the model and the line
       bench that catch them).
   * - R7
     - The limit cycle dwells on two codes, so the static phase error can sit half a fine
       step from the threshold.
     - Minor
     - Budget of 6 ps detector offset, 3 ps buffer skew and 5 ps quantization.
     - phase_error row of the ``loop`` bench.
   * - R8
     - At 70% duty a band of D just under 8T/3 read all ones with no flag, and at 30% duty a
       band near 2.7T read all zeros.
     - Minor
     - OVER also on samp1, and a restart on UNDER or OVER in 8 of the last 16 cycles.
     - Logic testbench decode sweep over D/T from 0.3 to 4.5 and duty 30% to 70% (5066
       points). Two points at 30% duty with D/T from 2.70 to 2.72 still decide wrongly with no
       flag (samp1 to samp7 low, samp8 high). They border an OVER band, and a closed-loop case
       started there restarts and locks, so the decode is kept as planned.
   * - R9
     - With Ic = 28 If and HOP = 25 If a band hop lands 24 counts off and could drop lock.
     - Minor
     - Lock is held through a hop, and the fast gear starts at 32.
     - Model case with a temperature ramp (pending with the model).
   * - R10
     - At code 0 a 400 MHz pulse dies in the line, and a failed measure keeps its old value,
       so the slow-end figure could be stale.
     - Minor
     - Range ends from single edges, and a missing edge fails the bench.
     - The ``line`` bench's own run at code 0.
   * - R11
     - Bias noise reaches every stage at once. A 1:1 diode's flicker alone cost about 1.8 ps.
     - Minor
     - DAC diode pair at 2 to 4 times the cell current with long-L devices.
     - random_jitter row on the ``budget`` bench (pending).
   * - R12
     - The loop and agreement benches each run a transistor loop at three corners.
     - Minor
     - The agreement bench runs only the settling from the preset, and CI time is recorded.
     - CI wall time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At 220 MHz at tt the last search bit reads short and is cleared, coarse 0 is then long
       enough (about 1.21 T) to raise OVER, and the first tracking decision still comes from
       the cleared trial. That stale reversal starts the restart count while OVER is on, so
       a new search starts, ends the same way, and the loop never locks.
     - Serious
     - After the last search bit the logic waits four cycles and clears its decision history,
       so only a real reversal starts the restart count.
     - Logic testbench case lock_220 (``tb/``), which locks with the fix. With the settle cycles
       taken out of a copy of the logic the same case searched 13 times and never locked, so
       the case held for the plan. The model's frequency sweep is pending with the model.
   * - S2
     - The bias bench ramped only the supply, so a start-up circuit that needs the ramp would
       pass and still leave the line dead after en is cycled. Nothing bounded the start-up
       time, while the lock-time budget assumes the bias is ready after the wait.
     - Serious
     - The bias wait restarts on every en rise as well as on reset. The bias bench adds an en
       step at a steady supply with its own rows on the restart ratio and the settling time.
     - ``bias`` bench rows bias_enable_restart and bias_enable_settle at every corner (the
       settling is 207 to 249 ns at the three corners, inside the 320 ns wait at 400 MHz). The
       model's use of the settling time is pending with the model.
