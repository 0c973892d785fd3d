* REFERENCE PIN
rref src pad 50
xinbuf pad in vdd 0 mandl_inbuf
xbufdiv in divclk vdd 0 mandl_clkbuf
xdiv4 divclk clk_logic vdd 0 mandl_div4

* LINE
xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 vbn vbp vdd 0 mandl_line

* TAP LOADS
xcp0 p0 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcp1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcp2 p2 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcp3 p3 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcp4 p4 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcp5 p5 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcp6 p6 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcp7 p7 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xcp8 p8 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* DETECTOR BUFFERS
xbufclk p0 pd_clk vdd 0 mandl_clkbuf
xbufdata p8 pd_data vdd 0 mandl_clkbuf
xpd pd_data pd_clk pd_q vdd 0 mandl_pd
xbufbank pd_clk bank_clk vdd 0 mandl_clkbuf
xdummydata pd_data dummydata vdd 0 mandl_clkbuf
cdummydata dummydata 0 17f

* SAMPLING BANK
xsamp0 p0 bank_clk s0 vdd 0 mandl_samp
xsamp1 p1 bank_clk s1 vdd 0 mandl_samp
xsamp2 p2 bank_clk s2 vdd 0 mandl_samp
xsamp3 p3 bank_clk s3 vdd 0 mandl_samp
xsamp4 p4 bank_clk s4 vdd 0 mandl_samp
xsamp5 p5 bank_clk s5 vdd 0 mandl_samp
xsamp6 p6 bank_clk s6 vdd 0 mandl_samp
xsamp7 p7 bank_clk s7 vdd 0 mandl_samp
xsamp8 p8 bank_clk s8 vdd 0 mandl_samp

* DUMMY CLOCK BUFFERS
* Each drives a clkbuf input's 17 fF, as in the core.
xdummy1 p1 dummy1 vdd 0 mandl_clkbuf
cdummy1 dummy1 0 17f
xdummy2 p2 dummy2 vdd 0 mandl_clkbuf
cdummy2 dummy2 0 17f
xdummy3 p3 dummy3 vdd 0 mandl_clkbuf
cdummy3 dummy3 0 17f
xdummy4 p4 dummy4 vdd 0 mandl_clkbuf
cdummy4 dummy4 0 17f
xdummy5 p5 dummy5 vdd 0 mandl_clkbuf
cdummy5 dummy5 0 17f
xdummy6 p6 dummy6 vdd 0 mandl_clkbuf
cdummy6 dummy6 0 17f
xdummy7 p7 dummy7 vdd 0 mandl_clkbuf
cdummy7 dummy7 0 17f

