mandl closed loop on transistors through a reference step, from a preset found in the run

.include spice/mandl_line.spice
.include spice/mandl_core.spice
.include bench/loop_supply.spice
.include bench/core_nodesets.spice
.include bench/reference_step.spice
.include bench/loop_rig.spice

* The loop locks at the first frequency from the host's preset and the reference then steps to
* period. The defaults step from 400 to 200 MHz, after 400 cycles at 400 MHz, and make relock-up
* turns them round.
.param first_period=2.5n
.param first_cycles=400
.param period=5n
.param hperiod=10n
.param stop=3.8u
.param cycles=80
.param step=25p
.param window={cycles*period}

* The host finds the lock code at the first frequency during the bias wait and presets the logic
* four fine steps below it.
.param find_preset=1

.meas tran reference_step_ns param='step_at*1e9'
.meas tran first_period_ps param='first_period*1e12'
.meas tran period_ps param='period*1e12'

.end
