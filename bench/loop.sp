mandl closed loop on transistors at 400 MHz, from a preset code off lock

.include spice/mandl_line.spice
.include spice/mandl_core.spice
.include bench/loop_rig.spice

.param period=2.5n
.param stop=1.8u
.param window={200*period}
.param preset=1

* PRESET CODE
* The preset is 24 fine steps below the 400 MHz lock code that the line bench finds at each
* corner, so the line starts about 200 ps long. The corner is told apart by its supply.
*   corner  lock code (coarse/fine)  preset coarse  preset count (fine)
*   tt      4/54                     4              244 (30)
*   ss      7/39                     7              124 (15)
*   ff      3/37                     3              108 (13)
.param corner_ss={vdd < 1.75 ? 1 : 0} corner_ff={vdd > 1.85 ? 1 : 0} corner_tt={1 - corner_ss - corner_ff}
.param pc3=0 pc2={corner_tt + corner_ss} pc1={corner_ss + corner_ff} pc0={corner_ss + corner_ff}
.param pn8=0 pn7={corner_tt} pn6=1 pn5=1 pn4={corner_tt + corner_ss} pn3={corner_ss + corner_ff} pn2=1 pn1=0 pn0=0

.end
