mandl strobe select at the running-clock 400 MHz lock code, through every select
.include ../spice/mandl_line.spice

.option method=trap klu

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* A running 400 MHz clock at 50% duty, set again from the supply before each run
vref src 0 pulse(0 {vdd} 200p 60p 60p 1.19n 2.5n)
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

* STROBE SELECT
* One lane's mux on P1 to P8 beside the readers that every tap carries, into the lane's 50 fF
xmux p8 p7 p6 p5 p4 p3 p2 p1 sel2 sel1 sel0 lane vdd 0 mandl_mux8
xclane lane 0 sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 MF=1

* SELECT PINS
* The PHY drives sel through 50 ohm with 100 ps edges. The bits change 30 ps apart, so the decode
* passes through other codes on the way, at moments that walk through the reference cycle by
* 0.21 T a change: 0 to 7 in turn, then 7 to 0 and 0 to 4.
vsel0 selpin0 0 pwl(0 0 11.130n 0 11.230n {vdd} 21.655n {vdd} 21.755n 0 32.180n 0 32.280n {vdd} 42.705n {vdd} 42.805n 0 53.230n 0 53.330n {vdd} 63.755n {vdd} 63.855n 0 74.280n 0 74.380n {vdd} 84.805n {vdd} 84.905n 0)
rsel0 selpin0 sel0 50
vsel1 selpin1 0 pwl(0 0 21.685n 0 21.785n {vdd} 42.735n {vdd} 42.835n 0 63.785n 0 63.885n {vdd} 84.835n {vdd} 84.935n 0)
rsel1 selpin1 sel1 50
vsel2 selpin2 0 pwl(0 0 42.765n 0 42.865n {vdd} 84.865n {vdd} 84.965n 0 95.390n 0 95.490n {vdd})
rsel2 selpin2 sel2 50

* DETECTOR BUFFERS
xbufclk p0 pd_clk vdd 0 mandl_clkbuf
xbufdata p8 pd_data vdd 0 mandl_clkbuf
xpd pd_data pd_clk pd_q vdd 0 mandl_pd
xbufbank pd_clk bank_clk vdd 0 mandl_clkbuf
xdummydata pd_data dummydata vdd 0 mandl_clkbuf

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
xdummy1 p1 dummy1 vdd 0 mandl_clkbuf
xdummy2 p2 dummy2 vdd 0 mandl_clkbuf
xdummy3 p3 dummy3 vdd 0 mandl_clkbuf
xdummy4 p4 dummy4 vdd 0 mandl_clkbuf
xdummy5 p5 dummy5 vdd 0 mandl_clkbuf
xdummy6 p6 dummy6 vdd 0 mandl_clkbuf
xdummy7 p7 dummy7 vdd 0 mandl_clkbuf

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

