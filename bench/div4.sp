mandl divide-by-four testbench at 200, 400 and 500 MHz

.param slow=5n mid=2.5n fast=2n start=1n
.param half={vdd/2}

* SUPPLY
Vdd vdd 0 {vdd}

* CHAINS
* Each chain is a reference pin behind 50 Ohm with 100 ps edges, the input buffer loaded by D0 and
* C1, the divider's own clock buffer, and the divider loaded by nine retime flop clocks, the logic
* clock input and wire.
.subckt bench_chain ref_in clk_logic vdd vss
Xinbuf ref_in ref_buf vdd vss mandl_inbuf
Cref_wire ref_buf vss 10f
Xd0 ref_buf d0_out vdd vss vdd vss mandl_cell
Xc1 d0_out c1_out vdd vss vdd vss mandl_cell
Xbufdiv ref_buf div_clk vdd vss mandl_clkbuf
Xdiv div_clk clk_logic vdd vss mandl_div4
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

* Four more dividers behind one input buffer and clock buffer, each with the clock load of a chain
* as a capacitor. Their start states are forced below.
.subckt bench_starts ref_in out1 out2 out3 out4 vdd vss
Xinbuf ref_in ref_buf vdd vss mandl_inbuf
Xbufdiv ref_buf div_clk vdd vss mandl_clkbuf
Xdiv1 div_clk out1 vdd vss mandl_div4
Xdiv2 div_clk out2 vdd vss mandl_div4
Xdiv3 div_clk out3 vdd vss mandl_div4
Xdiv4 div_clk out4 vdd vss mandl_div4
Cout1 out1 vss 60f
Cout2 out2 vss 60f
Cout3 out3 vss 60f
Cout4 out4 vss 60f
.ends

* 200 MHZ
Vslow slow_source 0 pulse(0 {vdd} {start} 100p 100p {slow/2-100p} {slow})
Rslow slow_source slow_in 50
Xslow slow_in slow_out vdd 0 bench_chain
Xslow_starts slow_in slow1 slow2 slow3 slow4 vdd 0 bench_starts

* 400 MHZ
Vmid mid_source 0 pulse(0 {vdd} {start} 100p 100p {mid/2-100p} {mid})
Rmid mid_source mid_in 50
Xmid mid_in mid_out vdd 0 bench_chain
Xmid_starts mid_in mid1 mid2 mid3 mid4 vdd 0 bench_starts

* 500 MHZ AT 40% DUTY
Vfast fast_source 0 pulse(0 {vdd} {start} 100p 100p {0.4*fast-100p} {fast})
Rfast fast_source fast_in 50
Xfast fast_in fast_out vdd 0 bench_chain
Xfast_starts fast_in fast1 fast2 fast3 fast4 vdd 0 bench_starts

