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
- **Current fell with temperature** by about 0.9e-3/K with the Vgs device at W/L of 10. Its
  W/L of 1.25 now matches the fall of Vgs to the resistor's coefficient.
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
- **Latches balanced at mid-rail.** The DC point left every sense-amplifier latch at about 0.86 V
  and the divider's and retime flops' dynamic nodes at their leakage level, and the ff run with a
  50 ps step cap stopped at 5 ns as they resolved. The loop decks set each of them to a definite
  state with ``.ic``.
- **trtol had no effect.** ngspice lowers trtol to 1 wherever an XSPICE device is in the circuit
  (the log says so), so ``.option trtol`` and ``itl4`` changed nothing and half the steps were
  under 14 ps with a 25 ps cap. ``set xtrtol=7`` puts the default back, and 78% of the steps then
  sit at the cap. A 50 ps cap was also tried and moved the lock code at tt by one fine step, so
  the cap stays at 25 ps.
- **A port wider than 32 bits hangs the Icarus shim of d_cosim.** The 63 unit lines leave the
  testbench top in three ports of 21.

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
