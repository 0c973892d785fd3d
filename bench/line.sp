mandl line and DAC, open loop, from single edges and on a running 400 MHz clock
.include ../spice/mandl_line.spice

.option method=trap klu
.param code=0 period=80n width=40n
.param b9={floor(code/512)} b8={floor(code/256)-2*floor(code/512)}
.param b7={floor(code/128)-2*floor(code/256)} b6={floor(code/64)-2*floor(code/128)}
.param fine={code-64*floor(code/64)}

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* A single edge is the first rise of an 80 ns period. The running clock has a 2.5 ns period and
* its duty is set by width, which counts from the start of the rise to the start of the fall.
vref src 0 pulse(0 {vdd} 200p 60p 60p {width} {period})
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

* The output latches of the flops are bistable at the operating point, so a nodeset picks one
* state to save the solver a search on every run.
.nodeset v(xpd.held)=0 v(xpd.heldb)=1.8
.nodeset v(xsamp0.held)=0 v(xsamp0.heldb)=1.8 v(xsamp1.held)=0 v(xsamp1.heldb)=1.8
.nodeset v(xsamp2.held)=0 v(xsamp2.heldb)=1.8 v(xsamp3.held)=0 v(xsamp3.heldb)=1.8
.nodeset v(xsamp4.held)=0 v(xsamp4.heldb)=1.8 v(xsamp5.held)=0 v(xsamp5.heldb)=1.8
.nodeset v(xsamp6.held)=0 v(xsamp6.heldb)=1.8 v(xsamp7.held)=0 v(xsamp7.heldb)=1.8
.nodeset v(xsamp8.held)=0 v(xsamp8.heldb)=1.8

* DUMMY CLOCK BUFFERS
xdummy1 p1 dummy1 vdd 0 mandl_clkbuf
xdummy2 p2 dummy2 vdd 0 mandl_clkbuf
xdummy3 p3 dummy3 vdd 0 mandl_clkbuf
xdummy4 p4 dummy4 vdd 0 mandl_clkbuf
xdummy5 p5 dummy5 vdd 0 mandl_clkbuf
xdummy6 p6 dummy6 vdd 0 mandl_clkbuf
xdummy7 p7 dummy7 vdd 0 mandl_clkbuf

