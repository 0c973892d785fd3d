mandl duty corrector over its code and the duty flop's settled code at the running-clock 400 MHz lock code
.include ../spice/mandl_line.spice
.include ../spice/mandl_dutyflop.spice

.option method=trap klu

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* A running 400 MHz clock, set again from the supply and the duty before each run
vref src 0 pulse(0 {vdd} 200p 60p 60p 1.19n 2.5n)

* REFERENCE PIN
rref src pad 50
xinbuf pad ref_buf vdd 0 mandl_inbuf

* DUTY CORRECTOR
* Its output is the line input, and it clocks the divider, as in the core.
xdcc ref_buf in duty5 duty4 duty3 duty2 duty1 duty0 vbn vbp vdd 0 mandl_dcc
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

* DUTY FLOP
* Its clkbufs take the places of P4's dummy and of the dummy behind pd_data. Its retime flop
* loads it as in the core.
xdutyflop p0 p1 p2 p3 p4 p5 p6 p7 p8 pd_data duty_high vdd 0 mandl_dutyflop
xrethigh duty_high clk_logic high_retimed vdd 0 mandl_retime

* DUMMY CLOCK BUFFERS
* Each drives a clkbuf input's 17 fF, as in the core.
xdummy1 p1 dummy1 vdd 0 mandl_clkbuf
cdummy1 dummy1 0 17f
xdummy2 p2 dummy2 vdd 0 mandl_clkbuf
cdummy2 dummy2 0 17f
xdummy3 p3 dummy3 vdd 0 mandl_clkbuf
cdummy3 dummy3 0 17f
xdummy5 p5 dummy5 vdd 0 mandl_clkbuf
cdummy5 dummy5 0 17f
xdummy6 p6 dummy6 vdd 0 mandl_clkbuf
cdummy6 dummy6 0 17f
xdummy7 p7 dummy7 vdd 0 mandl_clkbuf
cdummy7 dummy7 0 17f

* DUTY CODE LEVELS
* The control section sets every level for each run. Code 32 stands during the lock search.
vd5 ld5 0 {vdd}
vd4 ld4 0 0
vd3 ld3 0 0
vd2 ld2 0 0
vd1 ld1 0 0
vd0 ld0 0 0
rd5 ld5 duty5 1k
rd4 ld4 duty4 1k
rd3 ld3 duty3 1k
rd2 ld2 duty2 1k
rd1 ld1 duty1 1k
rd0 ld0 duty0 1k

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

