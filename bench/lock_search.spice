* LOCK-CODE SEARCH
* The running-clock 400 MHz lock code of the line rig, searched as the loop would lock, and then
* the long run at that code. The deck sets last (the edges that every tap and the pad must make
* in the long run), longstop (its least length), longstep (its step cap), front (the time from the
* reference edge to P0) and searchtable (the file for the lock and clock lines) ahead of this
* block, and reads the long run's plot after it.
.control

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
let base = 50
let firstcoarse = 8
let firstcode = 64*firstcoarse + 32
let best = -1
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

* NODESETS READ BACK
foreach node $nodesets
  let found = v($node)
end
destroy all

* Phases: 1 one code in the middle of the range, 2 the search, which predicts the code and then
* checks the lock conditions on either side, 3 the long run at the lock code. Every run starts from
* the operating point at its own code, so the bias needs no settling time, and the line has settled
* by its third edge.
* The prediction takes 1/(D - 600 ps) as proportional to the DAC current in fine units (coarse
* weighs 24) counted from 50 units below code 0. That puts the first prediction from coarse 8 fine
* 32 within a few codes of the lock at tt and ff, and about a band low at ss. Two known codes of one
* band give that band its own slope.
while phase < 4

* NEXT CODE
  let next = -1
  if phase = 1
    if clockdelay[firstcode] < 0
      let next = firstcode
    else

      * A slow corner can lose the 400 MHz pulse in the line, so the code moves up three bands,
      * at most twice.
      if clockdelay[firstcode] > 1e8
        if firstcoarse < 14
          let firstcoarse = firstcoarse + 3
          let firstcode = 64*firstcoarse + 32
          let next = firstcode
        end
      end
    end
    if next < 0
      let first = clockdelay[firstcode]
      let phase = 2
      if first > 1e8
        let phase = 9
      end
      if first <= fixed
        let phase = 9
      end
      if phase = 9
        echo "error: no usable delay at the starting code ($&first ps)"
      else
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

* SEARCH
* The lock code is the loop's: its coarse code is the highest whose fine 32 is long, and its fine
* code the highest that is long in that band, long meaning a delay of at least the period. A long
* code bounds the band's lock fine code from below and a short one from above. Each step takes
* the prediction where it falls inside those bounds and their middle where it does not. A long
* code is checked first against fine 32 of the band above, since that run decides the band and is
* one of the lock conditions, and the last steps are the checks of fine+1 and, below fine 32, of
* fine 32 of its own band.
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

* Fine code from the band's two known codes closest to the period, from its one known code and the
* model's slope there, else from the estimate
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
      if closest >= 0
        let local = 1/((clockdelay[64*coarse + closest] - fixed)*(weight*coarse + closest + base))
      end
      if nextclosest >= 0
        let gap = 1/(clockdelay[64*coarse + closest] - fixed) - 1/(clockdelay[64*coarse + nextclosest] - fixed)
        if gap/(closest - nextclosest) > 0
          let local = gap/(closest - nextclosest)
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

* A band with no known code is entered from fine 32 of the band above, which decides the band and
* is one of the lock conditions. Its fine code is predicted again after that run.
      let entered = 1
      if deciding
        if closest < 0
          if coarse < 15
            let band = clockdelay[64*(coarse + 1) + 32]
            if band < 0
              let next = 64*(coarse + 1) + 32
              let deciding = 0
              let repredict = 1
            else
              if band >= target
                let coarse = coarse + 1
                let atleast = 0
                let atmost = 63
                let repredict = 1
                let entered = 0
              end
            end
          end
        end
      end

      let proceed = deciding*entered
      if proceed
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
            if checked
              if predicted > fine
                if atmost > fine
                  let fine = floor((fine + atmost + 1)/2)
                  if predicted <= atmost
                    let fine = predicted
                  end
                  let checked = 0
                end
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
* code, wherever it has moved), plus front for the blocks ahead of P0. Search
* runs take steps of up to 25 ps, as the line bench does, so that both decide the lock code alike.
* The long run ends after the P8 fall numbered last, and no earlier than longstop.
    let reach = 1.3*target
    if phase = 1
      let reach = 4500
    end
    let stop = front + (settled - 1)*clockperiod + 1e-12*reach
    if mode = 3
      let stop = front + (last - 0.5)*clockperiod + 1.15e-12*lockdelay
      if stop < longstop
        let stop = longstop
      end
    end
    let pulsewidth = 0.5*clockperiod - 60e-12
    alter @vref[pulse] = [ 0 $&supply 200p 60p 60p $&pulsewidth $&clockperiod ]
    let largest = 25e-12
    if mode = 3
      let largest = longstep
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
        let closer = 0
        if clockdelay[next] > fixed
          let closer = 1
        end
        if best >= 0
          if abs(clockdelay[best] - target) <= abs(clockdelay[next] - target)
            let closer = 0
          end
        end
        if closer
          let best = next
          let units = weight*floor(next/64) + runfine
          let slope = 1/((clockdelay[next] - fixed)*(units + base))
          let estimate = units + (1/(target - fixed) - 1/(clockdelay[next] - fixed))/slope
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
* Every tap and the pad must make last rising and last falling edges. The plot is kept for the deck.
    if mode = 3
      let index = 0
      while index < 10
        if counts[index] < last
          let phase = 9
        end
        if counts[index + 10] < last
          let phase = 9
        end
        let index = index + 1
      end
      if phase = 9
        echo "error: an edge is missing in the long run at code $&next"
      end
    else
      destroy all
    end
  end

end

* SEARCH TABLE
if phase = 9
  quit 1
end
echo "lock $&lockcoarse $&lockfine" > $searchtable
let index = 0
while index < runs
  let code = order[index]
  let coarse = floor(code/64)
  let fine = code - 64*coarse
  let known = clockdelay[code]
  if known > 1e8
    echo "clock $&coarse $&fine missing" >> $searchtable
  else
    * echo keeps six digits, so a delay within 0.005 ps of the period would print as the period
    * itself. The offset from the period carries the sign that the search decided on.
    let offset = known - target
    echo "clock $&coarse $&fine $&known $&offset" >> $searchtable
  end
  let index = index + 1
end
.endc