* DAC AND CODE LEVELS
* The fine code reaches the DAC as a thermometer, unit k high for fine codes of k and above.
xdac coarse3 coarse2 coarse1 coarse0
+ unit63 unit62 unit61 unit60 unit59 unit58 unit57 unit56 unit55 unit54 unit53 unit52 unit51
+ unit50 unit49 unit48 unit47 unit46 unit45 unit44 unit43 unit42 unit41 unit40 unit39 unit38
+ unit37 unit36 unit35 unit34 unit33 unit32 unit31 unit30 unit29 unit28 unit27 unit26 unit25
+ unit24 unit23 unit22 unit21 unit20 unit19 unit18 unit17 unit16 unit15 unit14 unit13 unit12
+ unit11 unit10 unit9 unit8 unit7 unit6 unit5 unit4 unit3 unit2 unit1
+ iref vbn vbp vdd 0 mandl_dac
vc3 lc3 0 {vdd*b9}
vc2 lc2 0 {vdd*b8}
vc1 lc1 0 {vdd*b7}
vc0 lc0 0 {vdd*b6}
rc3 lc3 coarse3 1k
rc2 lc2 coarse2 1k
rc1 lc1 coarse1 1k
rc0 lc0 coarse0 1k
vu1 lu1 0 {fine >= 1 ? vdd : 0}
vu2 lu2 0 {fine >= 2 ? vdd : 0}
vu3 lu3 0 {fine >= 3 ? vdd : 0}
vu4 lu4 0 {fine >= 4 ? vdd : 0}
vu5 lu5 0 {fine >= 5 ? vdd : 0}
vu6 lu6 0 {fine >= 6 ? vdd : 0}
vu7 lu7 0 {fine >= 7 ? vdd : 0}
vu8 lu8 0 {fine >= 8 ? vdd : 0}
vu9 lu9 0 {fine >= 9 ? vdd : 0}
vu10 lu10 0 {fine >= 10 ? vdd : 0}
vu11 lu11 0 {fine >= 11 ? vdd : 0}
vu12 lu12 0 {fine >= 12 ? vdd : 0}
vu13 lu13 0 {fine >= 13 ? vdd : 0}
vu14 lu14 0 {fine >= 14 ? vdd : 0}
vu15 lu15 0 {fine >= 15 ? vdd : 0}
vu16 lu16 0 {fine >= 16 ? vdd : 0}
vu17 lu17 0 {fine >= 17 ? vdd : 0}
vu18 lu18 0 {fine >= 18 ? vdd : 0}
vu19 lu19 0 {fine >= 19 ? vdd : 0}
vu20 lu20 0 {fine >= 20 ? vdd : 0}
vu21 lu21 0 {fine >= 21 ? vdd : 0}
vu22 lu22 0 {fine >= 22 ? vdd : 0}
vu23 lu23 0 {fine >= 23 ? vdd : 0}
vu24 lu24 0 {fine >= 24 ? vdd : 0}
vu25 lu25 0 {fine >= 25 ? vdd : 0}
vu26 lu26 0 {fine >= 26 ? vdd : 0}
vu27 lu27 0 {fine >= 27 ? vdd : 0}
vu28 lu28 0 {fine >= 28 ? vdd : 0}
vu29 lu29 0 {fine >= 29 ? vdd : 0}
vu30 lu30 0 {fine >= 30 ? vdd : 0}
vu31 lu31 0 {fine >= 31 ? vdd : 0}
vu32 lu32 0 {fine >= 32 ? vdd : 0}
vu33 lu33 0 {fine >= 33 ? vdd : 0}
vu34 lu34 0 {fine >= 34 ? vdd : 0}
vu35 lu35 0 {fine >= 35 ? vdd : 0}
vu36 lu36 0 {fine >= 36 ? vdd : 0}
vu37 lu37 0 {fine >= 37 ? vdd : 0}
vu38 lu38 0 {fine >= 38 ? vdd : 0}
vu39 lu39 0 {fine >= 39 ? vdd : 0}
vu40 lu40 0 {fine >= 40 ? vdd : 0}
vu41 lu41 0 {fine >= 41 ? vdd : 0}
vu42 lu42 0 {fine >= 42 ? vdd : 0}
vu43 lu43 0 {fine >= 43 ? vdd : 0}
vu44 lu44 0 {fine >= 44 ? vdd : 0}
vu45 lu45 0 {fine >= 45 ? vdd : 0}
vu46 lu46 0 {fine >= 46 ? vdd : 0}
vu47 lu47 0 {fine >= 47 ? vdd : 0}
vu48 lu48 0 {fine >= 48 ? vdd : 0}
vu49 lu49 0 {fine >= 49 ? vdd : 0}
vu50 lu50 0 {fine >= 50 ? vdd : 0}
vu51 lu51 0 {fine >= 51 ? vdd : 0}
vu52 lu52 0 {fine >= 52 ? vdd : 0}
vu53 lu53 0 {fine >= 53 ? vdd : 0}
vu54 lu54 0 {fine >= 54 ? vdd : 0}
vu55 lu55 0 {fine >= 55 ? vdd : 0}
vu56 lu56 0 {fine >= 56 ? vdd : 0}
vu57 lu57 0 {fine >= 57 ? vdd : 0}
vu58 lu58 0 {fine >= 58 ? vdd : 0}
vu59 lu59 0 {fine >= 59 ? vdd : 0}
vu60 lu60 0 {fine >= 60 ? vdd : 0}
vu61 lu61 0 {fine >= 61 ? vdd : 0}
vu62 lu62 0 {fine >= 62 ? vdd : 0}
vu63 lu63 0 {fine >= 63 ? vdd : 0}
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

.control
set noaskquit
echo "incomplete run" > line_delays.txt