* OPERATING POINT
* With the references low the input buffers, D0, C1 and the clock buffers sit at the rails. The
* chains' dividers and retime flops start where the solver puts them, because that start is part of
* what this bench checks.
.nodeset v(xslow.xinbuf.mid)={vdd} v(xslow.ref_buf)=0 v(xslow.xbufdiv.mid)={vdd} v(xslow.div_clk)=0
.nodeset v(xslow.xd0.mid)={vdd} v(xslow.xd0.sp1)={vdd} v(xslow.xd0.sp2)={vdd} v(xslow.xd0.sn1)=0 v(xslow.xd0.sn2)=0 v(xslow.xd0.dummy)=0 v(xslow.d0_out)=0
.nodeset v(xslow.xc1.mid)={vdd} v(xslow.xc1.sp1)={vdd} v(xslow.xc1.sp2)={vdd} v(xslow.xc1.sn1)=0 v(xslow.xc1.sn2)=0 v(xslow.xc1.dummy)=0 v(xslow.c1_out)=0
.nodeset v(xmid.xinbuf.mid)={vdd} v(xmid.ref_buf)=0 v(xmid.xbufdiv.mid)={vdd} v(xmid.div_clk)=0
.nodeset v(xmid.xd0.mid)={vdd} v(xmid.xd0.sp1)={vdd} v(xmid.xd0.sp2)={vdd} v(xmid.xd0.sn1)=0 v(xmid.xd0.sn2)=0 v(xmid.xd0.dummy)=0 v(xmid.d0_out)=0
.nodeset v(xmid.xc1.mid)={vdd} v(xmid.xc1.sp1)={vdd} v(xmid.xc1.sp2)={vdd} v(xmid.xc1.sn1)=0 v(xmid.xc1.sn2)=0 v(xmid.xc1.dummy)=0 v(xmid.c1_out)=0
.nodeset v(xfast.xinbuf.mid)={vdd} v(xfast.ref_buf)=0 v(xfast.xbufdiv.mid)={vdd} v(xfast.div_clk)=0
.nodeset v(xfast.xd0.mid)={vdd} v(xfast.xd0.sp1)={vdd} v(xfast.xd0.sp2)={vdd} v(xfast.xd0.sn1)=0 v(xfast.xd0.sn2)=0 v(xfast.xd0.dummy)=0 v(xfast.d0_out)=0
.nodeset v(xfast.xc1.mid)={vdd} v(xfast.xc1.sp1)={vdd} v(xfast.xc1.sp2)={vdd} v(xfast.xc1.sn1)=0 v(xfast.xc1.sn2)=0 v(xfast.xc1.dummy)=0 v(xfast.c1_out)=0
.nodeset v(xslow_starts.xinbuf.mid)={vdd} v(xslow_starts.ref_buf)=0 v(xslow_starts.xbufdiv.mid)={vdd} v(xslow_starts.div_clk)=0 v(xmid_starts.xinbuf.mid)={vdd} v(xmid_starts.ref_buf)=0 v(xmid_starts.xbufdiv.mid)={vdd} v(xmid_starts.div_clk)=0 v(xfast_starts.xinbuf.mid)={vdd} v(xfast_starts.ref_buf)=0 v(xfast_starts.xbufdiv.mid)={vdd} v(xfast_starts.div_clk)=0

* START STATES
* Two ring states with their dynamic nodes set against them, one other ring state, and every node
* at mid-rail, at each frequency.
.ic v(xslow_starts.xdiv1.state1)=0 v(xslow_starts.xdiv1.state2)=0 v(xslow_starts.xdiv1.precharge1)=0
.ic v(xslow_starts.xdiv1.latch1)=0 v(xslow_starts.xdiv1.precharge2)=0
.ic v(xslow_starts.xdiv2.state1)={vdd} v(xslow_starts.xdiv2.state2)={vdd}
.ic v(xslow_starts.xdiv2.precharge1)={vdd} v(xslow_starts.xdiv2.latch2)={vdd}
.ic v(xslow_starts.xdiv3.state1)={vdd} v(xslow_starts.xdiv3.state2)=0
.ic v(xslow_starts.xdiv4.state1)={half} v(xslow_starts.xdiv4.state2)={half} v(xslow_starts.xdiv4.state1_n)={half}
.ic v(xslow_starts.xdiv4.precharge1)={half} v(xslow_starts.xdiv4.precharge2)={half}
.ic v(xslow_starts.xdiv4.latch1)={half} v(xslow_starts.xdiv4.latch2)={half} v(slow4)={half}
.ic v(xmid_starts.xdiv1.state1)=0 v(xmid_starts.xdiv1.state2)=0 v(xmid_starts.xdiv1.precharge1)=0
.ic v(xmid_starts.xdiv1.latch1)=0 v(xmid_starts.xdiv1.precharge2)=0
.ic v(xmid_starts.xdiv2.state1)={vdd} v(xmid_starts.xdiv2.state2)={vdd}
.ic v(xmid_starts.xdiv2.precharge1)={vdd} v(xmid_starts.xdiv2.latch2)={vdd}
.ic v(xmid_starts.xdiv3.state1)={vdd} v(xmid_starts.xdiv3.state2)=0
.ic v(xmid_starts.xdiv4.state1)={half} v(xmid_starts.xdiv4.state2)={half} v(xmid_starts.xdiv4.state1_n)={half}
.ic v(xmid_starts.xdiv4.precharge1)={half} v(xmid_starts.xdiv4.precharge2)={half}
.ic v(xmid_starts.xdiv4.latch1)={half} v(xmid_starts.xdiv4.latch2)={half} v(mid4)={half}
.ic v(xfast_starts.xdiv1.state1)=0 v(xfast_starts.xdiv1.state2)=0 v(xfast_starts.xdiv1.precharge1)=0
.ic v(xfast_starts.xdiv1.latch1)=0 v(xfast_starts.xdiv1.precharge2)=0
.ic v(xfast_starts.xdiv2.state1)={vdd} v(xfast_starts.xdiv2.state2)={vdd}
.ic v(xfast_starts.xdiv2.precharge1)={vdd} v(xfast_starts.xdiv2.latch2)={vdd}
.ic v(xfast_starts.xdiv3.state1)={vdd} v(xfast_starts.xdiv3.state2)=0
.ic v(xfast_starts.xdiv4.state1)={half} v(xfast_starts.xdiv4.state2)={half} v(xfast_starts.xdiv4.state1_n)={half}
.ic v(xfast_starts.xdiv4.precharge1)={half} v(xfast_starts.xdiv4.precharge2)={half}
.ic v(xfast_starts.xdiv4.latch1)={half} v(xfast_starts.xdiv4.latch2)={half} v(fast4)={half}

