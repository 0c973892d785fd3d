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
       high (``logic`` bench). The 400 MHz cold start on the extracted line locked at ss and at
       ss, -40 C (``make coldstart-extracted``, commit ae52fea).
   * - R5
     - The phase-spacing budget summed to 27 ps against 25 ps, and 80 spacings a corner must
       all pass, so the spacing sigma must stay under 6.4 ps.
     - Serious
     - Starving devices of about 5 um2 at L near 0.42 um (L 0.84 um was tried for matching and
       left, see Layout), output buffer first stage with L of at least 0.3 um and W*L of at least
       0.3 um2, no LVT in the line.
     - phase_spacing row on the ``spacing`` bench, 10 samples at each corner. It misses at ss
       (26.07 ps) after three recorded attempts and stands in ``signoff/pending``.
   * - R6
     - A coarse MSB of four units overlaps codes 4 to 7 instead of opening a gap, and a
       doubled fine unit keeps the step inside 15 ps, so neither fault moved its row.
     - Serious
     - The model fault is the I0 mirror built three times too wide (code 0 under 5 ns, 200 MHz
       out of range). The coarse MSB of four units is aimed at range_fast_end.
     - The [[fault]] i0_mirror_wide, which fails lock_time at every corner (the model bench).
       The coarse MSB of four units is still not caught on the schematic (2088 ps at ss
       against 2250, ``make fault-coarse-msb``) and stands as a listed miss, with the fault
       fine_unit_double on the DAC's own row beside it.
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
     - Logic testbench hop cases at 200 and 400 MHz around the model. A temperature ramp in
       the model was not run.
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
     - random_jitter row on the ``budget`` bench: 1.19 to 1.78 ps from the bias and 1.03 to
       2.02 ps from the DAC, 2.83 ps in all at ff (commit d5e6cd2).
   * - R12
     - The loop and agreement benches each run a transistor loop at three corners.
     - Minor
     - The loop rows moved to the two-run form, and the agreement bench runs only the
       settling from a preset 12 fine steps off. CI time is recorded.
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
       the case held for the plan. The model bench locks at 220 MHz and over 200 to 400 MHz
       in 20 MHz steps at every corner (lock_time_sweep).
   * - S2
     - The bias bench ramped only the supply, so a start-up circuit that needs the ramp would
       pass and still leave the line dead after en is cycled. Nothing bounded the start-up
       time, while the lock-time budget assumes the bias is ready after the wait.
     - Serious
     - The bias wait restarts on every en rise as well as on reset. The bias bench adds an en
       step at a steady supply with its own rows on the restart ratio and the settling time.
     - ``bias`` bench rows bias_enable_restart and bias_enable_settle at every corner (the
       settling is 207 to 249 ns at the three corners, inside the 320 ns wait at 400 MHz). The
       model's lock time includes the bias start and rise measured after en at each corner.

Review of the first transistor loop
-----------------------------------

