.subckt mandl_core ref_in p1 p2 p3 p4 p5 p6 p7 p8
+ coarse3 coarse2 coarse1 coarse0
+ unit63 unit62 unit61 unit60 unit59 unit58 unit57 unit56 unit55 unit54 unit53 unit52 unit51
+ unit50 unit49 unit48 unit47 unit46 unit45 unit44 unit43 unit42 unit41 unit40 unit39 unit38
+ unit37 unit36 unit35 unit34 unit33 unit32 unit31 unit30 unit29 unit28 unit27 unit26 unit25
+ unit24 unit23 unit22 unit21 unit20 unit19 unit18 unit17 unit16 unit15 unit14 unit13 unit12
+ unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1
+ dec samp1 samp2 samp3 samp4 samp5 samp6 samp7 samp8 clk_logic en vdd vss

* INPUT AND DIVIDER
* The divider's clock load changes with its state, so it hangs behind a buffer of its own to keep
* that pattern off the line's input edge.
xinbuf ref_in ref_buf vdd vss mandl_inbuf
xbufdiv ref_buf div_clk vdd vss mandl_clkbuf
xdiv div_clk clk_logic vdd vss mandl_div4

* BIAS AND DAC
xbias en iref vdd vss mandl_bias
xdac coarse3 coarse2 coarse1 coarse0
+ unit63 unit62 unit61 unit60 unit59 unit58 unit57 unit56 unit55 unit54 unit53 unit52 unit51
+ unit50 unit49 unit48 unit47 unit46 unit45 unit44 unit43 unit42 unit41 unit40 unit39 unit38
+ unit37 unit36 unit35 unit34 unit33 unit32 unit31 unit30 unit29 unit28 unit27 unit26 unit25
+ unit24 unit23 unit22 unit21 unit20 unit19 unit18 unit17 unit16 unit15 unit14 unit13 unit12
+ unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1
+ iref vbn vbp vdd vss mandl_dac

* DELAY LINE
xline ref_buf p0 p1 p2 p3 p4 p5 p6 p7 p8 vbn vbp vdd vss mandl_line

* P0 carries the 50 fF that the product taps carry outside, so the detector sees equal loads
xcp0 p0 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* DETECTOR
xbufclk p0 pd_clk vdd vss mandl_clkbuf
xbufdata p8 pd_data vdd vss mandl_clkbuf
xpd pd_data pd_clk pd_q vdd vss mandl_pd
xretdec pd_q clk_logic dec vdd vss mandl_retime

* SAMPLING BANK
xbufbank p0 bank_clk vdd vss mandl_clkbuf
xsamp1 p1 bank_clk s1 vdd vss mandl_samp
xsamp2 p2 bank_clk s2 vdd vss mandl_samp
xsamp3 p3 bank_clk s3 vdd vss mandl_samp
xsamp4 p4 bank_clk s4 vdd vss mandl_samp
xsamp5 p5 bank_clk s5 vdd vss mandl_samp
xsamp6 p6 bank_clk s6 vdd vss mandl_samp
xsamp7 p7 bank_clk s7 vdd vss mandl_samp
xsamp8 p8 bank_clk s8 vdd vss mandl_samp
xret1 s1 clk_logic samp1 vdd vss mandl_retime
xret2 s2 clk_logic samp2 vdd vss mandl_retime
xret3 s3 clk_logic samp3 vdd vss mandl_retime
xret4 s4 clk_logic samp4 vdd vss mandl_retime
xret5 s5 clk_logic samp5 vdd vss mandl_retime
xret6 s6 clk_logic samp6 vdd vss mandl_retime
xret7 s7 clk_logic samp7 vdd vss mandl_retime
xret8 s8 clk_logic samp8 vdd vss mandl_retime

* Taps P1 to P7 have one reader each, P0 and P8 two, so a dummy buffer input evens them out
xdummy1 p1 dummy1 vdd vss mandl_clkbuf
xdummy2 p2 dummy2 vdd vss mandl_clkbuf
xdummy3 p3 dummy3 vdd vss mandl_clkbuf
xdummy4 p4 dummy4 vdd vss mandl_clkbuf
xdummy5 p5 dummy5 vdd vss mandl_clkbuf
xdummy6 p6 dummy6 vdd vss mandl_clkbuf
xdummy7 p7 dummy7 vdd vss mandl_clkbuf

.ends mandl_core