.option method=trap
.tran 5p 92n 0 20p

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
.meas tran t_mid_clk when v(xmid.div_clk)={half} rise=1 from={start+11*mid}
.meas tran clk_to_out_ps param='((t_mid_first-t_mid_clk)-mid*floor((t_mid_first-t_mid_clk)/mid))*1e12'

* DIVISION
* Every divider must give two output periods in a row within a tenth of a reference period of four
* reference periods, starting five (200 MHz) or six reference cycles in. Each period counts once.
.meas tran slow_a when v(slow_out)={half} rise=1 from={start+5*slow}
.meas tran slow_b when v(slow_out)={half} rise=2 from={start+5*slow}
.meas tran slow_c when v(slow_out)={half} rise=3 from={start+5*slow}
.meas tran slow1_a when v(slow1)={half} rise=1 from={start+5*slow}
.meas tran slow1_b when v(slow1)={half} rise=2 from={start+5*slow}
.meas tran slow1_c when v(slow1)={half} rise=3 from={start+5*slow}
.meas tran slow2_a when v(slow2)={half} rise=1 from={start+5*slow}
.meas tran slow2_b when v(slow2)={half} rise=2 from={start+5*slow}
.meas tran slow2_c when v(slow2)={half} rise=3 from={start+5*slow}
.meas tran slow3_a when v(slow3)={half} rise=1 from={start+5*slow}
.meas tran slow3_b when v(slow3)={half} rise=2 from={start+5*slow}
.meas tran slow3_c when v(slow3)={half} rise=3 from={start+5*slow}
.meas tran slow4_a when v(slow4)={half} rise=1 from={start+5*slow}
.meas tran slow4_b when v(slow4)={half} rise=2 from={start+5*slow}
.meas tran slow4_c when v(slow4)={half} rise=3 from={start+5*slow}
.meas tran mid_a when v(mid_out)={half} rise=1 from={start+6*mid}
.meas tran mid_b when v(mid_out)={half} rise=2 from={start+6*mid}
.meas tran mid_c when v(mid_out)={half} rise=3 from={start+6*mid}
.meas tran mid1_a when v(mid1)={half} rise=1 from={start+6*mid}
.meas tran mid1_b when v(mid1)={half} rise=2 from={start+6*mid}
.meas tran mid1_c when v(mid1)={half} rise=3 from={start+6*mid}
.meas tran mid2_a when v(mid2)={half} rise=1 from={start+6*mid}
.meas tran mid2_b when v(mid2)={half} rise=2 from={start+6*mid}
.meas tran mid2_c when v(mid2)={half} rise=3 from={start+6*mid}
.meas tran mid3_a when v(mid3)={half} rise=1 from={start+6*mid}
.meas tran mid3_b when v(mid3)={half} rise=2 from={start+6*mid}
.meas tran mid3_c when v(mid3)={half} rise=3 from={start+6*mid}
.meas tran mid4_a when v(mid4)={half} rise=1 from={start+6*mid}
.meas tran mid4_b when v(mid4)={half} rise=2 from={start+6*mid}
.meas tran mid4_c when v(mid4)={half} rise=3 from={start+6*mid}
.meas tran fast_a when v(fast_out)={half} rise=1 from={start+6*fast}
.meas tran fast_b when v(fast_out)={half} rise=2 from={start+6*fast}
.meas tran fast_c when v(fast_out)={half} rise=3 from={start+6*fast}
.meas tran fast1_a when v(fast1)={half} rise=1 from={start+6*fast}
.meas tran fast1_b when v(fast1)={half} rise=2 from={start+6*fast}
.meas tran fast1_c when v(fast1)={half} rise=3 from={start+6*fast}
.meas tran fast2_a when v(fast2)={half} rise=1 from={start+6*fast}
.meas tran fast2_b when v(fast2)={half} rise=2 from={start+6*fast}
.meas tran fast2_c when v(fast2)={half} rise=3 from={start+6*fast}
.meas tran fast3_a when v(fast3)={half} rise=1 from={start+6*fast}
.meas tran fast3_b when v(fast3)={half} rise=2 from={start+6*fast}
.meas tran fast3_c when v(fast3)={half} rise=3 from={start+6*fast}
.meas tran fast4_a when v(fast4)={half} rise=1 from={start+6*fast}
.meas tran fast4_b when v(fast4)={half} rise=2 from={start+6*fast}
.meas tran fast4_c when v(fast4)={half} rise=3 from={start+6*fast}
.meas tran misdivided_200 param='(abs(slow_b-slow_a-4*slow) > slow/10 ? 1 : 0)+(abs(slow_c-slow_b-4*slow) > slow/10 ? 1 : 0)+(abs(slow1_b-slow1_a-4*slow) > slow/10 ? 1 : 0)+(abs(slow1_c-slow1_b-4*slow) > slow/10 ? 1 : 0)+(abs(slow2_b-slow2_a-4*slow) > slow/10 ? 1 : 0)+(abs(slow2_c-slow2_b-4*slow) > slow/10 ? 1 : 0)+(abs(slow3_b-slow3_a-4*slow) > slow/10 ? 1 : 0)+(abs(slow3_c-slow3_b-4*slow) > slow/10 ? 1 : 0)+(abs(slow4_b-slow4_a-4*slow) > slow/10 ? 1 : 0)+(abs(slow4_c-slow4_b-4*slow) > slow/10 ? 1 : 0)'
.meas tran misdivided_400 param='(abs(mid_b-mid_a-4*mid) > mid/10 ? 1 : 0)+(abs(mid_c-mid_b-4*mid) > mid/10 ? 1 : 0)+(abs(mid1_b-mid1_a-4*mid) > mid/10 ? 1 : 0)+(abs(mid1_c-mid1_b-4*mid) > mid/10 ? 1 : 0)+(abs(mid2_b-mid2_a-4*mid) > mid/10 ? 1 : 0)+(abs(mid2_c-mid2_b-4*mid) > mid/10 ? 1 : 0)+(abs(mid3_b-mid3_a-4*mid) > mid/10 ? 1 : 0)+(abs(mid3_c-mid3_b-4*mid) > mid/10 ? 1 : 0)+(abs(mid4_b-mid4_a-4*mid) > mid/10 ? 1 : 0)+(abs(mid4_c-mid4_b-4*mid) > mid/10 ? 1 : 0)'
.meas tran misdivided_500 param='(abs(fast_b-fast_a-4*fast) > fast/10 ? 1 : 0)+(abs(fast_c-fast_b-4*fast) > fast/10 ? 1 : 0)+(abs(fast1_b-fast1_a-4*fast) > fast/10 ? 1 : 0)+(abs(fast1_c-fast1_b-4*fast) > fast/10 ? 1 : 0)+(abs(fast2_b-fast2_a-4*fast) > fast/10 ? 1 : 0)+(abs(fast2_c-fast2_b-4*fast) > fast/10 ? 1 : 0)+(abs(fast3_b-fast3_a-4*fast) > fast/10 ? 1 : 0)+(abs(fast3_c-fast3_b-4*fast) > fast/10 ? 1 : 0)+(abs(fast4_b-fast4_a-4*fast) > fast/10 ? 1 : 0)+(abs(fast4_c-fast4_b-4*fast) > fast/10 ? 1 : 0)'
.meas tran misdivided param='misdivided_200+misdivided_400+misdivided_500'

