mandl input buffer and clock buffers at 400 MHz

.param period=2.5n start=1n
.param half={vdd/2}
.param cycle={start+4*period}
.param taps={cycle+0.4n}

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE PIN
* 50 Ohm source with 100 ps edges and 50% duty
Vref ref_source 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
Rref ref_source ref_in 50

* INPUT BUFFER
* D0 is loaded by C1 and has its starving devices fully on. The divider hangs behind its own clock
* buffer and carries the clock load of the nine retime flops and the logic.
Xinbuf ref_in ref_buf vdd 0 mandl_inbuf
Cref_wire ref_buf 0 10f
Xd0 ref_buf d0_out vdd 0 vdd 0 mandl_cell
Xc1 d0_out c1_out vdd 0 vdd 0 mandl_cell
Xbufdiv ref_buf div_clk vdd 0 mandl_clkbuf
Xdiv div_clk clk_logic vdd 0 mandl_div4
Cclk_logic clk_logic 0 60f

* TAPS P0 AND P8
* Each tap is a cell edge behind 1 kOhm into its own output buffer, with the reader set that every
* tap carries: 50 fF MIM, one clock buffer input and one bank flop input.
Vtap tap_source 0 pulse(0 {vdd} {start+0.5n} 120p 120p {period/2-120p} {period})
Rtap0 tap_source tap0 1k
Rtap8 tap_source tap8 1k
Xout0 tap0 p0 vdd 0 mandl_outbuf
Xout8 tap8 p8 vdd 0 mandl_outbuf
Xcp0 p0 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Xcp8 p8 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* DETECTOR BUFFERS
Xbufclk p0 pd_clk vdd 0 mandl_clkbuf
Xbufdata p8 pd_data vdd 0 mandl_clkbuf
Xbufdummy pd_data dummy_out vdd 0 mandl_clkbuf
Cdummy dummy_out 0 17f
Xpd pd_data pd_clk pd_q vdd 0 mandl_pd

* BANK DRIVER
* The bank driver hangs on the detector clock buffer and clocks the eight bank flops and the dummy
* flop on P0.
Xbufbank pd_clk bank_clk vdd 0 mandl_clkbuf
Cbank_wire bank_clk 0 10f
Xsamp0 p0 bank_clk s0 vdd 0 mandl_samp
Xsamp1 0 bank_clk s1 vdd 0 mandl_samp
Xsamp2 0 bank_clk s2 vdd 0 mandl_samp
Xsamp3 0 bank_clk s3 vdd 0 mandl_samp
Xsamp4 vdd bank_clk s4 vdd 0 mandl_samp
Xsamp5 vdd bank_clk s5 vdd 0 mandl_samp
Xsamp6 vdd bank_clk s6 vdd 0 mandl_samp
Xsamp7 vdd bank_clk s7 vdd 0 mandl_samp
Xsamp8 p8 bank_clk s8 vdd 0 mandl_samp

* OPERATING POINT
* With the reference and the taps low every buffer and cell sits at a rail and every flop holds its
* input. From zero the solver fell back to gmin stepping at ff and left the divider and the
* sense-amplifier latches at mid-rail, so nodesets give those levels, with the divider's dynamic
* nodes low as in the line rig.
* ngspice drops a nodeset on a missing net with no error, so the list nodesets holds them all for
* the read-back after the run.
.nodeset v(ref_in)=0 v(xinbuf.mid)={vdd} v(ref_buf)=0 v(xbufdiv.mid)={vdd} v(div_clk)=0 v(clk_logic)=0
.nodeset v(xdiv.state1)=0 v(xdiv.state2)=0 v(xdiv.state1_n)={vdd} v(xdiv.latch1)={vdd} v(xdiv.latch2)=0 v(xdiv.precharge1)={vdd} v(xdiv.precharge2)={vdd}
.nodeset v(xd0.mid)={vdd} v(xd0.sp1)={vdd} v(xd0.sp2)={vdd} v(xd0.sn1)=0 v(xd0.sn2)=0 v(xd0.dummy)=0 v(d0_out)=0
.nodeset v(xc1.mid)={vdd} v(xc1.sp1)={vdd} v(xc1.sp2)={vdd} v(xc1.sn1)=0 v(xc1.sn2)=0 v(xc1.dummy)=0 v(c1_out)=0
.nodeset v(tap0)=0 v(xout0.mid)={vdd} v(p0)=0 v(tap8)=0 v(xout8.mid)={vdd} v(p8)=0
.nodeset v(xbufclk.mid)={vdd} v(pd_clk)=0 v(xbufdata.mid)={vdd} v(pd_data)=0 v(xbufdummy.mid)={vdd} v(dummy_out)=0 v(xbufbank.mid)={vdd} v(bank_clk)=0
.nodeset v(xpd.held)=0 v(xpd.heldb)={vdd} v(pd_q)=0
.nodeset v(xsamp0.held)=0 v(xsamp0.heldb)={vdd} v(xsamp1.held)=0 v(xsamp1.heldb)={vdd} v(xsamp2.held)=0 v(xsamp2.heldb)={vdd} v(xsamp3.held)=0 v(xsamp3.heldb)={vdd} v(xsamp8.held)=0 v(xsamp8.heldb)={vdd} v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(s8)=0
.nodeset v(xsamp4.held)={vdd} v(xsamp4.heldb)=0 v(xsamp5.held)={vdd} v(xsamp5.heldb)=0 v(xsamp6.held)={vdd} v(xsamp6.heldb)=0 v(xsamp7.held)={vdd} v(xsamp7.heldb)=0 v(s4)={vdd} v(s5)={vdd} v(s6)={vdd} v(s7)={vdd}