The first closed loop was read as netlists, decks, logic and documents, and parts of it were run
again (a fresh-clone CI run, the logic testbench with extra directed cases, a Yosys read of the
RTL, and open-loop runs of mandl_core at tt and at ff -40 C).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The fine DAC was binary-weighted (one mirror a bit). The 31 to 32 carry swaps 63 units,
       a step with a sigma of 0.64 LSB, and the loop lives on that carry because the search
       decides at fine 32.
     - Serious
     - 63 unit sources, each its own device and steering pair, driven by a thermometer code
       registered with the counter and coarse.
     - ``dac`` bench row fine_dac_dnl (worst DNL over 63 codes at the 400 MHz lock coarse
       code, five fixed-seed mismatch samples at tt, ss and ff) and the fault
       fine_unit_double, which must fail it. Logic testbench hop cases for the same-edge code
       change.
   * - F2
     - Rise and fall did not match along the line: at tt, 50% duty, the high time fell by 30 ps
       a cell and P8 left at 45.8% duty, past the spacing limit for a strobe that uses both
       edges. Every bench read rising edges only.
     - Serious
     - Equal loads on both inverters of a cell, rise equal to fall at the 400 MHz lock current
       at every corner, and a tap buffer that trips near mid-rail.
     - ``line`` bench rows falling_spacing (at most 12 ps) and tap_duty (at most 3%) at 40,
       50 and 60% reference duty, at tt, ss and ff.
   * - F3
     - A stopped reference left the lock flag set, and after a restart at 380 MHz STATUS.locked
       read 1 for 31 cycles at 140 ps of error.
     - Serious
     - A watchdog timeout clears lock and the reversal count, sets lost only when locked was
       set, and starts a search when clk_logic returns.
     - Logic testbench cases that stop the reference and restart it at 200, 250 and 380 MHz,
       with the locked pin checked on every hclk and clk_logic edge (``logic`` bench).
   * - F4
     - Lock fell only through the fast gear, which a whole-register write of CTRL turned off. A
       step from 300 to 250 MHz then kept locked high for 247 cycles at 669 ps of error.
     - Serious
     - Lock falls and lost rises on 32 equal decisions whatever the fast-gear enable, and
       restart is a write-one bit that leaves the other CTRL bits alone.
     - Logic testbench cases with a frequency step while locked, with and without the fast
       gear (``logic`` bench).
   * - F5
     - The loop bench took 24.3, 20.9 and 28.9 minutes at tt, ss and ff against a 30 minute
       limit, before the unit DAC and the extracted line.
     - Serious
     - The whole transistor loop was cut to 1.05 us with a preset found in the run, and still
       took 18 min at tt alone and 45 min at ff on a loaded machine. The loop rows therefore
       take the two-run form of the specification at every corner (see the review of the two-
       run loop rows below), and the whole loop is a make target.
     - Loop bench times from the fresh-clone CI run in the README. ``make loop-full`` and
       ``make loop-check`` outside CI.
   * - F6
     - Six configured benches gated nothing (coldstart, ctrl_smoke, buffers, div4, pd, retime).
     - Serious
     - pd, buffers, retime and div4 have project rows. ctrl_smoke was taken out, because the
       agree bench runs the same logic through d_cosim in CI, and coldstart is a make target.
     - Rows detector_offset, detector_buffer_skew, bank_sample_point, bank_clock_edge,
       retime_setup_margin and divider_start, and the mismatch rows of ``pd_match``.
   * - F7
     - The preset was picked by supply, so a fast-hot crossing at 1.71 V loaded the ss preset,
       and every preset goes stale after extraction.
     - Minor
     - The bench-side host finds the lock code in the run by an open-loop search with the
       real detector, and presets the logic from it through the register port.
     - The loop bench's transistor cycles and the agree bench at every corner, and the loop
       bench at the fast-hot crossing (``make crossings``).
   * - F8
     - The lock point came from single edges, while on a running 400 MHz clock the line is 35
       to 43 ps longer (about 4 LSB).
     - Minor
     - The line bench finds the lock code on a running clock with the core's readers.
     - ``line`` bench (fine_step at the running-clock lock code) and the model fit from the
       core's running-clock sweep (``model`` bench).
   * - F9
     - P0 carried two clock buffer inputs, about 3 to 4 fF more than P8 (2 to 3 ps of
       systematic phase error).
     - Minor
     - Every tap carries the same readers: 50 fF, one clock buffer input and one bank flop
       input.
     - phase_error row of the ``loop`` bench, and the readers in ``spice/mandl_core.spice``.
   * - F10
     - Ideal 50 fF tap loads in two benches, and an ideal supply with no bond wire or
       decoupling in every bench.
     - Minor
     - Kit MIM loads, a stated bond-wire model in the loop bench and decoupling inside
       mandl_core.
     - The ``loop`` and ``agree`` benches, which include the supply network.
   * - F11
     - Register block gaps: restart and preset sampled without a handshake, lost set by the
       watchdog with nothing locked, CODE reading 0x8000 after reset, the state crossing in
       binary, under and over not sticky, a short en pulse missed, and two HOP defaults.
     - Minor
     - Requests held until acknowledged, lost only from lock, snapshot reset to the reset
       code, state with the snapshot, sticky under and over, en clearing its synchroniser
       asynchronously, and one top with one HOP.
     - Logic testbench register cases, with hclk at 25 MHz (``logic`` bench).
   * - F12
     - Stale or unreproducible figures: crossing figures from before the steered DAC, figures
       with no deck or patch in the repository, and a lock counted from reset.
     - Minor
     - Every quoted figure is rerun from a committed deck or patch, or dropped.
     - The README's figures, each naming its run. The coarse-MSB figure comes from ``make
       fault-coarse-msb`` with its committed patch.

Review of the revised plan
--------------------------

The plan revised after the first loop was read again by a fresh reviewer with only the
specification and the plan, who worked its changes through by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A thermometer decode registered after the counter lags coarse by a cycle. At a
       200 MHz lock a downward hop loses one coarse step for 20 ns without its 27 units, so D
       reaches about 1.3 T, OVER rises and lock falls.
     - Serious
     - unit[63:1] is registered in the same stage as the counter and coarse, from their next
       values, so both codes change on one clk_logic edge.
     - Logic testbench cases hop_up and hop_down at 200 and 400 MHz with the shipped HOP,
       which check coarse and unit on one edge and locked held (``logic`` bench).
   * - G2
     - A watchdog timeout on hclk can't clear a flag held on a stopped clk_logic, so the locked
       pin stayed 1 through the stop and for 21 to 32 ns after the clock returned.
     - Serious
     - The timeout clears lock and the reversal count asynchronously, released through a
       clk_logic synchroniser, and no_clock holds until the new search is acknowledged.
     - Logic testbench cases reference_stop_back_at_200, 250 and 380, with the locked pin
       checked on every hclk and clk_logic edge (``logic`` bench).
   * - G3
     - A restart or a preset while locked left locked at 1 through the search or at up to
       240 ps of error.
     - Serious
     - Every search start, preset load, restart or en low clears lock and the reversal count
       at once.
     - Logic testbench cases restart_while_locked and preset_while_locked around the model,
       with its locked-error assertion (``logic`` bench).
   * - G4
     - Holding every step of the lock band to 15 ps would fail at ff, where fine 0 of the band
       gives about 20 ps.
     - Serious
     - fine_step stays at the running-clock lock code, four codes either side, and the rest of
       the band is held by the fine DAC's DNL.
     - fine_step row (``line`` bench) and fine_dac_dnl row (``dac`` bench) at every corner.
   * - G5
     - The 20 minute loop run had nothing behind it. The unit DAC adds about 13% of work a step,
       so ff would come to about 33 minutes, and the agree bench runs the same loop again.
     - Serious
     - The unit-DAC loop was timed (18 min at tt for 1.05 us, 45 min at ff on a loaded
       machine), and the loop rows moved to the two-run form of the specification, reviewed
       below.
     - Bench times from the fresh-clone CI run in the README.
   * - G6
     - Sticky bits set from one-cycle pulses through synchronisers were missed by a slow hclk,
       about three times in four at 25 MHz.
     - Minor
     - Sticky in clk_logic, crossed as levels, cleared by a held write-one request.
     - Logic testbench case with hclk at 25 MHz (``logic`` bench).
   * - G7
     - The state can't cross in Gray code, because the state graph has odd cycles.
     - Minor
     - The state crosses with the CODE snapshot.
     - Logic testbench read of the state during every transition (``logic`` bench).
   * - G8
     - Band overlap had almost no margin in the plan's numbers (about 108 to 110%).
     - Minor
     - Held on the built design, whose coarse step is 24 fine units.
     - band_overlap row (``line`` bench), 116.7 to 121.8% at tt, ss and ff on the schematic.

