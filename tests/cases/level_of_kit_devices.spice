* A level of kit devices and project subcircuits alone, some with their names on continuation
* lines, which the level check must pass.
.subckt sound_level in out vdd vss
xbuf in mid vdd vss
+ mandl_clkbuf
xplate mid vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xn out mid vss vss sky130_fd_pr__nfet_01v8
+ L=0.15 W=1 nf=1
XP out mid vdd vdd SKY130_FD_PR__PFET_01V8 L=0.15 W=2 nf=1
.ends sound_level