* OPERATING POINT
* With the reference low every node of the line, the tap buffers and the readers sits at a rail.
* The solver cannot find those levels from zero at ff and -40 C and falls back to a thousand
* iterations of gmin stepping on every run, so nodesets give them, and one state of each flop's
* output latch.
.nodeset v(pad)=0 v(in)=0 v(divclk)=0 v(clk_logic)=1.8
.nodeset v(xline.xd0.sp1)=1.8 v(xline.xd0.sn1)=0 v(xline.xd0.mid)=1.8 v(xline.xd0.dummy)=0 v(xline.xd0.sp2)=1.8 v(xline.xd0.sn2)=0 v(xline.tap0)=0
.nodeset v(xline.xc1.sp1)=1.8 v(xline.xc1.sn1)=0 v(xline.xc1.mid)=1.8 v(xline.xc1.dummy)=0 v(xline.xc1.sp2)=1.8 v(xline.xc1.sn2)=0 v(xline.tap1)=0
.nodeset v(xline.xc2.sp1)=1.8 v(xline.xc2.sn1)=0 v(xline.xc2.mid)=1.8 v(xline.xc2.dummy)=0 v(xline.xc2.sp2)=1.8 v(xline.xc2.sn2)=0 v(xline.tap2)=0
.nodeset v(xline.xc3.sp1)=1.8 v(xline.xc3.sn1)=0 v(xline.xc3.mid)=1.8 v(xline.xc3.dummy)=0 v(xline.xc3.sp2)=1.8 v(xline.xc3.sn2)=0 v(xline.tap3)=0
.nodeset v(xline.xc4.sp1)=1.8 v(xline.xc4.sn1)=0 v(xline.xc4.mid)=1.8 v(xline.xc4.dummy)=0 v(xline.xc4.sp2)=1.8 v(xline.xc4.sn2)=0 v(xline.tap4)=0
.nodeset v(xline.xc5.sp1)=1.8 v(xline.xc5.sn1)=0 v(xline.xc5.mid)=1.8 v(xline.xc5.dummy)=0 v(xline.xc5.sp2)=1.8 v(xline.xc5.sn2)=0 v(xline.tap5)=0
.nodeset v(xline.xc6.sp1)=1.8 v(xline.xc6.sn1)=0 v(xline.xc6.mid)=1.8 v(xline.xc6.dummy)=0 v(xline.xc6.sp2)=1.8 v(xline.xc6.sn2)=0 v(xline.tap6)=0
.nodeset v(xline.xc7.sp1)=1.8 v(xline.xc7.sn1)=0 v(xline.xc7.mid)=1.8 v(xline.xc7.dummy)=0 v(xline.xc7.sp2)=1.8 v(xline.xc7.sn2)=0 v(xline.tap7)=0
.nodeset v(xline.xc8.sp1)=1.8 v(xline.xc8.sn1)=0 v(xline.xc8.mid)=1.8 v(xline.xc8.dummy)=0 v(xline.xc8.sp2)=1.8 v(xline.xc8.sn2)=0 v(xline.tap8)=0
.nodeset v(xline.xd9.sp1)=1.8 v(xline.xd9.sn1)=0 v(xline.xd9.mid)=1.8 v(xline.xd9.dummy)=0 v(xline.xd9.sp2)=1.8 v(xline.xd9.sn2)=0 v(xline.tail)=0
.nodeset v(xline.xb0.mid)=1.8 v(p0)=0 v(s0)=0
.nodeset v(xline.xb1.mid)=1.8 v(p1)=0 v(s1)=0 v(dummy1)=0
.nodeset v(xline.xb2.mid)=1.8 v(p2)=0 v(s2)=0 v(dummy2)=0
.nodeset v(xline.xb3.mid)=1.8 v(p3)=0 v(s3)=0 v(dummy3)=0
.nodeset v(xline.xb4.mid)=1.8 v(p4)=0 v(s4)=0 v(dummy4)=0
.nodeset v(xline.xb5.mid)=1.8 v(p5)=0 v(s5)=0 v(dummy5)=0
.nodeset v(xline.xb6.mid)=1.8 v(p6)=0 v(s6)=0 v(dummy6)=0
.nodeset v(xline.xb7.mid)=1.8 v(p7)=0 v(s7)=0 v(dummy7)=0
.nodeset v(xline.xb8.mid)=1.8 v(p8)=0 v(s8)=0
.nodeset v(pd_clk)=0 v(pd_data)=0 v(bank_clk)=0 v(dummydata)=0
.nodeset v(xpd.held)=0 v(xpd.heldb)=1.8
.nodeset v(xsamp0.held)=0 v(xsamp0.heldb)=1.8 v(xsamp1.held)=0 v(xsamp1.heldb)=1.8
.nodeset v(xsamp2.held)=0 v(xsamp2.heldb)=1.8 v(xsamp3.held)=0 v(xsamp3.heldb)=1.8
.nodeset v(xsamp4.held)=0 v(xsamp4.heldb)=1.8 v(xsamp5.held)=0 v(xsamp5.heldb)=1.8
.nodeset v(xsamp6.held)=0 v(xsamp6.heldb)=1.8 v(xsamp7.held)=0 v(xsamp7.heldb)=1.8
.nodeset v(xsamp8.held)=0 v(xsamp8.heldb)=1.8
.nodeset v(lane)=0 v(xmux.outb)=1.8 v(xmux.node)=0 v(xmux.none)=1.8 v(xmux.any)=0 v(xmux.none_raw)=1.8
.nodeset v(xmux.any_low)=0 v(xmux.any_high)=0 v(xmux.seln0)=1.8 v(xmux.seln1)=1.8 v(xmux.seln2)=1.8
.nodeset v(xmux.selp0)=0 v(xmux.selp1)=0 v(xmux.selp2)=0 v(xmux.rb1)=0
.nodeset v(xmux.pb1)=1.8 v(xmux.pt1)=0 v(xmux.en1)=0 v(xmux.enb1)=1.8 v(xmux.slave1)=0 v(xmux.slaveb1)=1.8 v(xmux.masterb1)=0 v(xmux.master1)=1.8
.nodeset v(xmux.pb2)=1.8 v(xmux.pt2)=0 v(xmux.en2)=0 v(xmux.enb2)=1.8 v(xmux.slave2)=0 v(xmux.slaveb2)=1.8 v(xmux.masterb2)=0 v(xmux.master2)=1.8 v(xmux.rb2)=1.8
.nodeset v(xmux.pb3)=1.8 v(xmux.pt3)=0 v(xmux.en3)=0 v(xmux.enb3)=1.8 v(xmux.slave3)=0 v(xmux.slaveb3)=1.8 v(xmux.masterb3)=0 v(xmux.master3)=1.8 v(xmux.rb3)=1.8
.nodeset v(xmux.pb4)=1.8 v(xmux.pt4)=0 v(xmux.en4)=0 v(xmux.enb4)=1.8 v(xmux.slave4)=0 v(xmux.slaveb4)=1.8 v(xmux.masterb4)=0 v(xmux.master4)=1.8 v(xmux.rb4)=1.8
.nodeset v(xmux.pb5)=1.8 v(xmux.pt5)=0 v(xmux.en5)=0 v(xmux.enb5)=1.8 v(xmux.slave5)=0 v(xmux.slaveb5)=1.8 v(xmux.masterb5)=0 v(xmux.master5)=1.8 v(xmux.rb5)=1.8
.nodeset v(xmux.pb6)=1.8 v(xmux.pt6)=0 v(xmux.en6)=0 v(xmux.enb6)=1.8 v(xmux.slave6)=0 v(xmux.slaveb6)=1.8 v(xmux.masterb6)=0 v(xmux.master6)=1.8 v(xmux.rb6)=1.8
.nodeset v(xmux.pb7)=1.8 v(xmux.pt7)=0 v(xmux.en7)=0 v(xmux.enb7)=1.8 v(xmux.slave7)=0 v(xmux.slaveb7)=1.8 v(xmux.masterb7)=0 v(xmux.master7)=1.8 v(xmux.rb7)=1.8
.nodeset v(xmux.pb8)=1.8 v(xmux.pt8)=0 v(xmux.en8)=0 v(xmux.enb8)=1.8 v(xmux.slave8)=0 v(xmux.slaveb8)=1.8 v(xmux.masterb8)=0 v(xmux.master8)=1.8 v(xmux.rb8)=1.8