Review of the two-run loop rows
-------------------------------

Moving the loop rows to the two-run form of the specification changed the plan, so the
specification and the changed plan went to one more fresh reviewer before it was built. The
changed plan had the settling run from the model, and ten transistor cycles at the lock code L
and one code below it, with the phase error read there.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The specification allows the two runs only where the whole loop takes over 30 minutes a
       corner, and the whole loop took 18 minutes at tt.
     - Serious
     - No change. The 18 minutes were at tt on a quiet machine. The older 1.8 us loop did not
       finish in 30 minutes at tt in the fresh-clone CI run beside the other benches, the
       1.05 us loop took 45 minutes at ff on a loaded machine, and the extracted line will be
       slower again. The whole loop stays a make target with its results recorded.
     - ``make loop-full`` and the CI bench times in the README.
   * - T2
     - The settling run is the whole model, while the specification names a behavioural
       oscillator and dividers only, so locked rests on a fitted detector offset and window.
     - Serious
     - No change. A behavioural line inside an ngspice run would put an ideal delay between
       the IP's transistor blocks, which the project does not allow. The model's detector,
       bank and retime constants are fitted at each corner from transistor rigs of those
       blocks, and the transistor cycles show the real detector's decisions around lock.
     - ``loop`` bench, both runs at every corner.
   * - T3
     - The lowest code whose raw decision is short sits near the 3T harmonic, not at T, and a
       fine L of 0 makes L-1 wrap.
     - Serious
     - The host searches as the logic does (coarse bits from 8 down with the fine code at
       mid-range, then the fine code), on the decision after the UNDER/OVER override, read from
       the third reference cycle after each trial, and L must lie within 1 to 62.
     - ``loop`` bench, which fails when L is out of range or P8-P0 at L-1 and L does not
       bracket T.
   * - T4
     - The sign check passes by construction, since L is defined where the decision turns, and
       a sign slip in the counter, retime or decode would pass with the host setting the codes.
     - Serious
     - The check now also asks that the measured P8-P0 at L-1 and at L bracket T. mandl_logic
       is left out of the transistor cycles, because it needs its 320 ns bias wait first, which
       is what made the whole loop too long. The logic's sign on transistors is shown by the
       agree bench, whose whole transistor loop with mandl_logic settles from its step only
       with the right sign.
     - ``agree`` bench at every corner, and the loop script's tests, in which a swapped L-1/L
       or an inverted decision gives locked = 0. Copies of the circuit with dec inverted or the
       detector inputs swapped were not run.
   * - T5
     - Dither taken from the model misses the disturbed edge at a code change and the DAC's
       switching kick, and two steps of 14 ps already take 28 of the 30 ps.
     - Serious
     - The dither figure is the span of transistor P8 errors over the codes that the settling
       run visits in its last 200 cycles, with the switching edges in both directions (the
       host holds L-1, L, L+1, L and L-1).
     - dither row, on the ``loop`` bench's transistor cycles.
   * - T6
     - The phase-error bound runs from half a step to a whole step plus offset, while the
       budget counts half a step, and cycles inside the vbn settling pull the means inward.
     - Serious
     - Only the last two cycles of each four-cycle hold enter the means. The budget is left at
       half a step, since the figure is the whole-step bound and is held to the full 20 ps.
       Detector and buffer mismatch are held by their own rows.
     - phase_error row (``loop`` bench), and detector_tap_offset_mismatch and its neighbours
       (``pd_match`` bench).
   * - T7
     - The agree bench runs the whole transistor loop, which is the run that was too long.
     - Serious
     - The agree run starts 12 fine steps off and runs 272 reference cycles, which end before
       the lock flag rises. It carries no loop row, because the lock flag needs eight
       reversals after settling, the longest part of the whole loop. It still takes 20 minutes
       at tt and 44 at ff, half of it in the logic's bias wait, and stands in
       ``signoff/pending``. Since H9 the run starts from the fit's lock code with a one-cycle
       bias wait and lasts 184 cycles.
     - The agree bench times in the README.
   * - T8
     - The agree step was shorter than the settling step, and in the fast gear the shared
       logic sets the response, so agreement within 20% is nearly automatic.
     - Minor
     - Both start 12 fine steps below lock, and the comparison starts at the first reversal.
       The comparison is run again against the model with its lag doubled. It does not tell
       the doubled lag apart (7.8 to 12.8%), which stands as a listed miss.
     - ``agree`` bench.
   * - T9
     - The decision latency is not measured, and settling plus line use 7.5 ns of the 10 ns
       logic cycle.
     - Minor
     - The agree bench prints the reach of both runs (the codes from the preset to the first
       reversal). The latency itself is not fitted, which stands in ``signoff/pending``.
     - ``agree`` bench.
   * - T10
     - Bias start-up is not shown against the wait, which is a count of clk_logic cycles.
     - Minor
     - Already built: the bias bench steps en at a steady supply with the DAC at the reset
       code.
     - bias_enable_settle row at every corner, 191 to 292 ns at the four crossings.
   * - T11
     - The power average is skewed by settling and a code switch, and leaves out the logic.
     - Minor
     - Power is averaged over the settled cycles. The logic's power comes from the flow's
       report and is stated apart in the datasheet.
     - power row (``loop`` bench), and the ``flow`` bench's power report (5.72 mW).
   * - T12
     - Loose ends: "until settled" undefined, phase error and dither due after extraction, and
       the CI budget read as core-minutes.
     - Minor
     - Settled means locked and 200 reference cycles after. The loop bench reruns with the
       extracted line when it is drawn. The 120 minute CI limit is wall time.
     - The ``loop`` bench on the extracted line at every corner.

