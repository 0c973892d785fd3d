mandl closed loop on transistors at 400 MHz, 200 reference cycles at half the step cap

.include spice/mandl_line.spice
.include spice/mandl_core.spice
.include bench/loop_supply.spice
.include bench/core_nodesets.spice
.include bench/loop_reference.spice
.include bench/loop_rig.spice

* The whole loop with its window stretched to 200 cycles from the same start, and the step cap
* halved, to check the 80-cycle window and the 25 ps cap of bench/loop_full.sp.
.param period=2.5n
.param hperiod=10n
.param stop=1.35u
.param cycles=200
.param step=12.5p
.param window={cycles*period}
.param find_preset=1

.end
