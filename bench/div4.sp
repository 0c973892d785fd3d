mandl divide-by-four testbench at 200, 400 and 500 MHz

.param slow=5n mid=2.5n fast=2n start=1n
.param half={vdd/2}

* SUPPLY
Vdd vdd 0 {vdd}

* CHAINS
* Each chain is a reference pin behind 50 Ohm with 100 ps edges, the input buffer loaded by D0 and
* C1, and the divider loaded by nine retime flop clocks, the logic clock input and wire.
.subckt bench_chain ref_in clk_logic vdd vss
Xinbuf ref_in ref_buf vdd vss mandl_inbuf
Cref_wire ref_buf vss 10f
Xd0 ref_buf d0_out vdd vss vdd vss mandl_cell
Xc1 d0_out c1_out vdd vss vdd vss mandl_cell
Xdiv ref_buf clk_logic vdd vss mandl_div4
Cclk_logic_wire clk_logic vss 15f
Xlogic_clock clk_logic logic_clock_out vdd vss bench_logic_clock
Xretime1 vss clk_logic retime1 vdd vss mandl_retime
Xretime2 vss clk_logic retime2 vdd vss mandl_retime
Xretime3 vss clk_logic retime3 vdd vss mandl_retime
Xretime4 vss clk_logic retime4 vdd vss mandl_retime
Xretime5 vss clk_logic retime5 vdd vss mandl_retime
Xretime6 vss clk_logic retime6 vdd vss mandl_retime
Xretime7 vss clk_logic retime7 vdd vss mandl_retime
Xretime8 vss clk_logic retime8 vdd vss mandl_retime
Xretime9 vss clk_logic retime9 vdd vss mandl_retime
.ends

* The logic's clock tree starts at a buffer of about 2 fF input, drawn here as one inverter.
.subckt bench_logic_clock in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XN out in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
Cout out vss 5f
.ends

* 200 MHZ
Vslow slow_source 0 pulse(0 {vdd} {start} 100p 100p {slow/2-100p} {slow})
Rslow slow_source slow_in 50
Xslow slow_in slow_out vdd 0 bench_chain

* 400 MHZ
Vmid mid_source 0 pulse(0 {vdd} {start} 100p 100p {mid/2-100p} {mid})
Rmid mid_source mid_in 50
Xmid mid_in mid_out vdd 0 bench_chain

* 500 MHZ AT 40% DUTY
Vfast fast_source 0 pulse(0 {vdd} {start} 100p 100p {0.4*fast-100p} {fast})
Rfast fast_source fast_in 50
Xfast fast_in fast_out vdd 0 bench_chain

* START STATES
* Four more dividers at 400 MHz start from forced states: two ring states with their dynamic
* nodes set against them, one other ring state, and every node at mid-rail.
Vstart start_source 0 pulse(0 {vdd} {start} 100p 100p {mid/2-100p} {mid})
Rstart start_source start_in 50
Xstart_buf start_in start_ref vdd 0 mandl_inbuf
Xstart1 start_ref start1_out vdd 0 mandl_div4
Xstart2 start_ref start2_out vdd 0 mandl_div4
Xstart3 start_ref start3_out vdd 0 mandl_div4
Xstart4 start_ref start4_out vdd 0 mandl_div4
Cstart1 start1_out 0 60f
Cstart2 start2_out 0 60f
Cstart3 start3_out 0 60f
Cstart4 start4_out 0 60f
.ic v(xstart1.state1)=0 v(xstart1.state2)=0 v(xstart1.precharge1)=0 v(xstart1.latch1)=0
.ic v(xstart1.precharge2)=0
.ic v(xstart2.state1)={vdd} v(xstart2.state2)={vdd} v(xstart2.precharge1)={vdd}
.ic v(xstart2.latch2)={vdd}
.ic v(xstart3.state1)={vdd} v(xstart3.state2)=0
.ic v(xstart4.state1)={half} v(xstart4.state2)={half} v(xstart4.state1_n)={half}
.ic v(xstart4.precharge1)={half} v(xstart4.precharge2)={half}
.ic v(xstart4.latch1)={half} v(xstart4.latch2)={half} v(start4_out)={half}

.option method=trap
.tran 5p 76n 0 20p

* 400 MHZ FIGURES
* Periods are averaged over two output cycles after 12 reference cycles.
.meas tran t_mid_first when v(mid_out)={half} rise=1 from={start+12*mid}
.meas tran t_mid_last when v(mid_out)={half} rise=3 from={start+12*mid}
.meas tran t_mid_fall1 when v(mid_out)={half} fall=1 from={start+12*mid}
.meas tran t_mid_fall2 when v(mid_out)={half} fall=2 from={start+12*mid}
.meas tran out_period_400_ns param='(t_mid_last-t_mid_first)/2*1e9'
.meas tran duty_pct param='100*((t_mid_fall1 > t_mid_first ? t_mid_fall1 : t_mid_fall2)-t_mid_first)/((t_mid_last-t_mid_first)/2)'

* The clock edge that launched the output is found from the strict period of the source, which
* holds only while clk_to_out stays under one reference period.
.meas tran t_mid_clk when v(xmid.ref_buf)={half} rise=1 from={start+11*mid}
.meas tran clk_to_out_ps param='((t_mid_first-t_mid_clk)-mid*floor((t_mid_first-t_mid_clk)/mid))*1e12'

* 200 AND 500 MHZ FIGURES
.meas tran t_slow_first when v(slow_out)={half} rise=1 from={start+6*slow}
.meas tran t_slow_last when v(slow_out)={half} rise=2 from={start+6*slow}
.meas tran out_period_200_ns param='(t_slow_last-t_slow_first)*1e9'
.meas tran t_fast_first when v(fast_out)={half} rise=1 from={start+15*fast}
.meas tran t_fast_last when v(fast_out)={half} rise=3 from={start+15*fast}
.meas tran out_period_500_ns param='(t_fast_last-t_fast_first)/2*1e9'

* START STATE FIGURES
* A divider counts as started when two output periods after 12 reference cycles are within 1 ps of 8 reference periods.
.meas tran t_start1_first when v(start1_out)={half} rise=1 from={start+12*mid}
.meas tran t_start1_last when v(start1_out)={half} rise=3 from={start+12*mid}
.meas tran t_start2_first when v(start2_out)={half} rise=1 from={start+12*mid}
.meas tran t_start2_last when v(start2_out)={half} rise=3 from={start+12*mid}
.meas tran t_start3_first when v(start3_out)={half} rise=1 from={start+12*mid}
.meas tran t_start3_last when v(start3_out)={half} rise=3 from={start+12*mid}
.meas tran t_start4_first when v(start4_out)={half} rise=1 from={start+12*mid}
.meas tran t_start4_last when v(start4_out)={half} rise=3 from={start+12*mid}
.meas tran started_dividers param='(abs(t_start1_last-t_start1_first-8*mid) < 1p ? 1 : 0)+(abs(t_start2_last-t_start2_first-8*mid) < 1p ? 1 : 0)+(abs(t_start3_last-t_start3_first-8*mid) < 1p ? 1 : 0)+(abs(t_start4_last-t_start4_first-8*mid) < 1p ? 1 : 0)'

.end
