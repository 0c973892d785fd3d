mandl_pd offset and clock-to-output testbench

.param period=2.5n edge=80p start=2n
.param skew=0 prior_high=1
.param d_delay={prior_high ? start-0.75*period+skew*1p : start+period+skew*1p}
.param d_repeat={prior_high ? 1.75*period : 2*period}

* SUPPLY
Vdd vdd 0 {vdd}

* DRIVERS
* Both inputs come from equal pulse sources behind 1 kOhm and an inverter
* pair. The pins still load the drivers a little differently, so the offset
* is read from the edges at the pins, not from the source skew.
.subckt bench_driver in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends

Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Rclk clk_source clk_in 1k
Xclk_driver clk_in clk vdd 0 bench_driver

* d is high for one period. With prior_high it is already high at the first
* clk edge, otherwise low, and it rises skew ps after the second clk edge.
* Pulse sources are used because PWL corners a fraction of a ps from the
* clk breakpoints stopped the transient with a time step too small.
Vd d_source 0 pulse(0 {vdd} {d_delay} {edge} {edge} {period-edge} {d_repeat})
Rd d_source d_in 1k
Xd_driver d_in d vdd 0 bench_driver

* DEVICE UNDER TEST
Vclk_meter clk clk_pin 0
Vd_meter d d_pin 0
Xpd d_pin clk_pin q vdd 0 mandl_pd

* NEXT STAGE
Xretime q 0 retime_q vdd 0 mandl_retime

.option method=trap
.tran 1p 5.1n 0 2p

.control
set noaskquit

* HOLD AND INPUT CAPACITANCE
* q must go high at the first edge, low at the second (d 100 ps late) and
* stay low through the third cycle.
alterparam prior_high=1
alterparam skew=100
reset
tran 1p 7.1n 0 2p
let q_held_high = -1000
let q_held_low = -1000
meas tran supply find v(vdd) at=1n
meas tran q_held_high find v(q) at=4.45n
meas tran q_held_low find v(q) at=6.95n
if q_held_high < -999 | q_held_low < -999
  echo "error: no q in the hold run"
  quit 1
end
meas tran clk_charge integ i(vclk_meter) from=1.9n to=2.6n
meas tran d_charge integ i(vd_meter) from=0.15n to=0.85n
let clk_cap_ff = clk_charge/supply*1e15
let d_cap_ff = d_charge/supply*1e15
if q_held_high < 0.9*supply
  echo "error: q did not go high and hold with d high at the edge"
  quit 1
end
if q_held_low > 0.1*supply
  echo "error: q did not go low and hold with d 100 ps late"
  quit 1
end
echo "clk_cap_ff = $&clk_cap_ff"
echo "d_cap_ff = $&d_cap_ff"

* OFFSET SEARCH
* Bisection on the skew of the d edge at the second clk edge, once after
* each earlier decision. q is read 550 ps after the edge, by which time it
* has resolved. Results are carried in shell variables because every run
* opens a new plot. Unequal pin loads and kickback move the pin skew away
* from the source skew by about 1 ps, so the offset adds the lag of d at the
* pins read in the last run, which is closest to the flip.
set worst = 0
foreach prior 0 1
  set early = -40
  set late = 40
  repeat 14
    let middle = ($early + $late)/2
    set middle = "$&middle"
    alterparam prior_high = $prior
    alterparam skew = $middle
    reset
    run
    let q_read = -1000
    let clk_edge = -1
    let d_edge = -1
    meas tran supply find v(vdd) at=1n
    meas tran q_read find v(q) at=5.05n
    let half = supply/2
    meas tran clk_edge when v(clk_pin)=half rise=2
    let window = clk_edge - 0.5e-9
    meas tran d_edge when v(d_pin)=half rise=1 from=$&window
    if q_read < -999
      echo "error: no q at skew $middle ps"
      quit 1
    end
    if clk_edge < 0 | d_edge < 0
      echo "error: no clk or d edge at the pins at skew $middle ps"
      quit 1
    end
    let lag = (d_edge - clk_edge)*1e12 - $middle
    set lag = "$&lag"
    if q_read > supply/2
      set early = $middle
    else
      set late = $middle
    end
  end
  let flip = ($early + $late)/2
  if abs(flip) > 39
    echo "error: no decision flip inside +-40 ps"
    quit 1
  end
  set flip = "$&flip"
  let offset = $flip + $lag
  set offset = "$&offset"
  if $prior = 0
    set flip_after_low = $flip
    set offset_after_low = $offset
  else
    set flip_after_high = $flip
    set offset_after_high = $offset
  end
  if abs($offset) > abs($worst)
    set worst = $offset
  end
end
echo "offset_after_low_ps = $offset_after_low"
echo "offset_after_high_ps = $offset_after_high"
echo "offset_ps = $worst"

* CLOCK TO OUTPUT
* Measured 20 ps and 1 ps either side of the flip, worst of q rising and
* q falling, from clk at the pin to q at half supply.
foreach margin 20 1
  let skew = $flip_after_low - $margin
  set skew = "$&skew"
  alterparam prior_high = 0
  alterparam skew = $skew
  reset
  run
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  meas tran clk_edge when v(clk_pin)=half rise=2
  meas tran q_rise when v(q)=half rise=1 from=4.4n
  let delay = (q_rise - clk_edge)*1e12
  set rise_delay = "$&delay"
  let skew = $flip_after_high + $margin
  set skew = "$&skew"
  alterparam prior_high = 1
  alterparam skew = $skew
  reset
  run
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  meas tran clk_edge when v(clk_pin)=half rise=2
  meas tran q_fall when v(q)=half fall=1 from=4.4n
  let delay = (q_fall - clk_edge)*1e12
  if $rise_delay > delay
    let delay = $rise_delay
  end
  if $margin > 1
    echo "clk_to_q_ps = $&delay"
  else
    echo "clk_to_q_near_ps = $&delay"
  end
end
.endc

.end