* STATE
* Delays are kept in ps by code (64*coarse + fine), from single edges and from the running clock.
* Unknown is -1 and a missing edge 1e9, which the searches take as a long line.
let delay = vector(1024)*0 - 1
let clockdelay = vector(1024)*0 - 1
let missing = 0
let target = 2500
let clockperiod = 2.5e-9
let settled = 5
let bandfine = vector(4)
let bandfine[1] = 31
let bandfine[2] = 32
let bandfine[3] = 63
let duties = vector(3)
let duties[0] = 0.4
let duties[1] = 0.5
let duties[2] = 0.6
let tapcount = 10
let rises = vector(30)*0
let falls = vector(30)*0
let counts = vector(20)*0
let edgesok = vector(3)*0
let phase = 1
let step = 0
let bit = 8
let lo = -1
let hi = 64
let lockcoarse = 0
let lockfine = 0
let dutyindex = 0
let mode = 0
let duty = 0.5
let next = -1
let stop = 0
let bound = 0
let seen = 0

* BIAS STARTED
op
let iref_ua = i(viref)*1e6
echo "bias current $&iref_ua uA"
let stoplevel = 0.9*v(vdd)
set stoplevel = "$&stoplevel"
if iref_ua < 5
  echo "error: the bias has not started, no delay table"
  let phase = 9
end
destroy all

* Phases: 1 band codes from single edges, 2 coarse search and 3 fine search on the running
* clock, 4 the fine codes within four of the lock, 5 the three duties at the lock code, 6 a
* single edge at the lock code.
while phase < 7

* NEXT CODE
  let next = -1
  if phase = 1
    if next < 0
      let coarse = floor(step/4)
      let next = 64*coarse + bandfine[step - 4*coarse]
      let mode = 1
      let step = step + 1
      if step = 64
        let phase = 2
      end
    end
  end
  if phase = 2
    if next < 0
      let searching = 1
      while searching
        if bit >= 1
          let trial = 64*(lockcoarse + bit) + 32
          if clockdelay[trial] < 0
            let next = trial
            let mode = 2
            let duty = 0.5
            let searching = 0
          else
            if clockdelay[trial] >= target
              let lockcoarse = lockcoarse + bit
            end
            let bit = floor(bit/2)
          end
        else
          let phase = 3
          let searching = 0
        end
      end
    end
  end
  if phase = 3
    if next < 0
      let searching = 1
      while searching
        if hi - lo > 1
          let middle = floor((lo + hi)/2)
          let known = clockdelay[64*lockcoarse + middle]
          if known < 0
            let next = 64*lockcoarse + middle
            let mode = 2
            let duty = 0.5
            let searching = 0
          else
            if known >= target
              let lo = middle
            else
              let hi = middle
            end
          end
        else
          let lockfine = lo
          if lockfine < 0
            let lockfine = 0
          end
          let phase = 4
          let searching = 0
        end
      end
    end
  end
  if phase = 4
    if next < 0
      let first = lockfine - 4
      if first > 55
        let first = 55
      end
      if first < 0
        let first = 0
      end
      let f = first
      while f <= first + 8
        if clockdelay[64*lockcoarse + f] < 0
          if next < 0
            let next = 64*lockcoarse + f
            let mode = 2
            let duty = 0.5
          end
        end
        let f = f + 1
      end
      if next < 0
        let phase = 5
      end
    end
  end
  if phase = 5
    if next < 0
      let next = 64*lockcoarse + lockfine
      let mode = 3
      let duty = duties[dutyindex]
      let dutyindex = dutyindex + 1
      if dutyindex = 3
        let phase = 6
      end
    end
  end
  if phase = 6
    if next < 0
      if delay[64*lockcoarse + lockfine] < 0
        let next = 64*lockcoarse + lockfine
        let mode = 1
      else
        let phase = 7
      end
    end
  end

* RUN LENGTH
* A single edge stops once p8 has risen past 90% of the supply, and an edge that never comes
* runs to 30 ns. The running clock runs past its fifth edge by 1.3 times the single-edge delay
* at fine 0 of its band, the slowest code of the band.
  if next >= 0
    let coarse = floor(next/64)
    let bound = 25000
    if delay[64*coarse] > 0
      if delay[64*coarse] < 1e8
        let bound = delay[64*coarse]
      end
    end
    alterparam code = $&next
    if mode = 1
      let stop = 30e-9
      alterparam period = 80e-9
      alterparam width = 40e-9
    else
      let stop = 0.7e-9 + (settled - 0.4)*clockperiod + 1.3e-12*bound
      let pulsewidth = duty*clockperiod - 60e-12
      alterparam period = $&clockperiod
      alterparam width = $&pulsewidth
    end
    reset
    if mode = 1
      stop when v(p8) > $stoplevel
    end
    tran 10p $&stop 0 25p
    delete all
    let half = v(vdd)[0]/2

