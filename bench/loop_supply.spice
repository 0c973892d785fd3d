* SUPPLY
* Each supply pin is a 2 mm bond wire of 25 um gold (about 1 nH/mm and 50 mOhm/mm) with 50 mOhm of
* package trace. The vdd pad and its ESD diodes add about 1 pF to the substrate, which is vss, and
* the vss pad sits on the substrate it ties. The die sits on a grounded paddle, about 5 pF of die
* attach behind about 10 Ohm of substrate. The board side is a stiff source.
vdd vdd 0 {vdd}
lbondp vdd vdd_wire 2n
rbondp vdd_wire vdd_die 0.15
cpad vdd_die vss_die 1p
lbondn vss_wire 0 2n
rbondn vss_die vss_wire 0.15
rsubstrate vss_die paddle 10
cattach paddle 0 5p

* ENABLE
* en is high from the start, so the bias starts at its operating point.
ven en_src 0 {vdd}
ren en_src en 1k

* CORE AND PRODUCT LOADS
xcore ref_in p1 p2 p3 p4 p5 p6 p7 p8 coarse3 coarse2 coarse1 coarse0
+ unit63 unit62 unit61 unit60 unit59 unit58 unit57 unit56 unit55 unit54 unit53 unit52
+ unit51 unit50 unit49 unit48 unit47 unit46 unit45 unit44 unit43 unit42 unit41 unit40
+ unit39 unit38 unit37 unit36 unit35 unit34 unit33 unit32 unit31 unit30 unit29 unit28
+ unit27 unit26 unit25 unit24 unit23 unit22 unit21 unit20 unit19 unit18 unit17 unit16
+ unit15 unit14 unit13 unit12 unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4
+ unit3 unit2 unit1
+ dec samp1 samp2 samp3 samp4 samp5 samp6 samp7 samp8 clk_logic en vdd_die vss_die mandl_core
xload1 p1 vss_die sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload2 p2 vss_die sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload3 p3 vss_die sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload4 p4 vss_die sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload5 p5 vss_die sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload6 p6 vss_die sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload7 p7 vss_die sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1
xload8 p8 vss_die sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* The bias starts from its working state and the DAC from the reset code, as the logic holds it.
.nodeset v(xcore.xbias.sense)=0.66 v(xcore.xbias.gate)=1.3 v(xcore.xbias.vbp)=1.15 v(xcore.xbias.tap)=0.55

* LATCH STATES
* The DC point leaves every sense-amplifier latch balanced at mid-rail, and the ff run stopped on
* Newton failures as they resolved at the first edges. Each latch starts from a definite state.
.ic v(xcore.xpd.held)=0 v(xcore.xpd.heldb)={vdd} v(xcore.xsamp0.held)=0
+ v(xcore.xsamp0.heldb)={vdd} v(xcore.xsamp1.held)=0 v(xcore.xsamp1.heldb)={vdd}
+ v(xcore.xsamp2.held)=0 v(xcore.xsamp2.heldb)={vdd} v(xcore.xsamp3.held)=0
+ v(xcore.xsamp3.heldb)={vdd} v(xcore.xsamp4.held)=0 v(xcore.xsamp4.heldb)={vdd}
+ v(xcore.xsamp5.held)=0 v(xcore.xsamp5.heldb)={vdd} v(xcore.xsamp6.held)=0
+ v(xcore.xsamp6.heldb)={vdd} v(xcore.xsamp7.held)=0 v(xcore.xsamp7.heldb)={vdd}
+ v(xcore.xsamp8.held)=0 v(xcore.xsamp8.heldb)={vdd}

* ngspice drops a nodeset or an initial condition on a missing net with no error, so the list
* nodesets begins with those set here, for the decks to read back after their transient.
.control
set nodesets = ( xcore.xbias.sense xcore.xbias.gate xcore.xbias.vbp xcore.xbias.tap
+ xcore.xpd.held xcore.xpd.heldb xcore.xsamp0.held xcore.xsamp0.heldb xcore.xsamp1.held xcore.xsamp1.heldb
+ xcore.xsamp2.held xcore.xsamp2.heldb xcore.xsamp3.held xcore.xsamp3.heldb xcore.xsamp4.held xcore.xsamp4.heldb
+ xcore.xsamp5.held xcore.xsamp5.heldb xcore.xsamp6.held xcore.xsamp6.heldb xcore.xsamp7.held xcore.xsamp7.heldb
+ xcore.xsamp8.held xcore.xsamp8.heldb )
.endc

