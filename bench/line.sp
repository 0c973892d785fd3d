mandl line and DAC, open loop, single edges
.include ../spice/mandl_line.spice

.option method=trap
.param code=0
.param b9={floor(code/512)} b8={floor(code/256)-2*floor(code/512)}
.param b7={floor(code/128)-2*floor(code/256)} b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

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
  if next >= 0
    alterparam code = $&next
    reset
    if next < 64
      tran 10p 25n
    else
      tran 10p 12n
    end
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