* DAC AND CODE LEVELS
* The fine code reaches the DAC as a thermometer, unit k high for fine codes of k and above. The
* control section sets every level for each run.
xdac coarse3 coarse2 coarse1 coarse0
+ unit63 unit62 unit61 unit60 unit59 unit58 unit57 unit56 unit55 unit54 unit53 unit52 unit51
+ unit50 unit49 unit48 unit47 unit46 unit45 unit44 unit43 unit42 unit41 unit40 unit39 unit38
+ unit37 unit36 unit35 unit34 unit33 unit32 unit31 unit30 unit29 unit28 unit27 unit26 unit25
+ unit24 unit23 unit22 unit21 unit20 unit19 unit18 unit17 unit16 unit15 unit14 unit13 unit12
+ unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1
+ iref vbn vbp vdd 0 mandl_dac
vc3 lc3 0 0
vc2 lc2 0 0
vc1 lc1 0 0
vc0 lc0 0 0
rc3 lc3 coarse3 1k
rc2 lc2 coarse2 1k
rc1 lc1 coarse1 1k
rc0 lc0 coarse0 1k
vu1 lu1 0 0
vu2 lu2 0 0
vu3 lu3 0 0
vu4 lu4 0 0
vu5 lu5 0 0
vu6 lu6 0 0
vu7 lu7 0 0
vu8 lu8 0 0
vu9 lu9 0 0
vu10 lu10 0 0
vu11 lu11 0 0
vu12 lu12 0 0
vu13 lu13 0 0
vu14 lu14 0 0
vu15 lu15 0 0
vu16 lu16 0 0
vu17 lu17 0 0
vu18 lu18 0 0
vu19 lu19 0 0
vu20 lu20 0 0
vu21 lu21 0 0
vu22 lu22 0 0
vu23 lu23 0 0
vu24 lu24 0 0
vu25 lu25 0 0
vu26 lu26 0 0
vu27 lu27 0 0
vu28 lu28 0 0
vu29 lu29 0 0
vu30 lu30 0 0
vu31 lu31 0 0
vu32 lu32 0 0
vu33 lu33 0 0
vu34 lu34 0 0
vu35 lu35 0 0
vu36 lu36 0 0
vu37 lu37 0 0
vu38 lu38 0 0
vu39 lu39 0 0
vu40 lu40 0 0
vu41 lu41 0 0
vu42 lu42 0 0
vu43 lu43 0 0
vu44 lu44 0 0
vu45 lu45 0 0
vu46 lu46 0 0
vu47 lu47 0 0
vu48 lu48 0 0
vu49 lu49 0 0
vu50 lu50 0 0
vu51 lu51 0 0
vu52 lu52 0 0
vu53 lu53 0 0
vu54 lu54 0 0
vu55 lu55 0 0
vu56 lu56 0 0
vu57 lu57 0 0
vu58 lu58 0 0
vu59 lu59 0 0
vu60 lu60 0 0
vu61 lu61 0 0
vu62 lu62 0 0
vu63 lu63 0 0
ru1 lu1 unit1 1k
ru2 lu2 unit2 1k
ru3 lu3 unit3 1k
ru4 lu4 unit4 1k
ru5 lu5 unit5 1k
ru6 lu6 unit6 1k
ru7 lu7 unit7 1k
ru8 lu8 unit8 1k
ru9 lu9 unit9 1k
ru10 lu10 unit10 1k
ru11 lu11 unit11 1k
ru12 lu12 unit12 1k
ru13 lu13 unit13 1k
ru14 lu14 unit14 1k
ru15 lu15 unit15 1k
ru16 lu16 unit16 1k
ru17 lu17 unit17 1k
ru18 lu18 unit18 1k
ru19 lu19 unit19 1k
ru20 lu20 unit20 1k
ru21 lu21 unit21 1k
ru22 lu22 unit22 1k
ru23 lu23 unit23 1k
ru24 lu24 unit24 1k
ru25 lu25 unit25 1k
ru26 lu26 unit26 1k
ru27 lu27 unit27 1k
ru28 lu28 unit28 1k
ru29 lu29 unit29 1k
ru30 lu30 unit30 1k
ru31 lu31 unit31 1k
ru32 lu32 unit32 1k
ru33 lu33 unit33 1k
ru34 lu34 unit34 1k
ru35 lu35 unit35 1k
ru36 lu36 unit36 1k
ru37 lu37 unit37 1k
ru38 lu38 unit38 1k
ru39 lu39 unit39 1k
ru40 lu40 unit40 1k
ru41 lu41 unit41 1k
ru42 lu42 unit42 1k
ru43 lu43 unit43 1k
ru44 lu44 unit44 1k
ru45 lu45 unit45 1k
ru46 lu46 unit46 1k
ru47 lu47 unit47 1k
ru48 lu48 unit48 1k
ru49 lu49 unit49 1k
ru50 lu50 unit50 1k
ru51 lu51 unit51 1k
ru52 lu52 unit52 1k
ru53 lu53 unit53 1k
ru54 lu54 unit54 1k
ru55 lu55 unit55 1k
ru56 lu56 unit56 1k
ru57 lu57 unit57 1k
ru58 lu58 unit58 1k
ru59 lu59 unit59 1k
ru60 lu60 unit60 1k
ru61 lu61 unit61 1k
ru62 lu62 unit62 1k
ru63 lu63 unit63 1k

* BIAS
ven en_level 0 {vdd}
ren en_level en 1k
xbias en iref_bias vdd 0 mandl_bias
viref iref iref_bias 0
