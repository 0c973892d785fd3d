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

* TAP READERS
* Every tap from P0 to P8 carries one 50 fF MIM load, one clkbuf input and one samp input, so no
* tap is heavier than another. P1 to P8 get their 50 fF outside the core, as the product loads.
* Each dummy clkbuf drives a MIM plate of 2.77 by 2.77 um, 17 fF at the nominal plate (14 fF at
* ff, 20 fF at ss), about the 16 fF input of the clkbuf on pd_clk and pd_data, so its edges and
* supply current are those of the real ones.
xcp0 p0 vss sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xbufclk p0 pd_clk vdd vss mandl_clkbuf
xsamp0 p0 bank_clk s0 vdd vss mandl_samp
xbufdata p8 pd_data vdd vss mandl_clkbuf
xsamp8 p8 bank_clk s8 vdd vss mandl_samp
xdummy1 p1 dummy1 vdd vss mandl_clkbuf
xcdummy1 dummy1 vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xsamp1 p1 bank_clk s1 vdd vss mandl_samp
xdummy2 p2 dummy2 vdd vss mandl_clkbuf
xcdummy2 dummy2 vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xsamp2 p2 bank_clk s2 vdd vss mandl_samp
xdummy3 p3 dummy3 vdd vss mandl_clkbuf
xcdummy3 dummy3 vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xsamp3 p3 bank_clk s3 vdd vss mandl_samp
xdummy4 p4 dummy4 vdd vss mandl_clkbuf
xcdummy4 dummy4 vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xsamp4 p4 bank_clk s4 vdd vss mandl_samp
xdummy5 p5 dummy5 vdd vss mandl_clkbuf
xcdummy5 dummy5 vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xsamp5 p5 bank_clk s5 vdd vss mandl_samp
xdummy6 p6 dummy6 vdd vss mandl_clkbuf
xcdummy6 dummy6 vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xsamp6 p6 bank_clk s6 vdd vss mandl_samp
xdummy7 p7 dummy7 vdd vss mandl_clkbuf
xcdummy7 dummy7 vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xsamp7 p7 bank_clk s7 vdd vss mandl_samp

* DETECTOR
* The bank clock buffer hangs on pd_clk, and pd_data carries a dummy clkbuf input in its place, so
* both detector inputs see the same load.
xpd pd_data pd_clk pd_q vdd vss mandl_pd
xbufbank pd_clk bank_clk vdd vss mandl_clkbuf
xdummydata pd_data dummy_data vdd vss mandl_clkbuf
xcdummydata dummy_data vss sky130_fd_pr__cap_mim_m3_1 W=2.77 L=2.77 MF=1
xretdec pd_q clk_logic dec vdd vss mandl_retime

* SAMPLE RETIMING
xret1 s1 clk_logic samp1 vdd vss mandl_retime
xret2 s2 clk_logic samp2 vdd vss mandl_retime
xret3 s3 clk_logic samp3 vdd vss mandl_retime
xret4 s4 clk_logic samp4 vdd vss mandl_retime
xret5 s5 clk_logic samp5 vdd vss mandl_retime
xret6 s6 clk_logic samp6 vdd vss mandl_retime
xret7 s7 clk_logic samp7 vdd vss mandl_retime
xret8 s8 clk_logic samp8 vdd vss mandl_retime

* DECOUPLING
* P0 and P8, the detector and bank clock buffers and the nine bank flops draw about 0.5 pC
* within 150 ps of every P0 edge, and each other tap buffer about 0.13 pC. About 95 pF holds that
* to a few mV behind the bond wires, and with their 4 nH it resonates near 260 MHz, between the
* divider's 200 and 300 MHz lines and well below the reference. MIM plates of 30 by 30 um (1.8 pF
* each) sit over the line, the DAC and the logic. Gate capacitance would take a quarter of the
* area, but with the bond wires it stopped the ff run at 4 ns on Newton failures.
* Over the line and its tap buffers
xdecap1 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap2 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap3 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap4 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap5 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap6 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap7 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap8 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap9 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap10 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap11 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap12 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap13 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap14 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap15 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap16 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap17 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap18 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap19 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap20 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap21 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap22 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap23 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap24 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap25 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap26 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap27 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap28 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap29 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap30 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
* Over the detector, the bank and the divider
xdecap31 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap32 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap33 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap34 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap35 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap36 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap37 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap38 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap39 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap40 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
* Over the DAC and the bias, where vbp is taken from vdd
xdecap41 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap42 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap43 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap44 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap45 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap46 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap47 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap48 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap49 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap50 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap51 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1
xdecap52 vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1

.ends mandl_core