* OPERATING POINT
* The nodesets of bench/line_nodesets.spice, less those of P4's dummy clkbuf and the dummy behind
* pd_data, whose places the duty flop's clkbufs take, and with the corrector, the duty flop and its
* retime flop at their levels for a low reference, code 32 and the rise bank tied at 29. Without
* the corrector's unit gates and inner nodes, or without the duty flop's buffers, the operating
* point fell back to source stepping at ff, about 20 s a run. The list nodesets names them all for
* the read-back.
.nodeset v(pad)=0 v(ref_buf)=0 v(in)=0 v(xinbuf.mid)={vdd} v(divclk)=0 v(xbufdiv.mid)={vdd} v(clk_logic)=0
.nodeset v(xdiv4.state1)=0 v(xdiv4.state2)=0 v(xdiv4.state1_n)={vdd} v(xdiv4.latch1)={vdd} v(xdiv4.latch2)=0
.nodeset v(xdiv4.precharge1)={vdd} v(xdiv4.precharge2)={vdd}
.nodeset v(xline.tap0)=0 v(xline.tap1)=0 v(xline.tap2)=0 v(xline.tap3)=0 v(xline.tap4)=0 v(xline.tap5)=0 v(xline.tap6)=0 v(xline.tap7)=0 v(xline.tap8)=0 v(xline.tail)=0
.nodeset v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0 v(p8)=0
.nodeset v(xbufclk.mid)={vdd} v(pd_clk)=0 v(xbufdata.mid)={vdd} v(pd_data)=0 v(xbufbank.mid)={vdd} v(bank_clk)=0
.nodeset v(xdummy1.mid)={vdd} v(xdummy2.mid)={vdd} v(xdummy3.mid)={vdd} v(xdummy5.mid)={vdd} v(xdummy6.mid)={vdd} v(xdummy7.mid)={vdd}
.nodeset v(dummy1)=0 v(dummy2)=0 v(dummy3)=0 v(dummy5)=0 v(dummy6)=0 v(dummy7)=0
.nodeset v(s0)=0 v(s1)=0 v(s2)=0 v(s3)=0 v(s4)=0 v(s5)=0 v(s6)=0 v(s7)=0 v(s8)=0 v(pd_q)=0
.nodeset v(xpd.held)=0 v(xpd.heldb)={vdd} v(xsamp0.held)=0 v(xsamp1.held)=0 v(xsamp2.held)=0 v(xsamp3.held)=0 v(xsamp0.heldb)={vdd} v(xsamp1.heldb)={vdd} v(xsamp2.heldb)={vdd} v(xsamp3.heldb)={vdd}
.nodeset v(xsamp4.held)=0 v(xsamp5.held)=0 v(xsamp6.held)=0 v(xsamp7.held)=0 v(xsamp8.held)=0 v(xsamp4.heldb)={vdd} v(xsamp5.heldb)={vdd} v(xsamp6.heldb)={vdd} v(xsamp7.heldb)={vdd} v(xsamp8.heldb)={vdd}
.nodeset v(xbias.sense)=0.66 v(xbias.gate)=1.3 v(xbias.vbp)=1.15 v(xbias.tap)=0.55

.nodeset v(xdcc.x)={vdd} v(xdcc.f)=0 v(xdcc.r)={vdd} v(xdcc.fr)={vdd} v(xdcc.rr)=0
.nodeset v(xdcc.q)=0 v(xdcc.qb)={vdd} v(xdcc.qn)={vdd} v(xdcc.qbn)=0 v(xdcc.lq)={vdd} v(xdcc.lqb)={vdd}
.nodeset v(xdcc.sr)=0 v(xdcc.sf)=0 v(xdcc.psr)={vdd} v(xdcc.nsr)=0 v(xdcc.psf)={vdd} v(xdcc.nsf)=0
.nodeset v(xrethigh.x)={vdd} v(xrethigh.y)={vdd} v(xrethigh.qb)={vdd} v(high_retimed)=0
.nodeset v(xdcc.gf5)=0 v(xdcc.gf4)={vdd} v(xdcc.gf3)={vdd} v(xdcc.gf2)={vdd} v(xdcc.gf1)={vdd} v(xdcc.gf0)={vdd}
.nodeset v(xdcc.gr5)={vdd} v(xdcc.gr4)=0 v(xdcc.gr3)=0 v(xdcc.gr2)=0 v(xdcc.gr1)={vdd} v(xdcc.gr0)=0
.nodeset v(xdutyflop.duty_mid)=0 v(xdutyflop.duty_clk)=0 v(xdutyflop.duty_data)=0 v(xdutyflop.xbufduty.mid)={vdd}
.nodeset v(xdutyflop.xbufdutyclk.mid)={vdd} v(xdutyflop.xbufdutydata.mid)={vdd} v(xdutyflop.xduty.setb)={vdd} v(xdutyflop.xduty.resetb)={vdd}
.nodeset v(xdutyflop.xduty.held)=0 v(xdutyflop.xduty.heldb)={vdd} v(duty_high)=0

