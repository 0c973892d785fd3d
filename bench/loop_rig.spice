* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE PIN
vref ref_src 0 pulse(0 {vdd} 2n 60p 60p {period/2-60p} {period})
rref ref_src ref_in 50

* ENABLE AND RESET PINS
ven en_src 0 {vdd}
ren en_src en 1k
vrst rst_src 0 pwl(0 0 5n 0 5.1n {vdd})

* PRESET LEVELS
vpreset preset_load 0 {preset*vdd}
vpc3 lpc3 0 {pc3*vdd}
vpc2 lpc2 0 {pc2*vdd}
vpc1 lpc1 0 {pc1*vdd}
vpc0 lpc0 0 {pc0*vdd}
vpn8 lpn8 0 {pn8*vdd}
vpn7 lpn7 0 {pn7*vdd}
vpn6 lpn6 0 {pn6*vdd}
vpn5 lpn5 0 {pn5*vdd}
vpn4 lpn4 0 {pn4*vdd}
vpn3 lpn3 0 {pn3*vdd}
vpn2 lpn2 0 {pn2*vdd}
vpn1 lpn1 0 {pn1*vdd}
vpn0 lpn0 0 {pn0*vdd}

* CORE AND PRODUCT LOADS
xcore ref_in p1 p2 p3 p4 p5 p6 p7 p8
+ coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0
+ dec samp1 samp2 samp3 samp4 samp5 samp6 samp7 samp8 clk_logic en vdd 0 mandl_core
xload1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload2 p2 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload3 p3 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload4 p4 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload5 p5 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload6 p6 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload7 p7 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload8 p8 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* The bias starts from its working state, as the preset code starts the loop near lock.
.nodeset v(xcore.xbias.sense)=0.5 v(xcore.xbias.gate)=1.1 v(xcore.xbias.vbp)=1.1 v(xcore.xbias.tap)=0.6

* LOGIC
abridge [clk_logic rst_src en dec samp8 samp7 samp6 samp5 samp4 samp3 samp2 samp1 preset_load
+ lpc3 lpc2 lpc1 lpc0 lpn8 lpn7 lpn6 lpn5 lpn4 lpn3 lpn2 lpn1 lpn0]
+ [d_clk d_rst_n d_en d_dec d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_preset
+ d_pc3 d_pc2 d_pc1 d_pc0 d_pn8 d_pn7 d_pn6 d_pn5 d_pn4 d_pn3 d_pn2 d_pn1 d_pn0] logic_in
.model logic_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p

actrl [d_clk d_rst_n d_en d_dec d_s8 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_preset
+ d_pc3 d_pc2 d_pc1 d_pc0 d_pn8 d_pn7 d_pn6 d_pn5 d_pn4 d_pn3 d_pn2 d_pn1 d_pn0]
+ [d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_locked d_lost d_range] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mandl_ctrl.vvp"] delay=300p

adrive [d_c3 d_c2 d_c1 d_c0 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_locked d_lost d_range]
+ [a_c3 a_c2 a_c1 a_c0 a_f5 a_f4 a_f3 a_f2 a_f1 a_f0 locked lost out_of_range] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

* CODE DRIVERS
* The logic's output stage is the bridge behind 1 kOhm, about a standard cell's drive, and draws
* nothing from vdd, so power_mw is the analog blocks alone.
rdrvc3 a_c3 coarse3 1k
rdrvc2 a_c2 coarse2 1k
rdrvc1 a_c1 coarse1 1k
rdrvc0 a_c0 coarse0 1k
rdrvf5 a_f5 fine5 1k
rdrvf4 a_f4 fine4 1k
rdrvf3 a_f3 fine3 1k
rdrvf2 a_f2 fine2 1k
rdrvf1 a_f1 fine1 1k
rdrvf0 a_f0 fine0 1k

* RUN
* KLU, a relative tolerance of 2e-3 and a 25 ps step cap halve the run time against the defaults.
.option method=trap klu reltol=2e-3
.tran 25p {stop} 0 25p

* FIGURES
.meas tran locked_min min v(locked) from={stop-window} to={stop}
.meas tran locked param='locked_min > 0.5*vdd ? 1 : 0'
.meas tran lock_at when v(locked)={0.5*vdd} rise=1
.meas tran ivdd avg i(vdd) from={stop-window} to={stop}
.meas tran power_mw param='-ivdd*vdd*1e3'
.meas tran lost_end find v(lost) at={stop-period}
.meas tran range_end find v(out_of_range) at={stop-period}
.meas tran c3_end find v(coarse3) at={stop-period}
.meas tran c2_end find v(coarse2) at={stop-period}
.meas tran c1_end find v(coarse1) at={stop-period}
.meas tran c0_end find v(coarse0) at={stop-period}
.meas tran f5_end find v(fine5) at={stop-period}
.meas tran f4_end find v(fine4) at={stop-period}
.meas tran f3_end find v(fine3) at={stop-period}
.meas tran f2_end find v(fine2) at={stop-period}
.meas tran f1_end find v(fine1) at={stop-period}
.meas tran f0_end find v(fine0) at={stop-period}
.meas tran coarse_end param='8*(c3_end > 0.5*vdd) + 4*(c2_end > 0.5*vdd) + 2*(c1_end > 0.5*vdd) + (c0_end > 0.5*vdd)'
.meas tran fine_end param='32*(f5_end > 0.5*vdd) + 16*(f4_end > 0.5*vdd) + 8*(f3_end > 0.5*vdd) + 4*(f2_end > 0.5*vdd) + 2*(f1_end > 0.5*vdd) + (f0_end > 0.5*vdd)'

.control
* In batch mode this block runs before the .tran card, so it runs the transient itself and quits
* before ngspice would run it a second time.
set numdgt=12
run
let ref = v(ref_in)
let p0 = v(xcore.p0)
let p8 = v(p8)
set wr_singlescale
set wr_vecnames
wrdata loop_taps.txt ref p0 p8
wrdata loop_codes.txt v(coarse3) v(coarse2) v(coarse1) v(coarse0) v(fine5) v(fine4) v(fine3) v(fine2) v(fine1) v(fine0) v(locked)
quit
.endc