* BIAS
ven en_level 0 {vdd}
ren en_level en 1k
xbias en iref_bias vdd 0 mandl_bias
viref iref iref_bias 0

.control
set noaskquit
echo "incomplete run" > mux_search.txt
echo "incomplete run" > mux_waves.txt

* STATE
* Running-clock delays from P0 to P8 are kept in ps by code (64*coarse + fine). Unknown is -1
* and a lost edge 1e9, which the search takes as a long line.
let clockdelay = vector(1024)*0 - 1
let order = vector(24)*0 - 1
let runs = 0
let runlimit = 12
let decisions = 0
let target = 2500
let clockperiod = 2.5e-9
let fixed = 600
let weight = 24
let settled = 3
let before = 2
let counts = vector(20)*0
let longstop = 106e-9
let longedges = 36
let firstcoarse = 3
let firstcode = 64*firstcoarse + 48
let secondcode = firstcode + 64*3
let phase = 1
let next = -1
let mode = 2
let coarse = 0
let fine = 0
let atleast = 0
let atmost = 63
let repredict = 0
let estimate = 0
let slope = 0
let lockcoarse = -1
let lockfine = -1
let lockdelay = 0
let supply = 0

* BIAS STARTED
op
let iref_ua = i(viref)*1e6
echo "bias current $&iref_ua uA"
let supply = @vdd[dc]
if iref_ua < 5
  echo "error: the bias has not started"
  let phase = 9