.control
set nodesets = ( pad ref_buf in xinbuf.mid divclk xbufdiv.mid clk_logic
+ xdiv4.state1 xdiv4.state2 xdiv4.state1_n xdiv4.latch1 xdiv4.latch2 xdiv4.precharge1 xdiv4.precharge2
+ xline.tap0 xline.tap1 xline.tap2 xline.tap3 xline.tap4 xline.tap5 xline.tap6 xline.tap7 xline.tap8 xline.tail
+ p0 p1 p2 p3 p4 p5 p6 p7 p8
+ xbufclk.mid pd_clk xbufdata.mid pd_data xbufbank.mid bank_clk
+ xdummy1.mid xdummy2.mid xdummy3.mid xdummy5.mid xdummy6.mid xdummy7.mid
+ dummy1 dummy2 dummy3 dummy5 dummy6 dummy7
+ s0 s1 s2 s3 s4 s5 s6 s7 s8 pd_q
+ xpd.held xpd.heldb xsamp0.held xsamp1.held xsamp2.held xsamp3.held xsamp0.heldb xsamp1.heldb xsamp2.heldb xsamp3.heldb
+ xsamp4.held xsamp5.held xsamp6.held xsamp7.held xsamp8.held xsamp4.heldb xsamp5.heldb xsamp6.heldb xsamp7.heldb xsamp8.heldb
+ xbias.sense xbias.gate xbias.vbp xbias.tap
+ xdcc.x xdcc.f xdcc.r xdcc.fr xdcc.rr xdcc.q xdcc.qb xdcc.qn xdcc.qbn xdcc.lq xdcc.lqb
+ xdcc.sr xdcc.sf xdcc.psr xdcc.nsr xdcc.psf xdcc.nsf xrethigh.x xrethigh.y xrethigh.qb high_retimed
+ xdcc.gf5 xdcc.gf4 xdcc.gf3 xdcc.gf2 xdcc.gf1 xdcc.gf0 xdcc.gr5 xdcc.gr4 xdcc.gr3 xdcc.gr2 xdcc.gr1 xdcc.gr0
+ xdutyflop.duty_mid xdutyflop.duty_clk xdutyflop.duty_data xdutyflop.xduty.held xdutyflop.xduty.heldb duty_high
+ xdutyflop.xbufduty.mid xdutyflop.xbufdutyclk.mid xdutyflop.xbufdutydata.mid xdutyflop.xduty.setb xdutyflop.xduty.resetb )
.endc

.control
set noaskquit
echo "incomplete run" > dcc_table.txt

* LOCK SEARCH
* The search runs allow 2.2 ns from the reference edge to P0, where the line benches allow 0.8 ns
* for the input buffer and D0. The corrector alone adds 0.75 ns at tt, which put the third P8 edge
* past the end of every search run near the lock code. The long run of the search is cut to one
* edge, since every later run starts again from its own operating point.
set searchtable = dcc_search.txt
let front = 2.2e-9
let last = 1
let longstop = 0
let longstep = 25e-12
.endc

.include bench/lock_search.spice

.control
destroy all

* CODE SWEEP
* The falling edge of the line input against the pad's, and the rising edge likewise, on the
* fourth and fifth cycles of each run. The edges still drift while vbn and vbp settle under the
* running clock: at tt the rising edge moved 10 ps from the second cycle to the third, and the
* falling edge at code 63 7 ps. The codes hold every carry of the three upper bits, the ends
* and both neighbours of the middle code.
let sweep = vector(19)
let sweep[0] = 0
let sweep[1] = 1
let sweep[2] = 7
let sweep[3] = 8
let sweep[4] = 15
let sweep[5] = 16
let sweep[6] = 23
let sweep[7] = 24
let sweep[8] = 31
let sweep[9] = 32
let sweep[10] = 33
let sweep[11] = 39
let sweep[12] = 40
let sweep[13] = 47
let sweep[14] = 48
let sweep[15] = 55
let sweep[16] = 56
let sweep[17] = 62
let sweep[18] = 63
let refduties = vector(3)
let refduties[0] = 0.4
let refduties[1] = 0.5
let refduties[2] = 0.6
let half = supply/2
echo "lock $&lockcoarse $&lockfine" > dcc_table.txt