.option method=trap
.tran 1p {cycle+2*period} 0 10p

* INPUT BUFFER FIGURES
.meas tran t_pin_rise when v(ref_in)={half} rise=1 from={cycle}
.meas tran t_pin_fall when v(ref_in)={half} fall=1 from={cycle}
.meas tran t_ref_rise when v(ref_buf)={half} rise=1 from={cycle}
.meas tran t_ref_fall when v(ref_buf)={half} fall=1 from={cycle}
.meas tran t_ref_next when v(ref_buf)={half} rise=2 from={cycle}
.meas tran inbuf_delay_rise_ps param='(t_ref_rise-t_pin_rise)*1e12'
.meas tran inbuf_delay_fall_ps param='(t_ref_fall-t_pin_fall)*1e12'
.meas tran inbuf_delay_ps param='(inbuf_delay_rise_ps+inbuf_delay_fall_ps)/2'
.meas tran inbuf_duty_out_pct param='100*(t_ref_fall-t_ref_rise)/(t_ref_next-t_ref_rise)'

* DETECTOR CLOCK BUFFER FIGURES
* Tap figures are read from 0.4 ns into the cycle, where the bank clock is low at every corner.
.meas tran t_p0_rise when v(p0)={half} rise=1 from={taps}
.meas tran t_p0_fall when v(p0)={half} fall=1 from={taps}
.meas tran t_pd_clk_rise when v(pd_clk)={half} rise=1 from={taps}
.meas tran t_pd_clk_fall when v(pd_clk)={half} fall=1 from={taps}
.meas tran clkbuf_delay_rise_ps param='(t_pd_clk_rise-t_p0_rise)*1e12'
.meas tran clkbuf_delay_fall_ps param='(t_pd_clk_fall-t_p0_fall)*1e12'

* BANK CLOCK FIGURES
* Delays are from P0, through both buffers. The edges are 10 to 90% of the supply.
.meas tran t_bank_rise when v(bank_clk)={half} rise=1 from={taps}
.meas tran t_bank_fall when v(bank_clk)={half} fall=1 from={taps}
.meas tran bank_delay_rise_ps param='(t_bank_rise-t_p0_rise)*1e12'
.meas tran bank_delay_fall_ps param='(t_bank_fall-t_p0_fall)*1e12'
.meas tran t_bank_10 when v(bank_clk)={0.1*vdd} rise=1 from={taps}
.meas tran t_bank_90 when v(bank_clk)={0.9*vdd} rise=1 from={taps}
.meas tran t_bank_90f when v(bank_clk)={0.9*vdd} fall=1 from={taps}
.meas tran t_bank_10f when v(bank_clk)={0.1*vdd} fall=1 from={taps}
.meas tran bank_edge_rise_ps param='(t_bank_90-t_bank_10)*1e12'
.meas tran bank_edge_fall_ps param='(t_bank_10f-t_bank_90f)*1e12'

* DETECTOR PAIR AT EQUAL TAPS
.meas tran t_p8_rise when v(p8)={half} rise=1 from={taps}
.meas tran t_pd_data_rise when v(pd_data)={half} rise=1 from={taps}
.meas tran pair_mismatch_ps param='((t_pd_data_rise-t_p8_rise)-(t_pd_clk_rise-t_p0_rise))*1e12'

.control
set nodesets = ( ref_in xinbuf.mid ref_buf xbufdiv.mid div_clk clk_logic
+ xdiv.state1 xdiv.state2 xdiv.state1_n xdiv.latch1 xdiv.latch2 xdiv.precharge1 xdiv.precharge2
+ xd0.mid xd0.sp1 xd0.sp2 xd0.sn1 xd0.sn2 xd0.dummy d0_out
+ xc1.mid xc1.sp1 xc1.sp2 xc1.sn1 xc1.sn2 xc1.dummy c1_out
+ tap0 xout0.mid p0 tap8 xout8.mid p8
+ xbufclk.mid pd_clk xbufdata.mid pd_data xbufdummy.mid dummy_out xbufbank.mid bank_clk
+ xpd.held xpd.heldb pd_q
+ xsamp0.held xsamp0.heldb xsamp1.held xsamp1.heldb xsamp2.held xsamp2.heldb xsamp3.held xsamp3.heldb xsamp8.held xsamp8.heldb s0 s1 s2 s3 s8
+ xsamp4.held xsamp4.heldb xsamp5.held xsamp5.heldb xsamp6.held xsamp6.heldb xsamp7.held xsamp7.heldb s4 s5 s6 s7 )
run
foreach node $nodesets
  let found = v($node)
end
quit
.endc

.end
