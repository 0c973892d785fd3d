mandl closed loop on transistors at 400 MHz, from a preset found in the run

.include spice/mandl_line.spice
.include spice/mandl_core.spice
.include bench/loop_supply.spice
.include bench/core_nodesets.spice
.include bench/loop_reference.spice
.include bench/loop_rig.spice

.param period=2.5n
.param hperiod=10n
.param stop=1.05u
.param cycles=80
.param step=25p
.param window={cycles*period}

* The host finds the lock code in an open-loop search during the bias wait and presets the
* logic four fine steps below it.
.param find_preset=1

.end
