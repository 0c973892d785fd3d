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

Detector and sampling flops
---------------------------

- **Time step too small in the detector search.** PWL corners a fraction of a ps from the clock
  breakpoints stopped the run. The data input is a pulse source whose delay sets the skew.
- **Stale measure at the end of the run.** A measure at the last time point was out of interval
  and its stale value fed the search. The read point moved inside the run, and each read sets a
  sentinel first that stops the run if it survives.
- **Search state lost between runs.** Vectors made by ``let`` vanish at each ``run``, because
  every run opens a new plot. The search keeps its state in shell variables.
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
