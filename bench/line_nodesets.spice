* OPERATING POINT
* With the reference low every node of the line, the tap buffers and the readers sits at a rail,
* and the bias in its working state. From zero the solver fell back to gmin stepping at ff and
* -40 C, which left the divider and the flop latches at mid-rail, so nodesets give those levels and
* one state of each flop's output latch. The divider starts with its dynamic nodes low, from which
* the solver converged in every deck and sample tried, where a start with them high still fell back
* at ff. Note that with divclk low those nodes hold only by leakage, so the operating point leaves
* them where leakage puts them (0.85 V at ff, 1.53 V at tt and 1.71 V at ss in the line bench). The nodesets name only nets that the schematic and the extracted line share. ngspice drops
* a nodeset on a missing net with no error, so the list nodesets holds them all for the decks to
* read back after their first operating point.
* The bias nodesets are within 40 mV of its working point at tt, ss and ff. With the older values
* (sense at 0.5 V, gate and vbp at 1.1 V) the solver fell back to gmin stepping at ff for most
* codes, at over a second an operating point, and left the reader latches balanced at mid-rail.
.nodeset v(pad)=0 v(in)=0 v(xinbuf.mid)={vdd} v(divclk)=0 v(xbufdiv.mid)={vdd} v(clk_logic)=0
.nodeset v(xdiv4.state1)=0 v(xdiv4.state2)=0 v(xdiv4.state1_n)={vdd} v(xdiv4.latch1)={vdd} v(xdiv4.latch2)=0
.nodeset v(xdiv4.precharge1)={vdd} v(xdiv4.precharge2)={vdd}
.nodeset v(xline.tap0)=0 v(xline.tap1)=0 v(xline.tap2)=0 v(xline.tap3)=0 v(xline.tap4)=0 v(xline.tap5)=0 v(xline.tap6)=0 v(xline.tap7)=0 v(xline.tap8)=0 v(xline.tail)=0
.nodeset v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0 v(p8)=0
.nodeset v(xbufclk.mid)={vdd} v(pd_clk)=0 v(xbufdata.mid)={vdd} v(pd_data)=0 v(xbufbank.mid)={vdd} v(bank_clk)=0 v(xdummydata.mid)={vdd} v(dummydata)=0
.nodeset v(xdummy1.mid)={vdd} v(xdummy2.mid)={vdd} v(xdummy3.mid)={vdd} v(xdummy4.mid)={vdd} v(xdummy5.mid)={vdd} v(xdummy6.mid)={vdd} v(xdummy7.mid)={vdd}
.nodeset v(dummy1)=0 v(dummy2)=0 v(dummy3)=0 v(dummy4)=0 v(dummy5)=0 v(dummy6)=0 v(dummy7)=0
.nodeset v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0 v(s5)=0 v(s6)=0 v(s7)=0 v(s8)=0 v(pd_q)=0
.nodeset v(xpd.held)=0 v(xpd.heldb)={vdd} v(xsamp0.held)=0 v(xsamp1.held)=0 v(xsamp2.held)=0 v(xsamp3.held)=0 v(xsamp0.heldb)={vdd} v(xsamp1.heldb)={vdd} v(xsamp2.heldb)={vdd} v(xsamp3.heldb)={vdd}
.nodeset v(xsamp4.held)=0 v(xsamp5.held)=0 v(xsamp6.held)=0 v(xsamp7.held)=0 v(xsamp8.held)=0 v(xsamp4.heldb)={vdd} v(xsamp5.heldb)={vdd} v(xsamp6.heldb)={vdd} v(xsamp7.heldb)={vdd} v(xsamp8.heldb)={vdd}
.nodeset v(xbias.sense)=0.66 v(xbias.gate)=1.3 v(xbias.vbp)=1.15 v(xbias.tap)=0.55

.control
set nodesets = ( pad in xinbuf.mid divclk xbufdiv.mid clk_logic
+ xdiv4.state1 xdiv4.state2 xdiv4.state1_n xdiv4.latch1 xdiv4.latch2 xdiv4.precharge1 xdiv4.precharge2
+ xline.tap0 xline.tap1 xline.tap2 xline.tap3 xline.tap4 xline.tap5 xline.tap6 xline.tap7 xline.tap8 xline.tail
+ p0 p1 p2 p3 p4 p5 p6 p7 p8
+ xbufclk.mid pd_clk xbufdata.mid pd_data xbufbank.mid bank_clk xdummydata.mid dummydata
+ xdummy1.mid xdummy2.mid xdummy3.mid xdummy4.mid xdummy5.mid xdummy6.mid xdummy7.mid
+ dummy1 dummy2 dummy3 dummy4 dummy5 dummy6 dummy7
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 pd_q
+ xpd.held xpd.heldb xsamp0.held xsamp1.held xsamp2.held xsamp3.held xsamp0.heldb xsamp1.heldb xsamp2.heldb xsamp3.heldb
+ xsamp4.held xsamp5.held xsamp6.held xsamp7.held xsamp8.held xsamp4.heldb xsamp5.heldb xsamp6.heldb xsamp7.heldb xsamp8.heldb
+ xbias.sense xbias.gate xbias.vbp xbias.tap )
.endc
