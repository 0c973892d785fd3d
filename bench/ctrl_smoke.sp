mandl_ctrl in ngspice through d_cosim: reset, bias wait and a coarse search

.param tclk=10n
.param edge=100p
.param release=22n

* SUPPLY
vdd vdd 0 {vdd}

* LOGIC CLOCK AND PINS
vclk clk_src 0 pulse(0 {vdd} 5n {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_src clk_a 100
cclk clk_a 0 10f
vrst rst_src 0 pwl(0 0 {release} 0 {release+edge} {vdd})
rrst rst_src rst_a 100
crst rst_a 0 10f
ven en_src 0 {vdd}
ren en_src en_a 100
cen en_a 0 10f

* DECISIONS
* The bank pattern 00001111 (samp1 to samp8) is the one seen at lock, so neither
* UNDER nor OVER is set and dec alone decides. dec stays low ("long") until 1.4 us.
vdec dec_src 0 pwl(0 0 1.4u 0 {1.4u+edge} {vdd})
rdec dec_src dec_a 100
cdec dec_a 0 10f
vlow low_src 0 0
rlow low_src low_a 100
clow low_a 0 10f
vhigh high_src 0 {vdd}
rhigh high_src high_a 100
chigh high_a 0 10f

* BRIDGES
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model to_volts dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
abridge [clk_a rst_a en_a dec_a low_a high_a] [clk rst_n en dec low high] to_logic

* CONTROLLER
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mandl_ctrl.vvp"] delay=100p
* Ports in order with each vector's MSB first (samp8 down to samp1). The thermometer
* outputs u63 to u1 are left unbridged, as the binary fine code shows the same.
actrl [clk rst_n en dec high high high high low low low low
+      low low low low low low low low low low low low low low]
+     [coarse3 coarse2 coarse1 coarse0
+      u63 u62 u61 u60 u59 u58 u57 u56 u55 u54 u53 u52 u51 u50 u49 u48
+      u47 u46 u45 u44 u43 u42 u41 u40 u39 u38 u37 u36 u35 u34 u33 u32
+      u31 u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16
+      u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1
+      fine5 fine4 fine3 fine2 fine1 fine0 locked lost out_of_range] ctrl
aout [coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 locked lost out_of_range]
+    [c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 lock_v lost_v range_v] to_volts

.control
tran 0.1n 1.6u
let coarse_code = (8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
let fine_code = (32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / {vdd}
let reset_level = v(rst_a) / {vdd}
let bit2_level = v(c2) / {vdd}
let range_level = v(range_v) / {vdd}
let locked_level = v(lock_v) / {vdd}
let lost_level = v(lost_v) / {vdd}

* RESET AND BIAS WAIT
meas tran coarse_in_wait find coarse_code at=300n
meas tran fine_in_wait find fine_code at=300n
meas tran bit2_trial_time trig reset_level val=0.5 rise=1 targ bit2_level val=0.5 rise=1

* SEARCH ON "LONG" AND THE TOP END
meas tran coarse_after_search find coarse_code at=850n
meas tran range_time trig reset_level val=0.5 rise=1 targ range_level val=0.5 rise=1
meas tran fine_at_range find fine_code at=1.35u

* DECISION TURNED TO "SHORT" AT 1.4 US
meas tran range_after_turn find range_level at=1.55u
meas tran fine_after_turn find fine_code at=1.55u
meas tran locked_at_end find locked_level at=1.6u
meas tran lost_at_end find lost_level at=1.6u

* The first trial holds the reset code, so the next trial shows where the search began.
let search_start_cycles = bit2_trial_time / 10n - 8
let range_cycles = range_time / 10n
print search_start_cycles range_cycles
.endc
.end