Review of the amended lock rule
-------------------------------

The first build of the two-run loop bench read locked = 0 at tt although the whole transistor
loop locks there. At a fixed code P8-P0 alternates with the reference cycle's parity, by 1.1 ps
peak to peak at tt and about 2 ps at ss and ff, because the divider's supply current alternates.
Code 4/55 sat at -0.28 ps, inside that swing around the detector's threshold of -0.16 ps, so the
search took L = 4/56 and two settled decisions at L-1 read short. The rule was amended (holds at
L-2 to L+1 and back, the decisions at L-1 and L left free, the outer codes held to the right
sign) and given to one more fresh reviewer with the specification, the amended plan and the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - The logic reads one parity of the reference cycle through its retime flop, while the
       search reads the third cycle at the detector. With a 6 ps threshold and 15 ps steps the
       logic can dither one code lower than the pair that the bound takes, at 21 ps.
     - Serious
     - Each parity's decisions are judged on their own. The phase-error bound takes every code
       of the pair at which either parity turns, so a code at the threshold widens it to three
       codes. Reading the retimed outputs was not built. The retime flops' margin is held by
       their own row and the whole transistor loop runs through them.
     - Loop script tests with the turn in either parity. retime_setup_margin row. The whole
       loop (``make loop-full``).
   * - U2
     - A detector that holds its last decision within a few ps passes once the decisions at L-1
       and L are free, while its loop dithers over four codes.
     - Serious
     - In each parity the decisions must turn from long to short exactly once from L-2 to L+1,
       and a code held twice must read the same both times.
     - Loop script tests with a detector memory case and a double turn in either parity.
   * - U3
     - The bracket on T fails a healthy detector offset. With 7 ps steps and a 9 ps offset all
       four held codes can sit above T.
     - Serious
     - L-2 and L+1 must bracket the detector's threshold fitted at that corner from its own rig,
       and the settled mean must fall from L-2 to L+1.
     - Loop script test with a 9 ps threshold.
   * - U4
     - Disturbed edges are left out of the phase-error mean.
     - Minor
     - No change. The figure is already the larger side of the pair, not the dither's mean.
     - phase_error row.
   * - U5
     - The run-time budget still counted 20 cycles, where the holds now take 28.
     - Minor
     - The transistor cycles run 66 reference cycles (165 ns).
     - Loop bench times in the README.
   * - U6
     - Sign slips in the detector, the DAC, the bank or the search.
     - Minor
     - No fault found. A swapped detector reads short at L-2, a reversed DAC puts L out of
       range, and a bad bank raises OVER at lock.
     - The rows above.

Layout
------

The line is drawn by ``layout/mandl_line.tcl`` with the kit's Magic device generators: ten
copies of one cell in a row (D0, C1 to C8, D9) between a row-long n-well ring and a substrate
ring, vbn and vbp as first-metal rails along the row, and nine copies of one tap buffer in a
mirrored row below, each under its own cell (``doc/layout.png``, written by ``make
layout-plot``). DRC in Magic's full rules and the kit's KLayout deck, and the LVS match, are
judged by ``signoff run signoff/mandl_line.toml``. The capacitances below are Magic's
extraction of the redrawn line (``signoff extract signoff/mandl_line.toml mandl_line`` on commit
33114aa), each the total on one node to every other net.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Item
     - Schematic
     - Extracted layout
   * - Tap (out of a cell)
     - 2 fF wire estimate
     - 5.83 to 5.86 fF over the nine taps, with about 10.9 um of third metal down to the buffer
   * - mid of a cell
     - 2 fF wire estimate
     - 4.88 to 4.92 fF over the ten cells
   * - Starved supply nodes (sp1, sp2, sn1, sn2)
     - 0.4 fF wire estimate each
     - 2.41 to 2.78 fF
   * - Dummy reader output, buffer mid
     - 1 fF wire estimate each
     - 2.80 to 2.81 fF and 2.85 fF
   * - vbn, vbp
     - 2 fF per cell (20 fF per rail)
     - 59.87 fF and 57.70 fF per rail
   * - Whole block
     - no wire capacitance once the estimates are removed
     - 425.4 fF of wiring (mandl_line.wiring_fF), 1686.9 um2 (mandl_line.area_um2)

