* OPERATING POINT
* With the reference low every node of the input buffer, the line, the tap buffers and the readers
* sits at a rail. From zero the solver fell back to gmin stepping at ff and -40 C, which left the
* divider and the retime flops at mid-rail, so nodesets give those levels, with clk_logic low and
* each retime flop holding a low q. The divider starts with its dynamic nodes low, from which the
* solver converged in every deck and sample tried, where a start with them high still fell back at
* ff. Those nodes hold only by leakage while the divider's clock is low, so the operating point
* may leave them away from the nodeset. The nodesets name only nets that the schematic and the extracted line share. ngspice drops a
* nodeset on a missing net with no error, so they join the list nodesets, which the deck begins
* ahead of this file, for the read-back after the transient.
.nodeset v(ref_in)=0 v(xcore.xinbuf.mid)={vdd} v(xcore.ref_buf)=0 v(xcore.xbufdiv.mid)={vdd} v(xcore.div_clk)=0 v(clk_logic)=0
.nodeset v(xcore.xdiv.state1)=0 v(xcore.xdiv.state2)=0 v(xcore.xdiv.state1_n)={vdd} v(xcore.xdiv.latch1)={vdd} v(xcore.xdiv.latch2)=0 v(xcore.xdiv.precharge1)={vdd} v(xcore.xdiv.precharge2)={vdd}
.nodeset v(xcore.xline.tap0)=0 v(xcore.xline.tap1)=0 v(xcore.xline.tap2)=0 v(xcore.xline.tap3)=0 v(xcore.xline.tap4)=0 v(xcore.xline.tap5)=0 v(xcore.xline.tap6)=0 v(xcore.xline.tap7)=0 v(xcore.xline.tap8)=0 v(xcore.xline.tail)=0
.nodeset v(xcore.p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0 v(p8)=0
.nodeset v(xcore.xbufclk.mid)={vdd} v(xcore.pd_clk)=0 v(xcore.xbufdata.mid)={vdd} v(xcore.pd_data)=0 v(xcore.xbufbank.mid)={vdd} v(xcore.bank_clk)=0 v(xcore.xdummydata.mid)={vdd} v(xcore.dummy_data)=0
.nodeset v(xcore.xdummy1.mid)={vdd} v(xcore.xdummy2.mid)={vdd} v(xcore.xdummy3.mid)={vdd} v(xcore.xdummy4.mid)={vdd} v(xcore.xdummy5.mid)={vdd} v(xcore.xdummy6.mid)={vdd} v(xcore.xdummy7.mid)={vdd}
.nodeset v(xcore.dummy1)=0 v(xcore.dummy2)=0 v(xcore.dummy3)=0 v(xcore.dummy4)=0 v(xcore.dummy5)=0 v(xcore.dummy6)=0 v(xcore.dummy7)=0
.nodeset v(xcore.s0)=0 v(xcore.s1)=0 v(xcore.s2)=0 v(xcore.s3)=0 v(xcore.s4)=0 v(xcore.s5)=0 v(xcore.s6)=0 v(xcore.s7)=0 v(xcore.s8)=0 v(xcore.pd_q)=0
.nodeset v(xcore.xretdec.x)={vdd} v(xcore.xretdec.y)={vdd} v(xcore.xretdec.qb)={vdd} v(xcore.xret1.x)={vdd} v(xcore.xret1.y)={vdd} v(xcore.xret1.qb)={vdd} v(xcore.xret2.x)={vdd} v(xcore.xret2.y)={vdd} v(xcore.xret2.qb)={vdd} v(xcore.xret3.x)={vdd} v(xcore.xret3.y)={vdd} v(xcore.xret3.qb)={vdd} v(xcore.xret4.x)={vdd} v(xcore.xret4.y)={vdd} v(xcore.xret4.qb)={vdd}
.nodeset v(xcore.xret5.x)={vdd} v(xcore.xret5.y)={vdd} v(xcore.xret5.qb)={vdd} v(xcore.xret6.x)={vdd} v(xcore.xret6.y)={vdd} v(xcore.xret6.qb)={vdd} v(xcore.xret7.x)={vdd} v(xcore.xret7.y)={vdd} v(xcore.xret7.qb)={vdd} v(xcore.xret8.x)={vdd} v(xcore.xret8.y)={vdd} v(xcore.xret8.qb)={vdd}
.nodeset v(dec)=0 v(samp1)=0 v(samp2)=0 v(samp3)=0 v(samp4)=0 v(samp5)=0 v(samp6)=0 v(samp7)=0 v(samp8)=0

.control
set nodesets = ( $nodesets ref_in xcore.xinbuf.mid xcore.ref_buf xcore.xbufdiv.mid xcore.div_clk clk_logic
+ xcore.xdiv.state1 xcore.xdiv.state2 xcore.xdiv.state1_n xcore.xdiv.latch1 xcore.xdiv.latch2 xcore.xdiv.precharge1 xcore.xdiv.precharge2
+ xcore.xline.tap0 xcore.xline.tap1 xcore.xline.tap2 xcore.xline.tap3 xcore.xline.tap4 xcore.xline.tap5 xcore.xline.tap6 xcore.xline.tap7 xcore.xline.tap8 xcore.xline.tail
+ xcore.p0 p1 p2 p3 p4 p5 p6 p7 p8
+ xcore.xbufclk.mid xcore.pd_clk xcore.xbufdata.mid xcore.pd_data xcore.xbufbank.mid xcore.bank_clk xcore.xdummydata.mid xcore.dummy_data
+ xcore.xdummy1.mid xcore.xdummy2.mid xcore.xdummy3.mid xcore.xdummy4.mid xcore.xdummy5.mid xcore.xdummy6.mid xcore.xdummy7.mid
+ xcore.dummy1 xcore.dummy2 xcore.dummy3 xcore.dummy4 xcore.dummy5 xcore.dummy6 xcore.dummy7
+ xcore.s0 xcore.s1 xcore.s2 xcore.s3 xcore.s4 xcore.s5 xcore.s6 xcore.s7 xcore.s8 xcore.pd_q
+ xcore.xretdec.x xcore.xretdec.y xcore.xretdec.qb xcore.xret1.x xcore.xret1.y xcore.xret1.qb xcore.xret2.x xcore.xret2.y xcore.xret2.qb xcore.xret3.x xcore.xret3.y xcore.xret3.qb xcore.xret4.x xcore.xret4.y xcore.xret4.qb
+ xcore.xret5.x xcore.xret5.y xcore.xret5.qb xcore.xret6.x xcore.xret6.y xcore.xret6.qb xcore.xret7.x xcore.xret7.y xcore.xret7.qb xcore.xret8.x xcore.xret8.y xcore.xret8.qb
+ dec samp1 samp2 samp3 samp4 samp5 samp6 samp7 samp8 )
.endc