* ngspice drops a nodeset or an initial condition on a missing net with no error, so the list
* nodesets holds every net set here, for the read-back after the run.
.control
set nodesets = ( xslow.xinbuf.mid xslow.ref_buf xslow.xbufdiv.mid xslow.div_clk
+ xslow.xd0.mid xslow.xd0.sp1 xslow.xd0.sp2 xslow.xd0.sn1 xslow.xd0.sn2 xslow.xd0.dummy xslow.d0_out
+ xslow.xc1.mid xslow.xc1.sp1 xslow.xc1.sp2 xslow.xc1.sn1 xslow.xc1.sn2 xslow.xc1.dummy xslow.c1_out
+ xmid.xinbuf.mid xmid.ref_buf xmid.xbufdiv.mid xmid.div_clk
+ xmid.xd0.mid xmid.xd0.sp1 xmid.xd0.sp2 xmid.xd0.sn1 xmid.xd0.sn2 xmid.xd0.dummy xmid.d0_out
+ xmid.xc1.mid xmid.xc1.sp1 xmid.xc1.sp2 xmid.xc1.sn1 xmid.xc1.sn2 xmid.xc1.dummy xmid.c1_out
+ xfast.xinbuf.mid xfast.ref_buf xfast.xbufdiv.mid xfast.div_clk
+ xfast.xd0.mid xfast.xd0.sp1 xfast.xd0.sp2 xfast.xd0.sn1 xfast.xd0.sn2 xfast.xd0.dummy xfast.d0_out
+ xfast.xc1.mid xfast.xc1.sp1 xfast.xc1.sp2 xfast.xc1.sn1 xfast.xc1.sn2 xfast.xc1.dummy xfast.c1_out
+ xslow_starts.xinbuf.mid xslow_starts.ref_buf xslow_starts.xbufdiv.mid xslow_starts.div_clk xmid_starts.xinbuf.mid xmid_starts.ref_buf xmid_starts.xbufdiv.mid xmid_starts.div_clk xfast_starts.xinbuf.mid xfast_starts.ref_buf xfast_starts.xbufdiv.mid xfast_starts.div_clk
+ xslow_starts.xdiv1.state1 xslow_starts.xdiv1.state2 xslow_starts.xdiv1.precharge1 xslow_starts.xdiv1.latch1 xslow_starts.xdiv1.precharge2 xslow_starts.xdiv2.state1
+ xslow_starts.xdiv2.state2 xslow_starts.xdiv2.precharge1 xslow_starts.xdiv2.latch2 xslow_starts.xdiv3.state1 xslow_starts.xdiv3.state2 xslow_starts.xdiv4.state1
+ xslow_starts.xdiv4.state2 xslow_starts.xdiv4.state1_n xslow_starts.xdiv4.precharge1 xslow_starts.xdiv4.precharge2 xslow_starts.xdiv4.latch1 xslow_starts.xdiv4.latch2
+ slow4 xmid_starts.xdiv1.state1 xmid_starts.xdiv1.state2 xmid_starts.xdiv1.precharge1 xmid_starts.xdiv1.latch1 xmid_starts.xdiv1.precharge2
+ xmid_starts.xdiv2.state1 xmid_starts.xdiv2.state2 xmid_starts.xdiv2.precharge1 xmid_starts.xdiv2.latch2 xmid_starts.xdiv3.state1 xmid_starts.xdiv3.state2
+ xmid_starts.xdiv4.state1 xmid_starts.xdiv4.state2 xmid_starts.xdiv4.state1_n xmid_starts.xdiv4.precharge1 xmid_starts.xdiv4.precharge2 xmid_starts.xdiv4.latch1
+ xmid_starts.xdiv4.latch2 mid4 xfast_starts.xdiv1.state1 xfast_starts.xdiv1.state2 xfast_starts.xdiv1.precharge1 xfast_starts.xdiv1.latch1
+ xfast_starts.xdiv1.precharge2 xfast_starts.xdiv2.state1 xfast_starts.xdiv2.state2 xfast_starts.xdiv2.precharge1 xfast_starts.xdiv2.latch2 xfast_starts.xdiv3.state1
+ xfast_starts.xdiv3.state2 xfast_starts.xdiv4.state1 xfast_starts.xdiv4.state2 xfast_starts.xdiv4.state1_n xfast_starts.xdiv4.precharge1 xfast_starts.xdiv4.precharge2
+ xfast_starts.xdiv4.latch1 xfast_starts.xdiv4.latch2 fast4 )
run
foreach node $nodesets
  let found = v($node)
end
quit
.endc

.end
