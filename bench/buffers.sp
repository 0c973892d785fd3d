mandl input buffer and clock buffer testbench at 400 MHz

.param period=2.5n start=1n
.param half={vdd/2}
.param cycle={start+6*period}

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE PIN
* 50 Ohm source with 100 ps edges and 50% duty
Vref ref_source 0 pulse(0 {vdd} {start} 100p 100p {period/2-100p} {period})
Rref ref_source ref_in 50

* INPUT BUFFER
* D0 is loaded with its starving devices fully on, and the divider carries its real clock load.
Xinbuf ref_in ref_buf vdd 0 mandl_inbuf
Cref_wire ref_buf 0 10f
Xd0 ref_buf d0_out vdd 0 vdd 0 mandl_cell
Xc1 d0_out c1_out vdd 0 vdd 0 mandl_cell
Xdiv ref_buf clk_logic vdd 0 mandl_div4
Cclk_logic_wire clk_logic 0 15f
Xretime1 0 clk_logic retime1 vdd 0 mandl_retime
Xretime2 0 clk_logic retime2 vdd 0 mandl_retime
Xretime3 0 clk_logic retime3 vdd 0 mandl_retime
Xretime4 0 clk_logic retime4 vdd 0 mandl_retime
Xretime5 0 clk_logic retime5 vdd 0 mandl_retime
Xretime6 0 clk_logic retime6 vdd 0 mandl_retime
Xretime7 0 clk_logic retime7 vdd 0 mandl_retime
Xretime8 0 clk_logic retime8 vdd 0 mandl_retime
Xretime9 0 clk_logic retime9 vdd 0 mandl_retime

* TAPS P0 AND P8
* Each tap comes from a pulse source behind 1 kOhm through its own output buffer into 50 fF.
Vtap tap_source 0 pulse(0 {vdd} {start+0.5n} 80p 80p {period/2-80p} {period})
Rtap0 tap_source tap0 1k
Rtap8 tap_source tap8 1k
Xout0 tap0 p0 vdd 0 mandl_outbuf
Xout8 tap8 p8 vdd 0 mandl_outbuf
Cp0 p0 0 50f
Cp8 p8 0 50f

* DETECTOR BUFFERS
Xbufclk p0 pd_clk vdd 0 mandl_clkbuf
Xbufdata p8 pd_data vdd 0 mandl_clkbuf
Xpd pd_data pd_clk pd_q vdd 0 mandl_pd

* BANK DRIVER
* P8 carries a second bank driver with its own eight flops, so that both taps see the same readers.
Xbufbank p0 bank_clk vdd 0 mandl_clkbuf
Cbank_wire bank_clk 0 10f
Xsamp1 0 bank_clk samp1 vdd 0 mandl_samp
Xsamp2 0 bank_clk samp2 vdd 0 mandl_samp
Xsamp3 0 bank_clk samp3 vdd 0 mandl_samp
Xsamp4 0 bank_clk samp4 vdd 0 mandl_samp
Xsamp5 0 bank_clk samp5 vdd 0 mandl_samp
Xsamp6 0 bank_clk samp6 vdd 0 mandl_samp
Xsamp7 0 bank_clk samp7 vdd 0 mandl_samp
Xsamp8 0 bank_clk samp8 vdd 0 mandl_samp
Xbufmirror p8 mirror_clk vdd 0 mandl_clkbuf
Cmirror_wire mirror_clk 0 10f
Xmirror1 0 mirror_clk mirror1 vdd 0 mandl_samp
Xmirror2 0 mirror_clk mirror2 vdd 0 mandl_samp
Xmirror3 0 mirror_clk mirror3 vdd 0 mandl_samp
Xmirror4 0 mirror_clk mirror4 vdd 0 mandl_samp
Xmirror5 0 mirror_clk mirror5 vdd 0 mandl_samp
Xmirror6 0 mirror_clk mirror6 vdd 0 mandl_samp
Xmirror7 0 mirror_clk mirror7 vdd 0 mandl_samp
Xmirror8 0 mirror_clk mirror8 vdd 0 mandl_samp

.option method=trap
.tran 2p {cycle+2*period}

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

* BANK DRIVER FIGURES
.meas tran t_p0_rise when v(p0)={half} rise=1 from={cycle}
.meas tran t_p0_fall when v(p0)={half} fall=1 from={cycle}
.meas tran t_bank_rise when v(bank_clk)={half} rise=1 from={cycle}
.meas tran t_bank_fall when v(bank_clk)={half} fall=1 from={cycle}
.meas tran clkbuf_delay_rise_ps param='(t_bank_rise-t_p0_rise)*1e12'
.meas tran clkbuf_delay_fall_ps param='(t_bank_fall-t_p0_fall)*1e12'
.meas tran clkbuf_delay_ps param='(clkbuf_delay_rise_ps+clkbuf_delay_fall_ps)/2'
.meas tran t_bank_10 when v(bank_clk)={0.1*vdd} rise=1 from={cycle}
.meas tran t_bank_90 when v(bank_clk)={0.9*vdd} rise=1 from={cycle}
.meas tran t_bank_90f when v(bank_clk)={0.9*vdd} fall=1 from={cycle}
.meas tran t_bank_10f when v(bank_clk)={0.1*vdd} fall=1 from={cycle}
.meas tran clkbuf_slew_rise_ps param='(t_bank_90-t_bank_10)*1e12'
.meas tran clkbuf_slew_fall_ps param='(t_bank_10f-t_bank_90f)*1e12'
.meas tran clkbuf_slew_ps param='max(clkbuf_slew_rise_ps,clkbuf_slew_fall_ps)'

* DETECTOR PAIR FIGURES
.meas tran t_p8_rise when v(p8)={half} rise=1 from={cycle}
.meas tran t_pd_clk_rise when v(pd_clk)={half} rise=1 from={cycle}
.meas tran t_pd_data_rise when v(pd_data)={half} rise=1 from={cycle}
.meas tran clkbuf_mismatch_ps param='((t_pd_data_rise-t_p8_rise)-(t_pd_clk_rise-t_p0_rise))*1e12'

.end