let index = 0
while index < length(sweep)
  let code = sweep[index]
  let rest = code
  let weight = 32
  let bit = 5
  while bit >= 0
    let level = floor(rest/weight)*supply
    let rest = rest - floor(rest/weight)*weight
    alter vd$&bit dc = $&level
    let weight = weight/2
    let bit = bit - 1
  end
  let width = 0.5*clockperiod - 60e-12
  alter @vref[pulse] = [ 0 $&supply 200p 60p 60p $&width $&clockperiod ]
  let stop = 200e-12 + 4.5*clockperiod + 2e-9
  tran 10p $&stop 0 10p
  meas tran padrise4 when v(pad)=$&half rise=4
  meas tran padfall4 when v(pad)=$&half fall=4
  meas tran padrise5 when v(pad)=$&half rise=5
  meas tran padfall5 when v(pad)=$&half fall=5
  meas tran inrise4 when v(in)=$&half rise=4
  meas tran infall4 when v(in)=$&half fall=4
  meas tran inrise5 when v(in)=$&half rise=5
  meas tran infall5 when v(in)=$&half fall=5
  let rise4 = (inrise4 - padrise4)*1e12
  let fall4 = (infall4 - padfall4)*1e12
  let rise5 = (inrise5 - padrise5)*1e12
  let fall5 = (infall5 - padfall5)*1e12
  echo "edge $&code $&rise4 $&fall4 $&rise5 $&fall5" >> dcc_table.txt
  destroy all
  let index = index + 1
end
echo "swept $&index" >> dcc_table.txt

* DUTY HOST
* For each reference duty the code is bisected on the duty flop's own decisions, as the logic
* settles: a flop that reads P8 still high at the fourth P4 edge lowers the code, and one that
* reads it low keeps the code as the lower bound. The settled code is the highest that reads low,
* one side of the loop's dither. Each run also gives the duty of P1 to P8 on their third pulses.
let which = 0
while which < 3
  let refduty = refduties[which]
  let width = refduty*clockperiod - 60e-12
  let lower = 0
  let upper = 63
  let trial = 0
  while trial < 7
    if trial < 6
      let code = floor((lower + upper + 1)/2)
    else
      let code = lower
    end
    let rest = code
    let weight = 32
    let bit = 5
    while bit >= 0
      let level = floor(rest/weight)*supply
      let rest = rest - floor(rest/weight)*weight
      alter vd$&bit dc = $&level
      let weight = weight/2
      let bit = bit - 1
    end
    alter @vref[pulse] = [ 0 $&supply 200p 60p 60p $&width $&clockperiod ]
    let stop = 200e-12 + 4.1*clockperiod + 1.2e-9
    tran 10p $&stop 0 10p
    meas tran p4rise4 when v(p4)=$&half rise=4
    let sampleat = p4rise4 + 0.3*clockperiod
    meas tran decided find v(duty_high) at=$&sampleat
    let decision = 0
    if decided > half
      let decision = 1
    end
    let duties = vector(8)
    let tap = 1
    while tap <= 8
      meas tran taprise when v(p$&tap)=$&half rise=3
      meas tran tapfall when v(p$&tap)=$&half fall=3
      let slot = tap - 1
      let duties[slot] = (tapfall - taprise)/clockperiod
      let tap = tap + 1
    end
    let d1 = duties[0]
    let d2 = duties[1]
    let d3 = duties[2]
    let d4 = duties[3]
    let d5 = duties[4]
    let d6 = duties[5]
    let d7 = duties[6]
    let d8 = duties[7]
    if trial < 6
      echo "trial $&refduty $&code $&decision $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8" >> dcc_table.txt
      if decision = 1
        let upper = code - 1
      else
        let lower = code
      end
    else
      echo "settled $&refduty $&code $&decision $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8" >> dcc_table.txt
    end
    destroy all
    let trial = trial + 1
  end
  let which = which + 1
end
echo "done" >> dcc_table.txt
.endc
.end
