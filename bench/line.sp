mandl line and DAC, open loop, from single edges and on a running 400 MHz clock
.include ../spice/mandl_line.spice

.option method=trap klu
.param code=0 period=80n width=40n
.param b9={floor(code/512)} b8={floor(code/256)-2*floor(code/512)}
.param b7={floor(code/128)-2*floor(code/256)} b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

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
xdac coarse3 coarse2 coarse1 coarse0 fine5 fine4 fine3 fine2 fine1 fine0 iref vbn vbp vdd 0 mandl_dac
vc3 lc3 0 {vdd*b9}
vc2 lc2 0 {vdd*b8}
vc1 lc1 0 {vdd*b7}
vc0 lc0 0 {vdd*b6}
vf5 lf5 0 {vdd*b5}
vf4 lf4 0 {vdd*b4}
vf3 lf3 0 {vdd*b3}
vf2 lf2 0 {vdd*b2}
vf1 lf1 0 {vdd*b1}
vf0 lf0 0 {vdd*b0}
rc3 lc3 coarse3 1k
rc2 lc2 coarse2 1k
rc1 lc1 coarse1 1k
rc0 lc0 coarse0 1k
rf5 lf5 fine5 1k
rf4 lf4 fine4 1k
rf3 lf3 fine3 1k
rf2 lf2 fine2 1k
rf1 lf1 fine1 1k
rf0 lf0 fine0 1k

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
let retry = 0
let retrycode = 0
let previous = 25000

* BIAS STARTED
op
let iref_ua = i(viref)*1e6
echo "bias current $&iref_ua uA"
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
  if retry
    let next = retrycode
  end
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
* Each run ends soon after the edge it measures. A single edge is bounded by the delay of a code
* known to be slower (the previous code of the band sweep, or fine 0 of the band or the band
* below), and it is run again at full length if the edge does not come. The running clock is
* bounded by 1.3 times the single-edge delay at fine 0 of its band.
  if next >= 0
    let coarse = floor(next/64)
    let bound = 25000
    if coarse > 0
      if delay[64*(coarse - 1)] > 0
        if delay[64*(coarse - 1)] < 1e8
          let bound = delay[64*(coarse - 1)]
        end
      end
    end
    if delay[64*coarse] > 0
      if delay[64*coarse] < 1e8
        let bound = delay[64*coarse]
      end
    end
    if phase = 1
      if next - 64*coarse > 0
        let bound = previous
      end
    end
    alterparam code = $&next
    if mode = 1
      let stop = 0.8e-9 + 1.15e-12*bound
      if retry
        let stop = 30e-9
      end
      alterparam period = 80e-9
      alterparam width = 40e-9
    else
      let stop = 0.7e-9 + (settled - 0.4)*clockperiod + 1.3e-12*bound
      let pulsewidth = duty*clockperiod - 60e-12
      alterparam period = $&clockperiod
      alterparam width = $&pulsewidth
    end
    reset
    tran 10p $&stop 0 25p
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
        let previous = delay[next]
        let retry = 0
      else
        if retry
          let delay[next] = 1e9
          let missing = missing + 1
          let retry = 0
          echo "no edge at code $&next"
        else
          let retry = 1
          let retrycode = next
        end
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
