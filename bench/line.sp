mandl line and DAC, open loop, single edges
.include ../spice/mandl_line.spice

.option method=trap
.param code=0
.param b9={floor(code/512)} b8={floor(code/256)-2*floor(code/512)}
.param b7={floor(code/128)-2*floor(code/256)} b6={floor(code/64)-2*floor(code/128)}
.param fine={code-64*floor(code/64)}

* SUPPLY
vdd vdd 0 {vdd}

* REFERENCE EDGE
vref src 0 pulse(0 {vdd} 200p 80p 80p 40n 80n)
rref src pad 50
xinbuf pad in vdd 0 mandl_inbuf
xdiv4 in clk_logic vdd 0 mandl_div4

* LINE AND TAP LOADS
xline in p0 p1 p2 p3 p4 p5 p6 p7 p8 vbn vbp vdd 0 mandl_line
cl0 p0 0 50f
cl1 p1 0 50f
cl2 p2 0 50f
cl3 p3 0 50f
cl4 p4 0 50f
cl5 p5 0 50f
cl6 p6 0 50f
cl7 p7 0 50f
cl8 p8 0 50f
xr0 p0 r0 vdd 0 mandl_outbuf
xr1 p1 r1 vdd 0 mandl_outbuf
xr2 p2 r2 vdd 0 mandl_outbuf
xr3 p3 r3 vdd 0 mandl_outbuf
xr4 p4 r4 vdd 0 mandl_outbuf
xr5 p5 r5 vdd 0 mandl_outbuf
xr6 p6 r6 vdd 0 mandl_outbuf
xr7 p7 r7 vdd 0 mandl_outbuf
xr8 p8 r8 vdd 0 mandl_outbuf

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

* Delays are kept in ps by code (64*coarse + fine). Unknown is -1, a missing edge 1e9.
let delay = vector(1024)*0 - 1
let missing = 0
let target = 2500
let bandfine = vector(4)
let bandfine[1] = 31
let bandfine[2] = 32
let bandfine[3] = 63
let phase = 1
let step = 0
let lockcoarse = 0
let lockfine = 0
let searched = 0

* BIAS STARTED
op
let iref_ua = i(viref)*1e6
echo "bias current $&iref_ua uA"
let stop_level = 0.9*v(vdd)
set stop_level = "$&stop_level"
if iref_ua < 5
  echo "error: the bias has not started, no delay table"
  let phase = 5
end
destroy all

while phase < 4

* NEXT CODE
  let next = -1
  if phase = 1
    let coarse = floor(step/4)
    let next = 64*coarse + bandfine[step - 4*coarse]
    let step = step + 1
    if step = 64
      let phase = 2
    end
  end
  if phase = 2
    if next < 0
      if searched = 0
        let bit = 8
        while bit >= 1
          if delay[64*(lockcoarse + bit) + 32] >= target
            let lockcoarse = lockcoarse + bit
          end
          let bit = bit/2
        end
        let lo = -1
        let hi = 64
        let searched = 1
      end
      let searching = 1
      while searching
        if hi - lo > 1
          let middle = floor((lo + hi)/2)
          let known = delay[64*lockcoarse + middle]
          if known < 0
            let next = 64*lockcoarse + middle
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
          let phase = 3
          let searching = 0
        end
      end
    end
  end
  if phase = 3
    if next < 0
      let first = lockfine - 3
      if first > 55
        let first = 55
      end
      if first < 0
        let first = 0
      end
      let f = first
      while f <= first + 8
        if delay[64*lockcoarse + f] < 0
          if next < 0
            let next = 64*lockcoarse + f
          end
        end
        let f = f + 1
      end
      if next < 0
        let phase = 4
      end
    end
  end

* SIMULATE ONE EDGE
* The run stops once p8 has risen past its measure level, which saves two thirds of each run. An
* edge that never comes runs to the end.
  if next >= 0
    alterparam code = $&next
    reset
    stop when v(p8) > $stop_level
    if next < 64
      tran 10p 25n
    else
      tran 10p 12n
    end
    delete all
    let half = v(vdd)[0]/2
    let seen = 0
    if v(p0)[0] < half
      if v(p8)[0] < half
        if vecmax(v(p0)) > half
          if vecmax(v(p8)) > half
            let seen = 1
          end
        end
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
    destroy all
  end

end

* DELAY TABLE
if phase = 5
  quit 1
end
echo "lock $&lockcoarse $&lockfine" > line_delays.txt
let k = 0
while k < 1024
  let known = delay[k]
  if known >= 0
    let coarse = floor(k/64)
    let f = k - 64*coarse
    if known > 1e8
      echo "code $&coarse $&f missing" >> line_delays.txt
    else
      echo "code $&coarse $&f $&known" >> line_delays.txt
    end
  end
  let k = k + 1
end
echo "missing edges: $&missing"
.endc