end
destroy all

* Phases: 1 two codes three bands apart give the slope of 1/(D - 600 ps) against the DAC current
* in fine units (coarse weighs 24), 2 the search, which predicts the code from that slope and the
* known codes of the band closest to the period and then checks the lock conditions on either side,
* 3 the long run at the lock code. Every run starts from the operating point at its own code, so
* the bias needs no settling time, and the line has settled by its third edge.
while phase < 4

* NEXT CODE
  let next = -1
  if phase = 1
    if clockdelay[firstcode] < 0
      let next = firstcode
    else
      if clockdelay[secondcode] < 0
        let next = secondcode
      end
    end
    if next < 0
      let first = clockdelay[firstcode]
      let second = clockdelay[secondcode]

      * A slow corner can lose the 400 MHz pulse in the line at the lower code, so both codes
      * move up three bands, at most twice.
      if first > 1e8
        if second < 1e8
          if firstcoarse < 9
            let firstcoarse = firstcoarse + 3
            let firstcode = secondcode
            let secondcode = firstcode + 64*3
            let next = secondcode
          end
        end
      end
    end
    if next < 0
      let first = clockdelay[firstcode]
      let second = clockdelay[secondcode]
      let phase = 2
      if first > 1e8
        let phase = 9
      end
      if second > 1e8
        let phase = 9
      end
      if first <= fixed
        let phase = 9
      end
      if second <= fixed
        let phase = 9
      end
      if phase = 9
        echo "error: no usable delay at the two starting codes ($&first and $&second ps)"
      else
        let slope = (1/(second - fixed) - 1/(first - fixed))/(3*weight)
        if slope <= 0
          echo "error: the line is not shorter at the higher starting code"
          let phase = 9
        else
          let estimate = firstcoarse*weight + 48 + (1/(target - fixed) - 1/(first - fixed))/slope
          let coarse = floor((estimate - 32)/weight)
          if coarse < 0
            let coarse = 0
          end
          if coarse > 15
            let coarse = 15
          end
          let atleast = 0
          let atmost = 63
          let repredict = 1
        end
      end
    end
  end

* SEARCH
* The lock code is the loop's: its coarse code is the highest whose fine 32 is long, and its fine
* code the highest that is long in that band, long meaning a delay of at least the period. A long
* code bounds the band's lock fine code from below and a short one from above. Each step takes
* the prediction where it falls inside those bounds and their middle where it does not, and the
* last steps are the checks of fine+1 and of the bands either side.
  if phase = 2
    let deciding = 1
    while deciding
      let decisions = decisions + 1
      if decisions > 200
        echo "error: the search did not settle"
        let phase = 9
        let deciding = 0
      end
      if atleast > atmost
        echo "error: no fine code of coarse $&coarse is long with the next one short"
        let phase = 9
        let deciding = 0
      end

