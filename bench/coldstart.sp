mandl closed loop on transistors at 400 MHz, cold start from reset through the search

.include spice/mandl_line.spice
.include spice/mandl_core.spice
.include bench/loop_supply.spice
.include bench/core_nodesets.spice
.include bench/loop_reference.spice
.include bench/loop_rig.spice

.param period=2.5n
.param hperiod=10n
.param stop=2u
.param cycles=200
.param step=25p
.param window={cycles*period}

* The host stays idle, so the logic runs its own search from the reset code.
.param find_preset=0

.end
