mandl closed loop on transistors at 400 MHz, cold start from reset through the search

.include spice/mandl_line.spice
.include spice/mandl_core.spice
.include bench/loop_rig.spice

.param period=2.5n
.param stop=2u
.param window={200*period}

* The preset port is held low, so the loop runs its search from the reset code.
.param preset=0
.param pc3=0 pc2=0 pc1=0 pc0=0
.param pn8=0 pn7=0 pn6=0 pn5=0 pn4=0 pn3=0 pn2=0 pn1=0 pn0=0

.end