* EDGE COUNTS
* Rising and falling crossings of half the supply are counted first, so that no measure can
* fail and leave a stale value behind.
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

* SINGLE EDGE
    if mode = 1
      let seen = 0
      if counts[1] = 1
        if counts[9] = 1
          let seen = 1
        end
      end
      if seen
        meas tran linedelay trig v(p0) val=$&half rise=1 targ v(p8) val=$&half rise=1
        let delay[next] = linedelay*1e12
      else
        let delay[next] = 1e9
        let missing = missing + 1
        echo "no edge at code $&next"
      end
    end

* RUNNING CLOCK
* The delay is taken on the fifth edge and checked against the fourth, so that a pulse lost in
* the line shows as a missing edge rather than as a delay one period long.
    if mode = 2
      let seen = 0
      if counts[1] >= settled
        if counts[9] >= settled
          let seen = 1
        end
      end
      if seen
        meas tran clockbefore trig v(p0) val=$&half rise=4 targ v(p8) val=$&half rise=4
        meas tran clocklast trig v(p0) val=$&half rise=5 targ v(p8) val=$&half rise=5
        if abs(clocklast - clockbefore) > clockperiod/4
          let seen = 0
        end
      end
      if seen
        let clockdelay[next] = clocklast*1e12
      else
        let clockdelay[next] = 1e9
        let missing = missing + 1
        echo "no running-clock edge at code $&next"
      end
    end

* DUTY
* Every tap's fifth rise and fall are taken from the pad's fifth rise and fall.
    if mode = 3
      let run = dutyindex - 1
      let edgesok[run] = 1
      let index = 0
      while index < tapcount
        if counts[index] < settled
          let edgesok[run] = 0
        end
        if counts[index + 10] < settled
          let edgesok[run] = 0
        end
        if counts[0] < settled + 1
          let edgesok[run] = 0
        end
        let index = index + 1
      end
      if edgesok[run]
        meas tran padrise when v(pad)=$&half rise=5
        meas tran padfall when v(pad)=$&half fall=5
        meas tran padnext when v(pad)=$&half rise=6
        let slot = 10*run
        let rises[slot] = (padnext - padrise)*1e12
        let falls[slot] = (padfall - padrise)*1e12
        foreach node p0 p1 p2 p3 p4 p5 p6 p7 p8
          let slot = slot + 1
          meas tran taprise when v($node)=$&half rise=5
          meas tran tapfall when v($node)=$&half fall=5
          let rises[slot] = (taprise - padrise)*1e12
          let falls[slot] = (tapfall - padfall)*1e12
        end
      else
        let missing = missing + 1
        echo "no edge in the duty run at code $&next"
      end
    end
    destroy all
  end

end

* DELAY TABLE
if phase = 9
  quit 1
end
echo "lock $&lockcoarse $&lockfine" > line_delays.txt
let k = 0
while k < 1024
  let coarse = floor(k/64)
  let f = k - 64*coarse
  let known = delay[k]
  if known >= 0
    if known > 1e8
      echo "code $&coarse $&f missing" >> line_delays.txt
    else
      echo "code $&coarse $&f $&known" >> line_delays.txt
    end
  end
  let known = clockdelay[k]
  if known >= 0
    if known > 1e8
      echo "clock $&coarse $&f missing" >> line_delays.txt
    else
      echo "clock $&coarse $&f $&known" >> line_delays.txt
    end
  end
  let k = k + 1
end
let run = 0
while run < 3
  let percent = 100*duties[run]
  if edgesok[run]
    let periodps = rises[10*run]
    let highps = falls[10*run]
    echo "duty $&percent $&periodps $&highps" >> line_delays.txt
    let index = 1
    while index < tapcount
      let tap = index - 1
      let riseps = rises[10*run + index]
      let fallps = falls[10*run + index]
      echo "tap $&percent $&tap $&riseps $&fallps" >> line_delays.txt
      let index = index + 1
    end
  else
    echo "duty $&percent missing" >> line_delays.txt
  end
  let run = run + 1
end
echo "missing edges: $&missing"
.endc
