* A level with ideal elements and unknown devices, each of which the level check must name, in
* this order: cload, rtie, vref, eamp, sw1, xcap, xgate. The buffer and the MIM plate are sound.
.subckt ideal_level in out vdd vss
xbuf in mid vdd vss mandl_clkbuf
cload mid vss 17f
rtie mid out 1k
vref ref vss 0.9
eamp amp vss mid ref 100
sw1 out vss ctl vss swmodel
xcap out vss nokit__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xgate out mid vss vss
+ sky130_fd_pr__nfet_nokit L=0.15 W=1
xplate out vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
.ends ideal_level