* Fine code from the band's two known codes closest to the period, else from the estimate
      let closest = -1
      let nextclosest = -1
      let f = 0
      while f < 64
        let known = clockdelay[64*coarse + f]
        if known > 0
          if known < 1e8
            if closest < 0
              let closest = f
            else
              if abs(known - target) < abs(clockdelay[64*coarse + closest] - target)
                let nextclosest = closest
                let closest = f
              else
                if nextclosest < 0
                  let nextclosest = f
                else
                  if abs(known - target) < abs(clockdelay[64*coarse + nextclosest] - target)
                    let nextclosest = f
                  end
                end
              end
            end
          end
        end
        let f = f + 1
      end
      let local = slope
      if nextclosest >= 0
        let gap = 1/(clockdelay[64*coarse + closest] - fixed) - 1/(clockdelay[64*coarse + nextclosest] - fixed)
        let local = gap/(closest - nextclosest)
        if local <= 0
          let local = slope
        end
      end
      if closest >= 0
        let predicted = floor(closest + (1/(target - fixed) - 1/(clockdelay[64*coarse + closest] - fixed))/local)
      else
        let predicted = floor(estimate - weight*coarse)
      end
      if repredict
        let fine = floor((atleast + atmost)/2)
        if predicted >= atleast
          if predicted <= atmost
            let fine = predicted
          end
        end
        let repredict = 0
      end

      if deciding
        let code = 64*coarse + fine
        let known = clockdelay[code]
        if known < 0
          let next = code
          let deciding = 0
        else
          if known < target
            let lower = 0
            if coarse > 0
              if fine <= 32
                let lower = 1
              end
            end
            if lower
              let coarse = coarse - 1
              let atleast = 0
              let atmost = 63
              let repredict = 1
            else
              if fine > 0
                let atmost = fine - 1
                let repredict = 1
              else
                echo "error: the line is short of the period at code 0"
                let phase = 9
                let deciding = 0
              end
            end
          else
            let checked = 1
            let atleast = fine
            if predicted > fine
              if atmost > fine
                let fine = floor((fine + atmost + 1)/2)
                if predicted <= atmost
                  let fine = predicted
                end
                let checked = 0
              end
            end
            if checked
              if fine < 63
                let above = clockdelay[code + 1]
                if above < 0
                  let next = code + 1
                  let deciding = 0
                  let checked = 0
                else
                  if above >= target
                    let atleast = fine + 1
                    let repredict = 1
                    let checked = 0
                  end
                end
              end
            end
            if checked
              if coarse < 15
                let band = clockdelay[64*(coarse + 1) + 32]
                if band < 0
                  let next = 64*(coarse + 1) + 32
                  let deciding = 0
                  let checked = 0
                else
                  if band >= target
                    let coarse = coarse + 1
                    let atleast = 0
                    let atmost = 63
                    let repredict = 1
                    let checked = 0
                  end
                end
              else
                if fine = 63
                  echo "error: the line is long of the period at the top code"
                  let phase = 9
                  let deciding = 0
                  let checked = 0
                end
              end
            end
            if checked
              if coarse > 0
                if fine < 32
                  let band = clockdelay[64*coarse + 32]
                  if band < 0
                    let next = 64*coarse + 32
                    let deciding = 0
                    let checked = 0
                  else
                    if band < target
                      let coarse = coarse - 1
                      let atleast = 0
                      let atmost = 63
                      let repredict = 1
                      let checked = 0
                    end
                  end
                end
              end
            end
            if checked
              if known > 1e8
                echo "error: the lock code $&code lost its edge"
                let phase = 9
                let checked = 0
                let deciding = 0
              end
            end
            if checked
              let lockcoarse = coarse
              let lockfine = fine
              let lockdelay = known
              let phase = 3
              let deciding = 0
            end
          end
        end
      end
    end
    if next >= 0
      if runs >= runlimit
        echo "error: no lock code after $&runs search runs"
        let phase = 9
        let next = -1
      end
    end
  end

  if phase = 3
    if next < 0
      let next = 64*lockcoarse + lockfine
      let mode = 3
      let phase = 4
    end
  end

* CODE LEVELS
* Sources are altered in place, because a reset reloads the kit models.
  if next >= 0
    let rest = floor(next/64)
    let level = 0
    let weightbit = 8
    let bitindex = 3
    while bitindex >= 0
      let high = floor(rest/weightbit)
      let rest = rest - high*weightbit
      let level = high*supply
      alter vc$&bitindex dc = $&level
      let weightbit = weightbit/2
      let bitindex = bitindex - 1
    end
    let runfine = next - 64*floor(next/64)
    let unit = 1
    while unit <= 63
      let level = 0
      if unit <= runfine
        let level = supply
      end
      alter vu$&unit dc = $&level
      let unit = unit + 1
    end