The wire loads were removed from ``xschem/mandl_cell.sch`` and ``xschem/mandl_outbuf.sch``,
with every transistor and size kept, since the extracted netlist now carries them. The line
bench then gives these figures on the extracted line (``signoff sim signoff/mandl.toml line
--corner C -j 1``, runs in ``build/layout_line`` for tt and ``build/layout_line_ss`` and
``build/layout_line_ff``), beside the schematic figures of the fresh-clone CI run that the README
quotes:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Quantity (limit)
     - tt schematic / extracted
     - ss schematic / extracted
     - ff schematic / extracted
   * - Line delay at the top code (at most 2250 ps)
     - 1553 / 1958.9 ps
     - 1917 / 2429.8 ps
     - 1258 / 1583.1 ps
   * - Line delay at code 0 (at least 5500 ps)
     - 7106 / 9320.1 ps
     - 7879 / 10454 ps
     - 6373 / 8224.5 ps
   * - Fine step near the 400 MHz lock code (4 to 15 ps)
     - 7.49 to 8.55 / 4.67 to 5.26 ps
     - 4.9 to 5.5 / 2.19 to 2.53 ps
     - 10.7 to 12.3 / 7.40 to 8.02 ps
   * - 400 MHz lock code, coarse/fine
     - 4/54 / 9/34
     - 7/43 / 14/51
     - 3/36 / 5/54
   * - Falling-edge spacing error (at most 12 ps)
     - 3.95 / 4.05 ps
     - 2.68 / 3.40 ps
     - 4.84 / 4.20 ps
   * - Tap duty error (at most 3%)
     - 0.56 / 0.54%
     - 1.59 / 2.93%
     - 2.11 / 1.53%

The extracted line is 26 to 27% slower at the top code and 29 to 33% slower at code 0 than
the schematic with its estimates. At ss the top code misses its 2250 ps and the fine step near
the lock code falls to 2.19 ps, because the lock code moves up to coarse 14. The taps match one
another within 0.06 fF, and D0 and D9 give C1 to C8 the same neighbours.

Three changes followed, each run on the drawn and extracted line. Starving devices of L 0.84 um
(W 6, then W 12) halve their part of the phase-spacing spread, but at W 6 the ss line could not
reach the period, and at W 12 the ss fine step fell to 2.4 ps and the ss transistor cycles no
longer locked (commits 2727d4f to 94013cf). Doubled inverter devices met the ss top code and
fine step but took the ff fine step to 15.32 ps and the ss tap duty to 5.33% (commits 7a13cab
and f572835). The line therefore keeps its first cell, and the DAC was re-centred on the
extracted line instead (reference diode 10 units, so 1 uA a unit, and I0 48 units). The design
failures (Delay line and DAC) give the figures of each. With the re-centred DAC every row of the
line holds at tt, ss and ff but the ss fine step (3.63 ps against 4), and the loop bench locks at
every corner. The phase spacing stays over its 25 ps in one sample of 30 (26.07 ps at ss).

Review of the built specification
---------------------------------

