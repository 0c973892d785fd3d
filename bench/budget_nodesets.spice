* OPERATING POINT
* With every stage input at 0 each node of the stages and their loads sits at a rail, and the bias
* in its working state. From zero the solver fell back to gmin stepping on every operating point at
* ff and -40 C, with the load flops' latches at mid-rail, so nodesets give those levels and one
* state of each latch. The bisections start from them too, and fall back near a switching point.
* ngspice drops a nodeset on a missing net with no error, so the list nodesets holds them all for
* the deck to read back after its first operating point.
.nodeset v(xbias.sense)=0.66 v(xbias.gate)=1.3 v(xbias.vbp)=1.15 v(xbias.tap)=0.55
.nodeset v(tinbuf_in)=0 v(xtinbuf.mid)={vdd} v(tinbuf_out)=0 v(xtindiv.mid)={vdd} v(tindiv)=0
.nodeset v(xtinload.mid)={vdd} v(xtinload.sp1)={vdd} v(xtinload.sp2)={vdd} v(xtinload.sn1)=0 v(xtinload.sn2)=0 v(xtinload.dummy)=0 v(tinload)=0
.nodeset v(tcell_in)=0 v(xtcell.mid)={vdd} v(xtcell.sp1)={vdd} v(xtcell.sp2)={vdd} v(xtcell.sn1)=0 v(xtcell.sn2)=0 v(xtcell.dummy)=0 v(tcell_out)=0
.nodeset v(xtcellnext.mid)={vdd} v(xtcellnext.sp1)={vdd} v(xtcellnext.sp2)={vdd} v(xtcellnext.sn1)=0 v(xtcellnext.sn2)=0 v(xtcellnext.dummy)=0 v(tcellnext)=0
.nodeset v(xtcelltap.mid)={vdd} v(ttap)=0 v(xttapbuf.mid)={vdd} v(ttapbuf)=0
.nodeset v(xttapsamp.setb)={vdd} v(xttapsamp.resetb)={vdd} v(xttapsamp.left)={vdd} v(xttapsamp.right)={vdd} v(xttapsamp.held)=0 v(xttapsamp.heldb)={vdd} v(ttapsamp)=0
.nodeset v(tbuf_in)=0 v(xtbuf.mid)={vdd} v(tbuf_out)=0 v(xtbufbuf.mid)={vdd} v(tbufbuf)=0
.nodeset v(xtbufsamp.setb)={vdd} v(xtbufsamp.resetb)={vdd} v(xtbufsamp.left)={vdd} v(xtbufsamp.right)={vdd} v(xtbufsamp.held)=0 v(xtbufsamp.heldb)={vdd} v(tbufsamp)=0

.control
set nodesets = ( xbias.sense xbias.gate xbias.vbp xbias.tap
+ tinbuf_in xtinbuf.mid tinbuf_out xtindiv.mid tindiv
+ xtinload.mid xtinload.sp1 xtinload.sp2 xtinload.sn1 xtinload.sn2 xtinload.dummy tinload
+ tcell_in xtcell.mid xtcell.sp1 xtcell.sp2 xtcell.sn1 xtcell.sn2 xtcell.dummy tcell_out
+ xtcellnext.mid xtcellnext.sp1 xtcellnext.sp2 xtcellnext.sn1 xtcellnext.sn2 xtcellnext.dummy tcellnext
+ xtcelltap.mid ttap xttapbuf.mid ttapbuf
+ xttapsamp.setb xttapsamp.resetb xttapsamp.left xttapsamp.right xttapsamp.held xttapsamp.heldb ttapsamp
+ tbuf_in xtbuf.mid tbuf_out xtbufbuf.mid tbufbuf
+ xtbufsamp.setb xtbufsamp.resetb xtbufsamp.left xtbufsamp.right xtbufsamp.held xtbufsamp.heldb tbufsamp )
.endc
