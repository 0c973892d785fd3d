mandl line and DAC, open loop, from single edges and on a running 400 MHz clock
.include ../spice/mandl_line.spice

.option method=trap klu

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE
* The control section sets the pulse: a single edge is the first rise of an 80 ns period, and the
* running clock has a 2.5 ns period with its duty set by the width.
vref src 0 pulse(0 {vdd} 200p 60p 60p 40n 80n)

.include bench/line_rig.spice
.include bench/line_nodesets.spice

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
let margin = 100
let clockperiod = 2.5e-9
let settled = 3
let before = 2
let after = 4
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
let supply = 0

* BIAS STARTED
op
let iref_ua = i(viref)*1e6
echo "bias current $&iref_ua uA"
let supply = @vdd[dc]
let stoplevel = 0.9*supply
set stoplevel = "$&stoplevel"
if iref_ua < 5
  echo "error: the bias has not started, no delay table"
  let phase = 9
end
foreach node $nodesets
  let found = v($node)
end
destroy all

* Phases: 1 band codes from single edges, 2 coarse search and 3 fine search on the running
* clock, 4 the fine codes within four of the lock, 5 the three duties at the lock code, 6 a
* single edge at the lock code. A search step whose code has a single-edge delay more than the
* margin (100 ps) from the period is decided from that delay without a run, because the running
* clock moves the delay by a few tens of ps. The figures script checks that premise.
while phase < 7

* NEXT CODE
  let next = -1
  if phase = 1
    let coarse = floor(step/4)
    let next = 64*coarse + bandfine[step - 4*coarse]
    let mode = 1
    let step = step + 1
    if step = 64
      let phase = 2
    end
  end
  if phase = 2
    if next < 0
      let searching = 1
      while searching
        if bit >= 1
          let trial = 64*(lockcoarse + bit) + 32
          let known = clockdelay[trial]
          if known < 0
            if abs(delay[trial] - target) > margin
              let known = delay[trial]
            end
          end
          if known < 0
            let next = trial
            let mode = 2
            let duty = 0.5
            let searching = 0
          else
            if known >= target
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
          let trial = 64*lockcoarse + middle
          let known = clockdelay[trial]
          if known < 0
            if delay[trial] >= 0
              if abs(delay[trial] - target) > margin
                let known = delay[trial]
              end
            end
          end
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
* runs to 30 ns. The running clock stops after its third edge (its third fall in a duty run) has
* had 1.15 times the single-edge delay of a slower code of the band to reach p8, plus 0.8 ns,
* which covers the input buffer and D0 ahead of p0. Single edges take steps of up to 50 ps. The
* running clock takes 25 ps, because its spacing and duty figures moved by over a picosecond at
* 40 ps against a 10 ps run.
  if next >= 0
    let coarse = floor(next/64)
    let fine = next - 64*coarse
    let bound = 25000
    let index = 0
    while index < 4
      if fine >= bandfine[index]
        let slot = 64*coarse + bandfine[index]
        let known = delay[slot]
        if known > 0
          if known < 1e8
            let bound = known
          end
        end
      end
      let index = index + 1
    end

* CODE LEVELS
* Sources are altered in place, because a reset reloads the kit models and costs more than most
* runs.
    let rest = coarse
    let weight = 8
    let bitindex = 3
    while bitindex >= 0
      let high = floor(rest/weight)
      let rest = rest - high*weight
      let level = high*supply
      alter vc$&bitindex dc = $&level
      let weight = weight/2
      let bitindex = bitindex - 1
    end
    let unit = 1
    while unit <= 63
      let level = 0
      if unit <= fine
        let level = supply
      end
      alter vu$&unit dc = $&level
      let unit = unit + 1
    end

    if mode = 1
      let stop = 30e-9
      let largest = 50e-12
      alter @vref[pulse] = [ 0 $&supply 200p 60p 60p 40n 80n ]
    else
      let stop = 0.8e-9 + (settled - 1)*clockperiod + 1.15e-12*bound
      if mode = 3
        let stop = stop + 0.6*clockperiod
      end
      if stop < (after - 1)*clockperiod + 0.5e-9
        let stop = (after - 1)*clockperiod + 0.5e-9
      end
      let largest = 25e-12
      let pulsewidth = duty*clockperiod - 60e-12
      alter @vref[pulse] = [ 0 $&supply 200p 60p 60p $&pulsewidth $&clockperiod ]
    end
    if mode = 1
      stop when v(p8) > $stoplevel
    end
    tran 10p $&stop 0 $&largest
    delete all
    let half = supply/2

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
* The delay is taken on the third edge, by which it has settled to within about a picosecond, and
* checked against the second, so that a pulse lost in the line shows as a missing edge rather than
* as a delay one period long.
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
      else
        let clockdelay[next] = 1e9
        let missing = missing + 1
        echo "no running-clock edge at code $&next"
      end
    end

* DUTY
* Every tap's third rise and fall are taken from the pad's third rise and fall.
    if mode = 3
      let run = dutyindex - 1
      let edgesok[run] = 1
      if counts[0] < after
        let edgesok[run] = 0
      end
      let index = 0
      while index < tapcount
        if counts[index] < settled
          let edgesok[run] = 0
        end
        if counts[index + 10] < settled
          let edgesok[run] = 0
        end
        let index = index + 1
      end
      if edgesok[run]
        meas tran padrise when v(pad)=$&half rise=$&settled
        meas tran padfall when v(pad)=$&half fall=$&settled
        meas tran padnext when v(pad)=$&half rise=$&after
        let slot = 10*run
        let rises[slot] = (padnext - padrise)*1e12
        let falls[slot] = (padfall - padrise)*1e12
        foreach node p0 p1 p2 p3 p4 p5 p6 p7 p8
          let slot = slot + 1
          meas tran taprise when v($node)=$&half rise=$&settled
          meas tran tapfall when v($node)=$&half fall=$&settled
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
