mandl_pd detector, matched clock buffers and bank sample point at 400 MHz

.param period=2.5n edge=120p start=1.5n
.param skew=0 prior_high=1
.param d_delay={prior_high ? start-period/4+skew*1p : start+period+skew*1p}
.param d_repeat={prior_high ? 1.25*period : 2*period}

* SUPPLY
Vdd vdd 0 {vdd}

* TAP SOURCES
* P0 and P8 start as line cell edges. P8 is high for half a period. With prior_high it is already
* high at the first P0 edge, otherwise low, and it rises skew ps after the second P0 edge. Pulse
* sources are used because PWL corners a fraction of a ps from the clock breakpoints stopped the
* transient with a time step too small.
Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vd d_source 0 pulse(0 {vdd} {d_delay} {edge} {edge} {period/2-edge} {d_repeat})

.include bench/detector_rig.spice

* The runs end before P8 falls, because a source edge across the last time point stopped ngspice
* with a time step too small.
.option method=trap
.tran 1p 5.2n 0 10p

.control
set noaskquit

* HOLD AND INPUT CAPACITANCE
* q must go high at the first edge, low at the second (P8 150 ps late) and stay low through the
* third cycle.
alterparam prior_high=1
alterparam skew=150
reset
tran 1p 6.48n 0 10p
foreach node $nodesets
  let found = v($node)
end
let q_held_high = -1000
let q_held_low = -1000
meas tran supply find v(vdd) at=1n
meas tran q_held_high find v(pd_q) at=3.95n
meas tran q_held_low find v(pd_q) at=6.45n
if q_held_high < -999 | q_held_low < -999
  echo "error: no q in the hold run"
  quit 1
end
meas tran clk_charge integ i(vclk_meter) from=1.4n to=2.4n
meas tran d_charge integ i(vd_meter) from=0.9n to=2.2n
let clk_cap_ff = clk_charge/supply*1e15
let d_cap_ff = d_charge/supply*1e15
if q_held_high < 0.9*supply
  echo "error: q did not go high and hold with P8 high at the edge"
  quit 1
end
if q_held_low > 0.1*supply
  echo "error: q did not go low and hold with P8 150 ps late"
  quit 1
end
echo "clk_cap_ff = $&clk_cap_ff"
echo "d_cap_ff = $&d_cap_ff"

* OFFSET SEARCHES
* Bisection on the skew of the P8 source, once after each earlier decision, for the detector
* (pd_q against the P0 edge through its buffer) and for bank flop 8 (bank_q against the bank
* clock). q is read 1.1 ns after the second P0 edge, by which time both have resolved. Results are
* carried in shell variables because every run opens a new plot. The edges are read at the taps
* and at the detector pins in the last run of each search, which is the one closest to the flip.
set worst_detector = 0
set worst_skew = 0
set worst_tap = 0
set worst_bank = 0
foreach flop 1 0
  foreach prior 0 1
    if $flop = 1
      set early = -40
      set late = 40
    else
      set early = -200
      set late = 800
    end
    repeat 11
      let middle = ($early + $late)/2
      set middle = "$&middle"
      alterparam prior_high = $prior
      alterparam skew = $middle
      reset
      run
      let q_read = -1000
      let p0_edge = -1
      let p8_edge = -1
      let clk_edge = -1
      let d_edge = -1
      meas tran supply find v(vdd) at=1n
      if $flop = 1
        meas tran q_read find v(pd_q) at=5.1n
      else
        meas tran q_read find v(bank_q) at=5.1n
      end
      let half = supply/2
      meas tran p0_edge when v(p0)=half rise=2
      let window = p0_edge - 0.5e-9
      meas tran p8_edge when v(p8)=half rise=1 from=$&window
      meas tran clk_edge when v(clk_pin)=half rise=2
      let window = clk_edge - 0.5e-9
      meas tran d_edge when v(d_pin)=half rise=1 from=$&window
      if q_read < -999
        echo "error: no q at skew $middle ps"
        quit 1
      end
      if p0_edge < 0 | p8_edge < 0 | clk_edge < 0 | d_edge < 0
        echo "error: no P0 or P8 edge at the taps or the detector pins at skew $middle ps"
        quit 1
      end
      let tap_lag = (p8_edge - p0_edge)*1e12 - $middle
      let pin_lag = (d_edge - clk_edge)*1e12 - $middle
      set tap_lag = "$&tap_lag"
      set pin_lag = "$&pin_lag"
      if q_read > supply/2
        set early = $middle
      else
        set late = $middle
      end
    end
    let flip = ($early + $late)/2
    if $flop = 1
      if abs(flip) > 39
        echo "error: no detector decision flip inside +-40 ps"
        quit 1
      end
    else
      if flip < -195 | flip > 795
        echo "error: no bank decision flip inside -200 to 800 ps"
        quit 1
      end
    end
    set flip = "$&flip"
    let tap = $flip + $tap_lag
    let pin = $flip + $pin_lag
    let buffer_skew = pin - tap
    set tap = "$&tap"
    set pin = "$&pin"
    set buffer_skew = "$&buffer_skew"
    if $flop = 1
      if $prior = 0
        set flip_after_low = $flip
        echo "offset_after_low_ps = $pin"
      else
        set flip_after_high = $flip
        echo "offset_after_high_ps = $pin"
      end
      if abs($pin) > abs($worst_detector)
        set worst_detector = $pin
      end
      if abs($buffer_skew) > abs($worst_skew)
        set worst_skew = $buffer_skew
      end
      if abs($tap) > abs($worst_tap)
        set worst_tap = $tap
      end
    else
      if $prior = 0
        echo "bank_sample_after_low_ps = $tap"
      else
        echo "bank_sample_after_high_ps = $tap"
      end
      if abs($tap) > abs($worst_bank)
        set worst_bank = $tap
      end
    end
  end
end
echo "offset_ps = $worst_detector"
echo "buffer_skew_ps = $worst_skew"
echo "tap_offset_ps = $worst_tap"
echo "bank_sample_ps = $worst_bank"

* CLOCK TO OUTPUT
* Measured 20 ps and 1 ps either side of the detector flip, worst of q rising and q falling,
* from clk at the detector pin to q at half supply.
foreach margin 20 1
  let skew = $flip_after_low - $margin
  set skew = "$&skew"
  alterparam prior_high = 0
  alterparam skew = $skew
  reset
  run
  let clk_edge = -1
  let q_rise = -1
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  meas tran clk_edge when v(clk_pin)=half rise=2
  meas tran q_rise when v(pd_q)=half rise=1 from=3.9n
  if clk_edge < 0 | q_rise < 0
    echo "error: no rising q $margin ps before the flip"
    quit 1
  end
  let delay = (q_rise - clk_edge)*1e12
  set rise_delay = "$&delay"
  let skew = $flip_after_high + $margin
  set skew = "$&skew"
  alterparam prior_high = 1
  alterparam skew = $skew
  reset
  run
  let clk_edge = -1
  let q_fall = -1
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  meas tran clk_edge when v(clk_pin)=half rise=2
  meas tran q_fall when v(pd_q)=half fall=1 from=3.9n
  if clk_edge < 0 | q_fall < 0
    echo "error: no falling q $margin ps after the flip"
    quit 1
  end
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