The built design was read as netlists, layout script, logic, model and benches, and its CI was run
again from a fresh clone. The findings H1 to H16 follow, with the later review of the revised plan
(J1 to J5). J1 and J3 belong to the duty corrector, whose counter, model and leaf are built
while the leaf is not yet wired into the core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - In the sign-off's model set res_xhigh_po reads the same at -40, 27 and 105 C, so the
       bias reference is simulated with no temperature coefficient.
     - Serious
     - The reference resistor is res_high_po, whose coefficient these models carry, and the bias
       bench gives the reference current at -40 and 105 C at each corner.
     - Row ``bias_hot_cold_ratio`` (0.84 to 0.92, a flat resistor gives 0.94 to 0.98), worst
       0.887 in the fresh-clone CI run of commit e281efd (schematic).
   * - H2
     - No unit current meets the fine step at every corner (3.63 ps at ss, 13.48 ps at ff on the
       extracted line, a ratio of 3.71 where 4 to 15 ps allows 3.75).
     - Serious
     - The cell's pull-up switch leaves the top code to the starving device (commit ce17c02).
       The fine law is in circuit: the fine units mirror their own diode, fed with eight reference
       units below coarse 8 and fourteen from it up (switched by coarse3), and the coarse MSB
       carries 169 units so that fine 32 of coarse 8 stays about one coarse step above coarse 7.
       The hop tables are computed from the same law.
     - Row ``fine_step`` on the extracted line: 8.95 to 10.13 ps at ff, 6.32 to 6.96 at tt and
       5.79 to 6.34 at ss, least band reach 120.3% (``signoff sim signoff/mandl.toml line
       --corner C -j 1`` on commit 14035bd). The model bench's hop case reads the fitted DAC
       against the tables (listed miss ``model_hop_fitted``).
   * - H3
     - Phase spacing 26.07 ps at ss sample 8 against 25 ps. Starving devices, inverter devices
       and tap buffers share the spread about equally.
     - Serious
     - About twice the gate area in each group, and the line redrawn.
     - Row ``phase_spacing_extracted``: worst of ten samples 16.35 ps at tt, 16.62 at ss (nine
       samples, the tenth stopped in its lock check, since fixed) and 18.76 at ff in the
       fresh-clone CI run of commit e281efd (extracted line).
   * - H4
     - With fine at 63 the unit switches drop up to 0.71 V at coarse 15 at ss, 1.71 V and
       -40 C, so a unit gives 0.329 uA there against 0.430 uA at coarse 7.
     - Serious
     - The switch to vbn is an lvt pfet behind a minimum inverter, the twin of the dump switch.
       Its source is the unit's drain, which rises until the switch passes the unit's current.
     - Line bench at ss, 1.71 V, -40 C (``signoff sim bench/crossings.toml line --corner
       ss_cold -j 1``): least band reach 104.83% and fine step 3.63 ps with the nfet switch
       (commit f7c51a3), 118.73% and 6.25 to 7.30 ps with the pfet switch (commit 14035bd).
       The dac bench at that crossing (schematic DAC, 5 samples, commit 5c407e3) gives at most
       0.19 LSB of DNL at the coarse codes that it searches (9 to 11) and 0.27 LSB at coarse 15
       (``signoff sim bench/crossings.toml dac --corner ss_cold -j 1 --at coarse_at=15``). There
       at fine 63 the switch drops 80 to 92 mV, and a unit gives 1.74 to 1.75 times its coarse 7
       current, as the law sets. The INL at coarse 15 there is 1.36 to 2.19 LSB, from the pfet
       copy's bow at mid-scale, and no row bounds it.
   * - H5
     - detector_buffer_skew_mismatch is 5.36 ps at three sigma against 3 ps, and the first-stage
       nfet of the clock buffer holds 96% of its variance.
     - Serious
     - That nfet about 8/0.15 with a stronger tap buffer second stage.
     - Row ``detector_buffer_skew_mismatch``: 2.79 ps in the fresh-clone CI run of commit
       e281efd (schematic buffers).
   * - H6
     - The benches set nodes such as ``xline.xc1.sp1``, but the extracted netlist names them
       ``xline.xc1_sp1``, so ngspice dropped those nodesets with no error.
     - Serious
     - Nodesets only on nets that the schematic and the extracted netlist share (taps, tap
       outputs and the undrawn blocks), with the divider's dynamic nodes low and each latch in one
       state. Each file lists its nets in the ngspice variable ``nodesets``, and every deck reads
       them back after its first analysis, so a missing net is an ngspice error that voids the run.
       The dac, pd, pd_match, retime, buffers and spacing decks no longer fall back to gmin stepping
       at ff (the dac deck at ff went from 173 to 78 s for two samples).
     - ``tests/test_nodesets.py``: a case deck whose nodeset names ``xline.xc1.sp1`` against a
       netlist that has ``xc1_sp1`` must fail, one whose nets all exist must pass, and every bench
       file's nodesets must match its list and be read back.
   * - H7
     - Locked at 400 MHz with hold set and the reference moved to 380 MHz, the locked pin stayed
       high for 200 of 200 cycles at 136 ps of error. The hold case hid it behind a step mask.
     - Serious
     - Hold freezes the codes and the state but not the flags. While held, lock falls and lost
       rises on UNDER, OVER, or a run of 24 equal decisions that begins against the side that
       the first 31 held decisions favoured (see J2 and K3).
     - Logic bench ``register_hold`` with no step mask (lock fell 25 cycles after a 300 to 250 MHz
       step, lost set, no model assertion) and ``hold_drift_across_3_steps``.
   * - H8
     - Lock fell only after 32 equal decisions, so a 48 ps step kept locked high at 54 ps of
       error and a 600 ps step kept it for 132 reference cycles.
     - Serious
     - Lock falls on a run of 16 equal decisions whatever the fast gear, which still starts at 32.
       In true lock the model's longest run was 3, 4 and 3 at tt, ss and ff over 11,296 locked
       decisions each, on the constants fitted in the CI run of commit fb78185.
     - Logic bench steps of 35, 48 and 600 ps on the ff fit at 400 MHz, with and without the fast
       gear and with no step mask: every step the loop can see dropped lock within 17 cycles
       against 19. The model bench prints ``longest_locked_run`` at every corner.
   * - H9
     - The landing run took 96 of its 120 minutes, and the same commit took 41 min and 167
       core-minutes on an idle machine.
     - Serious
     - The circuit faults rerun project rows of the typical corner (fine_dac_dnl_typical and
       lock_time_typical). The spacing bench runs only in the drawn line's configuration. The
       agree bench presets from the lock code that its own fit predicts, with a one-cycle bias
       wait, and stops after 184 reference cycles instead of 272 (about 26% less CPU at tt and
       ff). Nodesets hold every deck's operating point (H6). Both configurations run side by side.
       Newton at ff and -40 C was traced to the eight dummy clock buffers of mandl_core, whose
       outputs drive no load (20 fF on them took the short core run from 9.25 to 5.02 iterations a
       point). Loading them is a circuit change, so it goes with the readers' redesign of H3
       and H5.
     - The README's CI section, from a fresh-clone run with its core-minutes.
   * - H10
     - After a watchdog timeout with hclk stopped, the loop tracked for 3000 clk_logic cycles
       at 8.4 ps of error with locked low.
     - Minor
     - The asynchronous lock clear ends once clk_logic has taken the timeout, so it no longer
       waits for hclk.
     - Logic bench ``watchdog_release_without_hclk``: lock returned 80 clk_logic cycles after the
       reference came back, with hclk stopped.
   * - H11
     - The model's UNDER-and-OVER check could never fire, and the loop bench dropped the settling
       run's assertion count.
     - Minor
     - The check is removed. The loop and agree benches fail, printing no figure, on any
       assertion of their model runs.
     - Tests of the loop bench's ``main`` and of the agree bench's step run on settling logs
       with one assertion, a count that disagrees with the assertion lines, or no count. The
       agree bench's run of the model with its lag doubled is wrong on purpose, so its count is
       printed (``lag_doubled_model_assertions``) and fails nothing.
   * - H12
     - Hops were checked only on the logic bench's ideal coarse weights.
     - Minor
     - The model bench runs a hop case at both ends of every band on the constants fitted at
       its corner, and checks that each hop moves the DAC current by at most one fine LSB.
     - The hop case, with a known-answer test (``tests/test_model.py``). On the fits of the
       fb78185 run the hops moved the current by up to 1.36, 4.15 and 1.30 fine LSB at tt, ss
       and ff, so the case stands as the listed miss ``model_hop_fitted`` until the hop tables
       of the later part.
   * - H13
     - ``bench/mux.sp`` repeated about 650 lines of the lock-code search of ``bench/spacing.sp``.
     - Minor
     - One search in ``bench/lock_search.spice`` and one rig in ``bench/line_rig.spice``, which the
       line, spacing and mux decks include.
     - The spacing bench (tt samples 1 and 2, ff samples 1 to 5) and the mux bench (tt and ff)
       gave the same lock codes and figures as the CI run of commit fb78185.
   * - H14
     - At 147.7 MHz from preset 15/367 the model locked after 13.1 us at tt, tracking band by
       band.
     - Minor
     - A preset that reads UNDER or OVER on one of its first four decisions falls back to the
       search, except OVER at coarse 15 and UNDER at coarse 0, where the search would end at the
       same code (see K6).
     - Logic bench ``far_preset_147p7_from_15_367`` (3.66 us after release against 3.52 us from
       reset), ``far_preset_400_from_0_63`` and ``preset_flag_rules``.
   * - H15
     - mandl_core held eight ideal 17 fF capacitors on the dummy clkbuf outputs.
     - Minor
     - Each is a 17 fF MIM plate.
     - ``tests/test_spice_levels.py``, which fails on any element of ``spice/`` that is neither a
       kit device nor a subcircuit instance.
   * - H16
     - The datasheet gave code 0 as a working delay, p1 to p8 as rated for 50 fF, and power and
       jitter of earlier designs.
     - Minor
     - Single-edge delay named, 50 fF required on each pin, current figures.
     - The datasheet and the README.
   * - J1
     - A sliding window of three of four samples makes the duty loop oscillate by about 2.5 steps
       and lets duty_locked chatter.
     - Serious
     - Four fresh samples a decision, the window cleared after every step, and the two samples
       after a step dropped.
     - Logic bench ``duty_400_duty_40_2000_cycles`` and ``duty_400_duty_60_2000_cycles`` (code
       spread 2 over 2000 locked cycles, duty_locked held) and the model bench's duty settling
       (2.80 us at every corner on the plan's corrector constants), CI run of commit 65e90f9.
   * - J3
     - A 6-bit corrector holds 250 ps each way in steps of at most 10 ps only if its gain spreads
       at most 1.24 over corners.
     - Serious
     - The corrector discharges its nodes through a scaled copy of the line cell's path on the
       line's own vbn, so its step follows the line's current at lock.
     - ``make dcc`` outside CI on commit b9bda7b (extracted line): steps 9.25 to 9.73 ps at tt and
       10.34 to 10.67 ps at ff, and 7.48 to 8.18 ps at ss on the design before it, a spread of
       about 1.29, because the step does not follow the line's fixed delay. Open, with the 7-bit
       code still to be tried; the crossings were not run.
   * - J2
     - The planned hold rule, a shadow counter that drops lock when it moves two DAC steps from
       the held count, walks one count a cycle on a still line, since every held decision is the
       same. Built in a scratch copy it held locked low in 9,985 of 10,000 held cycles.
     - Serious
     - The side rule of H7 instead. A drift that moves the line further onto the side the held
       code already favours gives the same decisions as a still line, so it is seen only at UNDER
       or OVER.
     - Logic bench ``hold_static_10000_cycles`` (locked throughout), ``hold_drift_across_3_steps``
       (lock fell 220 cycles into a 600-cycle drift), and the listed miss
       ``hold_drift_deeper_3_steps``.
   * - J4
     - A hop whose carry leaves two fine LSB to recover drops lock under a run of 16.
     - Serious
     - After a hop the equal-run limit is 32 for the next 32 decisions.
     - Logic bench ``hop_up_7_to_8_carry_2_lsb``, with 2 LSB on the model's coarse MSB: lock held
       through the hop. With a limit of 16 after the hop (scratch copy) lock fell 18 cycles
       into the drift.
   * - J5
     - The loop and agree benches each run the transistor loop at three corners, and one run of
       up to 20 minutes a corner alone fills the 20-minute target.
     - Serious
     - The locked rows read the loop figures from a bench named ``loop`` and the agreement from a
       bench named ``agree``, and the sign-off's benches share no results, so one run cannot feed
       both. One closed run from the agree preset would need about 336 reference cycles at tt and
       ff and 372 at ss to lock and hold an 80-cycle window, against 184 for the agree run, and it
       would add a second whole transistor run a corner. The agree run is cut instead (H9), and
       the loop rows keep the two-run form (see K1).
     - The agree bench times and the core-minutes of the fresh-clone CI run in the README.

Review of the changed hold rule and benches
-------------------------------------------

The hold rule of J2 was replaced while it was built, the far-preset rule took exceptions at the
band ends, and the agree bench moved to a preset from the fit. The specification and the changed
plan went to one fresh reviewer, who worked cycle models of the logic and the budgets in Python
and ran no circuit. Its findings follow, with what was done about each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The loop rows keep the two-run form, which the specification allows only where the whole
       loop takes over 30 minutes a corner. A closed loop from the fitted preset through lock and
       200 cycles is about 424 reference cycles.
     - Serious
     - No change. One closed run from the agree preset through lock and an 80-cycle window is
       about 336 cycles at tt and ff (372 at ss), and it would come beside the agree run, since
       the rows read two benches (J5). At the ff rate of the CI run of commit fb78185 (about 3.1 s a
       cycle) that is about 20 minutes a corner on an idle machine, and about 2.3 times as long on
       the landing machine, over the specification's 30 minutes. The whole loop stays the make
       target ``loop-full``, with its results recorded.
     - ``make loop-full``, and the bench times of the CI run in the README.
   * - K2
     - The transistors start 12 + d codes from their own lock code, where d is the error of the
       fit's predicted code, while the model starts exactly 12 from its own. The reviewer's cycle
       model puts each code of d at about 6% of the step, so d = 3 would read 17 to 25%.
     - Serious
     - No change yet. In the CI run the fit predicted the search's code at tt and ff and one
       code low at ss (7/47 against 7/48), where agree read 8.13% against 8.77% from the search's
       preset. The bench prints the fitted lock code beside the transistors' step and the model's.
       Starting the model at the transistors' own offset from lock is left open
       (``agree_preset_offset``).
     - The agree bench at tt, ss and ff, and the open item in ``signoff/pending``.
   * - K3
     - The side rule adopts a disturbance that arrives before its shadow sum has a sign, so a
       step at the first held decisions is never seen.
     - Minor
     - The run's side is taken from the sign of the held decisions before it. A step first seen
       at held decision 5 or 40 drops lock, at decisions 28 and 63. Only a step seen from the
       first counted decision is taken for the side.
     - Logic bench ``hold_step_at_decision_40`` and ``_5`` pass, and ``hold_step_at_decision_1``
       stands as a listed miss.
   * - K4
     - The quoted still-lock figures are low: at an even mix a run of 16 drops a still lock in
       14.1% of 10,000-decision holds and a run of 24 in 0.030%, and a mix of 0.67 long gives
       0.49%. The model's detector decides at random inside its window and cannot make such a
       mix.
     - Minor
     - No change here. The figures are corrected in this table. A graded detector in the model
       and a longer sum (63 decisions, run of 32) belong with the model's detector fit.
     - Not covered. ``hold_stray_first_decision`` is the listed miss of the case that the
       bench can show.
   * - K5
     - The plan did not say which counts a hold freezes, so a still hold of 1,000 decisions, a
       hold just after a hop, or a timeout while held could each drop lock or search at release.
     - Minor
     - Hold freezes the run count, the fast gear, the count since a hop, the reversal count, the
       preset check, the 8-of-16 window and the out-of-range counts with the state, and each
       resumes at release. The shadow sum restarts with each hold, and a restart, preset or
       timeout search waits for the release with busy set. The first held decision, sampled on
       the code before the hold, is left out.
     - Logic bench ``hold_1000_one_side_then_release``, ``hold_after_hop_then_carry_run``,
       ``hold_flag_window_then_release`` and ``hold_timeout_search_at_release``, with code, state
       and locked checked on every held edge.
   * - K6
     - The first decision after a preset load was sampled on the old code, so a correct preset
       after a frequency step could read OVER and fall back to the search.
     - Minor
     - No change. The four settle cycles after a preset load keep that decision out of the
       preset check. With the settle removed in a scratch copy both 200 to 400 MHz relocks fell
       back to the search.
     - Logic bench ``preset_relock_200_to_400_duty_45`` and ``_55`` and the two 400 to 200 MHz
       cases: the stale UNDER or OVER came in three of four and none entered the search.
   * - K7
     - The logic drives the reset code 8/256 through reset and the bias wait, so the agree run
       would not start at the preset.
     - Minor
     - No change. The bench's host drives the DAC at the preset from the start until the logic
       shows it, so the operating point and the first cycles are at the preset, and its CTRL
       write sets the fast gear.
     - ``tests/test_logic_cosim.py`` on the host, and the agree bench's log of the handover.
   * - K8
     - The plan's CI row gives 120 minutes as its limit, where the specification aims at 30.
     - Minor
     - The README gives the specification's aim of 30 minutes beside the measured run.
     - The README's CI section.
