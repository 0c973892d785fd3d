mandl_pd detector and matched clock buffers under mismatch at 400 MHz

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

* OFFSET SEARCH
* Bisection on the skew of the P8 source, once after each earlier decision, as in the pd bench.
* The edges are read at the taps and at the detector pins in the last run of each search, which is
* the one closest to the flip.
set worst_detector = 0
set worst_skew = 0
set worst_tap = 0
foreach prior 0 1
  set early = -40
  set late = 40
  repeat 11
    let middle = ($early + $late)/2
    set middle = "$&middle"
    alterparam prior_high = $prior
    alterparam skew = $middle
    reset
    run
    foreach node $nodesets
      let found = v($node)
    end
    let q_read = -1000
    let p0_edge = -1
    let p8_edge = -1
    let clk_edge = -1
    let d_edge = -1
    meas tran supply find v(vdd) at=1n
    meas tran q_read find v(pd_q) at=5.1n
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
  if abs(flip) > 39
    echo "error: no detector decision flip inside +-40 ps"
    quit 1
  end
  set flip = "$&flip"
  let tap = $flip + $tap_lag
  let pin = $flip + $pin_lag
  let buffer_skew = pin - tap
  set tap = "$&tap"
  set pin = "$&pin"
  set buffer_skew = "$&buffer_skew"
  if $prior = 0
    echo "offset_after_low_ps = $pin"
  else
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
end
echo "offset_ps = $worst_detector"
echo "buffer_skew_ps = $worst_skew"
echo "tap_offset_ps = $worst_tap"
.endc

.end