* CODE DRIVERS
* The logic's output stage is the bridge behind 1 kOhm, about a standard cell's drive, and draws
* nothing from vdd, so the supply current is the analog blocks' alone. Each logic or host drives
* d_c3 to d_c0 and d_u63 to d_u1.
acode [d_c3 d_c2 d_c1 d_c0 d_u63 d_u62 d_u61 d_u60 d_u59 d_u58 d_u57 d_u56 d_u55 d_u54 d_u53
+ d_u52 d_u51 d_u50 d_u49 d_u48 d_u47 d_u46 d_u45 d_u44 d_u43 d_u42 d_u41 d_u40 d_u39 d_u38 d_u37
+ d_u36 d_u35 d_u34 d_u33 d_u32 d_u31 d_u30 d_u29 d_u28 d_u27 d_u26 d_u25 d_u24 d_u23 d_u22 d_u21
+ d_u20 d_u19 d_u18 d_u17 d_u16 d_u15 d_u14 d_u13 d_u12 d_u11 d_u10 d_u9 d_u8 d_u7 d_u6 d_u5 d_u4
+ d_u3 d_u2 d_u1]
+ [a_c3 a_c2 a_c1 a_c0 a_u63 a_u62 a_u61 a_u60 a_u59 a_u58 a_u57 a_u56 a_u55 a_u54 a_u53 a_u52
+ a_u51 a_u50 a_u49 a_u48 a_u47 a_u46 a_u45 a_u44 a_u43 a_u42 a_u41 a_u40 a_u39 a_u38 a_u37 a_u36
+ a_u35 a_u34 a_u33 a_u32 a_u31 a_u30 a_u29 a_u28 a_u27 a_u26 a_u25 a_u24 a_u23 a_u22 a_u21 a_u20
+ a_u19 a_u18 a_u17 a_u16 a_u15 a_u14 a_u13 a_u12 a_u11 a_u10 a_u9 a_u8 a_u7 a_u6 a_u5 a_u4 a_u3
+ a_u2 a_u1] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

rdrvc3 a_c3 coarse3 1k
rdrvc2 a_c2 coarse2 1k
rdrvc1 a_c1 coarse1 1k
rdrvc0 a_c0 coarse0 1k
rdrvu63 a_u63 unit63 1k
rdrvu62 a_u62 unit62 1k
rdrvu61 a_u61 unit61 1k
rdrvu60 a_u60 unit60 1k
rdrvu59 a_u59 unit59 1k
rdrvu58 a_u58 unit58 1k
rdrvu57 a_u57 unit57 1k
rdrvu56 a_u56 unit56 1k
rdrvu55 a_u55 unit55 1k
rdrvu54 a_u54 unit54 1k
rdrvu53 a_u53 unit53 1k
rdrvu52 a_u52 unit52 1k
rdrvu51 a_u51 unit51 1k
rdrvu50 a_u50 unit50 1k
rdrvu49 a_u49 unit49 1k
rdrvu48 a_u48 unit48 1k
rdrvu47 a_u47 unit47 1k
rdrvu46 a_u46 unit46 1k
rdrvu45 a_u45 unit45 1k
rdrvu44 a_u44 unit44 1k
rdrvu43 a_u43 unit43 1k
rdrvu42 a_u42 unit42 1k
rdrvu41 a_u41 unit41 1k
rdrvu40 a_u40 unit40 1k
rdrvu39 a_u39 unit39 1k
rdrvu38 a_u38 unit38 1k
rdrvu37 a_u37 unit37 1k
rdrvu36 a_u36 unit36 1k
rdrvu35 a_u35 unit35 1k
rdrvu34 a_u34 unit34 1k
rdrvu33 a_u33 unit33 1k
rdrvu32 a_u32 unit32 1k
rdrvu31 a_u31 unit31 1k
rdrvu30 a_u30 unit30 1k
rdrvu29 a_u29 unit29 1k
rdrvu28 a_u28 unit28 1k
rdrvu27 a_u27 unit27 1k
rdrvu26 a_u26 unit26 1k
rdrvu25 a_u25 unit25 1k
rdrvu24 a_u24 unit24 1k
rdrvu23 a_u23 unit23 1k
rdrvu22 a_u22 unit22 1k
rdrvu21 a_u21 unit21 1k
rdrvu20 a_u20 unit20 1k
rdrvu19 a_u19 unit19 1k
rdrvu18 a_u18 unit18 1k
rdrvu17 a_u17 unit17 1k
rdrvu16 a_u16 unit16 1k
rdrvu15 a_u15 unit15 1k
rdrvu14 a_u14 unit14 1k
rdrvu13 a_u13 unit13 1k
rdrvu12 a_u12 unit12 1k
rdrvu11 a_u11 unit11 1k
rdrvu10 a_u10 unit10 1k
rdrvu9 a_u9 unit9 1k
rdrvu8 a_u8 unit8 1k
rdrvu7 a_u7 unit7 1k
rdrvu6 a_u6 unit6 1k
rdrvu5 a_u5 unit5 1k
rdrvu4 a_u4 unit4 1k
rdrvu3 a_u3 unit3 1k
rdrvu2 a_u2 unit2 1k
rdrvu1 a_u1 unit1 1k

* SOLVER
* KLU, a relative tolerance of 2e-3 and a 25 ps step cap halve the run time against the defaults.
.option method=trap klu reltol=2e-3
