* TAPS P0 AND P8
* Each tap is a line cell edge (clk_source, d_source) behind 1 kOhm into its own output buffer,
* with the reader set that every tap carries: 50 fF MIM, one clock buffer input and one bank flop
* input.
Rclk clk_source tap0 1k
Xout0 tap0 p0 vdd 0 mandl_outbuf
Xcp0 p0 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
Rd d_source tap8 1k
Xout8 tap8 p8 vdd 0 mandl_outbuf
Xcp8 p8 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* MATCHED DETECTOR BUFFERS
Xbufclk p0 pd_clk vdd 0 mandl_clkbuf
Xbufdata p8 pd_data vdd 0 mandl_clkbuf
Xbufdummy pd_data dummy_out vdd 0 mandl_clkbuf
Cdummy dummy_out 0 17f

* DEVICE UNDER TEST
Vclk_meter pd_clk clk_pin 0
Vd_meter pd_data d_pin 0
Xpd d_pin clk_pin pd_q vdd 0 mandl_pd
Xretdec pd_q 0 dec vdd 0 mandl_retime

* BANK
* The bank driver hangs on the detector clock buffer. Flops 1 to 7 sample held levels here, and
* the dummy on P0 is clocked with the bank. Only flop 8 drives its retime flop, since the other
* outputs do not load the bank clock.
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
Xsamp8 p8 bank_clk bank_q vdd 0 mandl_samp
Xret8 bank_q 0 r8 vdd 0 mandl_retime

* OPERATING POINT
* With both taps low the buffers sit at the rails, every flop holds its input, and each retime
* flop's dynamic output node holds a low q. From zero the solver fell back to gmin stepping on every
* run at ff and left the sense-amplifier latches at mid-rail, so nodesets give those levels. ngspice
* drops a nodeset on a missing net with no error, so the list nodesets holds them all for the decks
* to read back after their first run.
.nodeset v(tap0)=0 v(xout0.mid)={vdd} v(p0)=0 v(tap8)=0 v(xout8.mid)={vdd} v(p8)=0
.nodeset v(xbufclk.mid)={vdd} v(pd_clk)=0 v(clk_pin)=0 v(xbufdata.mid)={vdd} v(pd_data)=0 v(d_pin)=0 v(xbufdummy.mid)={vdd} v(dummy_out)=0
.nodeset v(xpd.held)=0 v(xpd.heldb)={vdd} v(pd_q)=0 v(xretdec.x)={vdd} v(xretdec.y)={vdd} v(xretdec.qb)={vdd} v(dec)=0
.nodeset v(xbufbank.mid)={vdd} v(bank_clk)=0
.nodeset v(xsamp0.held)=0 v(xsamp0.heldb)={vdd} v(xsamp1.held)=0 v(xsamp1.heldb)={vdd} v(xsamp2.held)=0 v(xsamp2.heldb)={vdd} v(xsamp3.held)=0 v(xsamp3.heldb)={vdd} v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0
.nodeset v(xsamp4.held)={vdd} v(xsamp4.heldb)=0 v(xsamp5.held)={vdd} v(xsamp5.heldb)=0 v(xsamp6.held)={vdd} v(xsamp6.heldb)=0 v(xsamp7.held)={vdd} v(xsamp7.heldb)=0 v(s4)={vdd} v(s5)={vdd} v(s6)={vdd} v(s7)={vdd}
.nodeset v(xsamp8.held)=0 v(xsamp8.heldb)={vdd} v(bank_q)=0 v(xret8.x)={vdd} v(xret8.y)={vdd} v(xret8.qb)={vdd} v(r8)=0

.control
set nodesets = ( tap0 xout0.mid p0 tap8 xout8.mid p8
+ xbufclk.mid pd_clk clk_pin xbufdata.mid pd_data d_pin xbufdummy.mid dummy_out
+ xpd.held xpd.heldb pd_q xretdec.x xretdec.y xretdec.qb dec
+ xbufbank.mid bank_clk
+ xsamp0.held xsamp0.heldb xsamp1.held xsamp1.heldb xsamp2.held xsamp2.heldb xsamp3.held xsamp3.heldb s0 s1 s2 s3
+ xsamp4.held xsamp4.heldb xsamp5.held xsamp5.heldb xsamp6.held xsamp6.heldb xsamp7.held xsamp7.heldb s4 s5 s6 s7
+ xsamp8.held xsamp8.heldb bank_q xret8.x xret8.y xret8.qb r8 )
.endc