* RUN LENGTH
* A search run ends once its third P8 edge has had 1.3 periods to arrive (4.5 ns at the starting
* codes, wherever they have moved), plus 0.8 ns for the input buffer and D0 ahead of P0, which
* is before the first select change at 11.1 ns. Search runs take steps of up to 25 ps, as the line
* bench does, so that both decide the lock code alike. The long run ends 4.21 periods after the
* last select change at 95.3 ns, with steps of up to 20 ps. In the spacing bench 25 ps moved the
* spacings by up to 0.7 ps against a 5 ps run, which is small beside the 25 ps spacing limit and
* the pulse widths, and 10 ps would double the time of this 106 ns run.
    let reach = 1.3*target
    if phase = 1
      let reach = 4500
    end
    let stop = 0.8e-9 + (settled - 1)*clockperiod + 1e-12*reach
    if mode = 3
      let stop = longstop
    end
    let pulsewidth = 0.5*clockperiod - 60e-12
    alter @vref[pulse] = [ 0 $&supply 200p 60p 60p $&pulsewidth $&clockperiod ]
    let largest = 25e-12
    if mode = 3
      let largest = 20e-12
    end
    tran 10p $&stop 0 $&largest
    let half = supply/2

* EDGE COUNTS
* Crossings of half the supply are counted first, so that no measure can fail and leave a stale
* value behind.
    let index = 0
    foreach node pad p0 p1 p2 p3 p4 p5 p6 p7 p8
      let level = v($node) - half
      let polarity = level/(abs(level) + 1e-9)
      let points = length(polarity)
      let change = polarity[1,points-1] - polarity[0,points-2]
      let counts[index] = floor(mean((change + abs(change))/4)*(points - 1) + 0.5)
      let slot = index + 10
      let counts[slot] = floor(mean((abs(change) - change)/4)*(points - 1) + 0.5)
      let index = index + 1
    end

* SEARCH RUN
* The delay is taken on the third edge and checked against the second, so that a pulse lost in
* the line shows as a lost edge rather than as a delay one period long. A lost edge means a delay
* of at least the run's reach, which moves the estimate on by as much, since a band with no
* delay known would otherwise be searched one code a run.
    if mode = 2
      let seen = 0
      if counts[1] >= settled
        if counts[9] >= settled
          let seen = 1
        end
      end
      if seen
        meas tran clockbefore trig v(p0) val=$&half rise=$&before targ v(p8) val=$&half rise=$&before
        meas tran clocklast trig v(p0) val=$&half rise=$&settled targ v(p8) val=$&half rise=$&settled
        if abs(clocklast - clockbefore) > clockperiod/4
          let seen = 0
        end
      end
      if seen
        let clockdelay[next] = clocklast*1e12
        if slope > 0
          let estimate = weight*floor(next/64) + runfine + (1/(target - fixed) - 1/(clockdelay[next] - fixed))/slope
        end
      else
        let clockdelay[next] = 1e9
        echo "no running-clock edge at code $&next"
        if slope > 0
          let bound = weight*floor(next/64) + runfine + (1/(target - fixed) - 1/(reach - fixed))/slope
          if bound > estimate
            let estimate = bound
          end
        end
      end
      let order[runs] = next
      let runs = runs + 1
    end

* LONG RUN
* The waveforms go to the post script, which measures every edge.
    if mode = 3
      let seen = 1
      let index = 0
      while index < 10
        if counts[index] < longedges
          let seen = 0
        end
        if counts[index + 10] < longedges
          let seen = 0
        end
        let index = index + 1
      end
      if seen
        set wr_singlescale
        set wr_vecnames
        option numdgt=7
        wrdata mux_waves.txt v(pad) v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(lane) v(sel0) v(sel1) v(sel2)
      else
        echo "error: an edge is missing in the long run at code $&next"
        let phase = 9
      end
    end
    destroy all
  end

end

* SEARCH TABLE
if phase = 9
  quit 1
end
echo "supply $&supply" > mux_search.txt
echo "lock $&lockcoarse $&lockfine" >> mux_search.txt
let index = 0
while index < runs
  let code = order[index]
  let coarse = floor(code/64)
  let fine = code - 64*coarse
  let known = clockdelay[code]
  if known > 1e8
    echo "clock $&coarse $&fine missing" >> mux_search.txt
  else
    echo "clock $&coarse $&fine $&known" >> mux_search.txt
  end
  let index = index + 1
end
echo "search runs: $&runs"
.endc
