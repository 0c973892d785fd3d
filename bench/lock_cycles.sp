mandl transistor cycles at 400 MHz, the lock code searched and held around

.include spice/mandl_line.spice
.include spice/mandl_core.spice
.include bench/loop_supply.spice
.include bench/core_nodesets.spice
.include bench/loop_reference.spice

.param period=2.5n
.param step=25p
* Six start cycles, ten search trials of three cycles and seven holds of four, and two to spare
.param stop={2n + 66*period}

* HOST
* The host reads the detector and bank flops ahead of their retime flops, so that it sees every
* reference cycle. Their outputs carry the bridge as well as the retime flop.
ahostin [ref_in xcore.pd_q xcore.s8 xcore.s7 xcore.s6 xcore.s5 xcore.s4 xcore.s3 xcore.s2 xcore.s1]
+ [d_ref d_pd d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1] host_in
.model host_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p

ahost [d_ref d_pd d_b8 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1]
+ [d_c3 d_c2 d_c1 d_c0 d_u63 d_u62 d_u61 d_u60 d_u59 d_u58 d_u57 d_u56 d_u55 d_u54 d_u53 d_u52
+ d_u51 d_u50 d_u49 d_u48 d_u47 d_u46 d_u45 d_u44 d_u43 d_u42 d_u41 d_u40 d_u39 d_u38 d_u37 d_u36
+ d_u35 d_u34 d_u33 d_u32 d_u31 d_u30 d_u29 d_u28 d_u27 d_u26 d_u25 d_u24 d_u23 d_u22 d_u21 d_u20
+ d_u19 d_u18 d_u17 d_u16 d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4 d_u3
+ d_u2 d_u1] host
.model host d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/lock_cycles_host.vvp"] delay=300p

* RUN
.tran {step} {stop} 0 {step}

.control
* In batch mode this block runs before the .tran card, so it runs the transient itself and quits
* before ngspice would run it a second time.
set numdgt=16
* ngspice cuts trtol to 1 wherever XSPICE devices sit. The default of 7 is put back, as in the
* whole-loop decks.
set xtrtol=7
run
rusage trantime traniter tranpoints
foreach node $nodesets
  let found = v($node)
end
let ref = v(ref_in)
let p0 = v(xcore.p0) - v(vss_die)
let p8 = v(p8) - v(vss_die)
let pd = v(xcore.pd_q) - v(vss_die)
let bank1 = v(xcore.s1) - v(vss_die)
let bank2 = v(xcore.s2) - v(vss_die)
let bank3 = v(xcore.s3) - v(vss_die)
let bank4 = v(xcore.s4) - v(vss_die)
let bank5 = v(xcore.s5) - v(vss_die)
let bank6 = v(xcore.s6) - v(vss_die)
let bank7 = v(xcore.s7) - v(vss_die)
let bank8 = v(xcore.s8) - v(vss_die)
let supply = -i(vdd)
let die = v(vdd_die) - v(vss_die)
let bias_n = v(xcore.vbn) - v(vss_die)
let bias_p = v(vdd_die) - v(xcore.vbp)
set wr_singlescale
set wr_vecnames
wrdata lock_taps.txt ref p0 p8 pd bank1 bank2 bank3 bank4 bank5 bank6 bank7 bank8 supply die bias_n bias_p
let units = v(unit1) + v(unit2) + v(unit3) + v(unit4) + v(unit5) + v(unit6) + v(unit7) + v(unit8) + v(unit9) + v(unit10) + v(unit11) + v(unit12) + v(unit13) + v(unit14) + v(unit15) + v(unit16) + v(unit17) + v(unit18) + v(unit19) + v(unit20) + v(unit21) + v(unit22) + v(unit23) + v(unit24) + v(unit25) + v(unit26) + v(unit27) + v(unit28) + v(unit29) + v(unit30) + v(unit31) + v(unit32) + v(unit33) + v(unit34) + v(unit35) + v(unit36) + v(unit37) + v(unit38) + v(unit39) + v(unit40) + v(unit41) + v(unit42) + v(unit43) + v(unit44) + v(unit45) + v(unit46) + v(unit47) + v(unit48) + v(unit49) + v(unit50) + v(unit51) + v(unit52) + v(unit53) + v(unit54) + v(unit55) + v(unit56) + v(unit57) + v(unit58) + v(unit59) + v(unit60) + v(unit61) + v(unit62) + v(unit63)
wrdata lock_codes.txt v(coarse3) v(coarse2) v(coarse1) v(coarse0) units
quit
.endc

.end
