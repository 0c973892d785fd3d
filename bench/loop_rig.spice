* RESET AND HOST CLOCK
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})
vhclk hclk 0 pulse(0 {vdd} 3.3n 100p 100p {hperiod/2-100p} {hperiod})
vfind find_level 0 {find_preset*vdd}

* LOGIC
* d_cosim takes each vector with its highest bit first (samp8 down to samp1, unit63 down to unit1).
abridge [clk_logic rst_src en dec samp8 samp7 samp6 samp5 samp4 samp3 samp2 samp1 hclk find_level]
+ [d_clk d_rst_n d_en d_dec d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_hclk d_find] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p

actrl [d_clk d_rst_n d_en d_dec d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_hclk d_find]
+ [d_c3 d_c2 d_c1 d_c0
+ d_u63 d_u62 d_u61 d_u60 d_u59 d_u58 d_u57 d_u56 d_u55 d_u54 d_u53 d_u52
+ d_u51 d_u50 d_u49 d_u48 d_u47 d_u46 d_u45 d_u44 d_u43 d_u42 d_u41 d_u40
+ d_u39 d_u38 d_u37 d_u36 d_u35 d_u34 d_u33 d_u32 d_u31 d_u30 d_u29 d_u28
+ d_u27 d_u26 d_u25 d_u24 d_u23 d_u22 d_u21 d_u20 d_u19 d_u18 d_u17 d_u16
+ d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4
+ d_u3 d_u2 d_u1
+ d_locked d_lost d_range d_handed] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mandl_logic_cosim.vvp"] delay=300p

astatus [d_locked d_lost d_range d_handed] [locked lost out_of_range handed] logic_out

* RUN
.tran {step} {stop} 0 {step}

* FIGURES
.meas tran locked_min min v(locked) from={stop-window} to={stop}
.meas tran locked param='locked_min > 0.5*vdd ? 1 : 0'
.meas tran handed_at when v(handed)={0.5*vdd} rise=1
.meas tran lock_at when v(locked)={0.5*vdd} rise=1
.meas tran lock_after_preset_ns param='(lock_at - handed_at)*1e9'
.meas tran ivdd avg i(vdd) from={stop-window} to={stop}
.meas tran power_mw param='-ivdd*vdd*1e3'
.meas tran lost_end find v(lost) at={stop-period}
.meas tran range_end find v(out_of_range) at={stop-period}
.meas tran c3_end find v(coarse3) at={stop-period}
.meas tran c2_end find v(coarse2) at={stop-period}
.meas tran c1_end find v(coarse1) at={stop-period}
.meas tran c0_end find v(coarse0) at={stop-period}
.meas tran unit_sum find par('v(unit1) + v(unit2) + v(unit3) + v(unit4) + v(unit5) + v(unit6) + v(unit7) + v(unit8) + v(unit9) + v(unit10) + v(unit11) + v(unit12) + v(unit13) + v(unit14) + v(unit15) + v(unit16) + v(unit17) + v(unit18) + v(unit19) + v(unit20) + v(unit21) + v(unit22) + v(unit23) + v(unit24) + v(unit25) + v(unit26) + v(unit27) + v(unit28) + v(unit29) + v(unit30) + v(unit31) + v(unit32) + v(unit33) + v(unit34) + v(unit35) + v(unit36) + v(unit37) + v(unit38) + v(unit39) + v(unit40) + v(unit41) + v(unit42) + v(unit43) + v(unit44) + v(unit45) + v(unit46) + v(unit47) + v(unit48) + v(unit49) + v(unit50) + v(unit51) + v(unit52) + v(unit53) + v(unit54) + v(unit55) + v(unit56) + v(unit57) + v(unit58) + v(unit59) + v(unit60) + v(unit61) + v(unit62) + v(unit63)') at={stop-period}
.meas tran coarse_end param='8*(c3_end > 0.5*vdd) + 4*(c2_end > 0.5*vdd) + 2*(c1_end > 0.5*vdd) + (c0_end > 0.5*vdd)'
.meas tran fine_end param='floor(unit_sum/vdd + 0.5)'
.meas tran window_cycles param='cycles'

.control
* In batch mode this block runs before the .tran card, so it runs the transient itself and quits
* before ngspice would run it a second time.
set numdgt=16
* ngspice cuts trtol to 1 wherever XSPICE devices sit, which halves the step on this deck. The
* default of 7 is put back, and the step cap bounds the error (make loop-check).
set xtrtol=7
run
foreach node $nodesets
  let found = v($node)
end
rusage trantime traniter tranpoints
let ref = v(ref_in)
let p0 = v(xcore.p0) - v(vss_die)
let p8 = v(p8) - v(vss_die)
set wr_singlescale
set wr_vecnames
wrdata loop_taps.txt ref p0 p8
let units = v(unit1) + v(unit2) + v(unit3) + v(unit4) + v(unit5) + v(unit6) + v(unit7) + v(unit8) + v(unit9) + v(unit10) + v(unit11) + v(unit12) + v(unit13) + v(unit14) + v(unit15) + v(unit16) + v(unit17) + v(unit18) + v(unit19) + v(unit20) + v(unit21) + v(unit22) + v(unit23) + v(unit24) + v(unit25) + v(unit26) + v(unit27) + v(unit28) + v(unit29) + v(unit30) + v(unit31) + v(unit32) + v(unit33) + v(unit34) + v(unit35) + v(unit36) + v(unit37) + v(unit38) + v(unit39) + v(unit40) + v(unit41) + v(unit42) + v(unit43) + v(unit44) + v(unit45) + v(unit46) + v(unit47) + v(unit48) + v(unit49) + v(unit50) + v(unit51) + v(unit52) + v(unit53) + v(unit54) + v(unit55) + v(unit56) + v(unit57) + v(unit58) + v(unit59) + v(unit60) + v(unit61) + v(unit62) + v(unit63)
wrdata loop_codes.txt v(coarse3) v(coarse2) v(coarse1) v(coarse0) units v(locked)
quit
.endc
