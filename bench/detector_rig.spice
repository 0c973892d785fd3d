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
