mandl_retime clock-to-output and setup testbench

.param period=10n edge=80p start=2n
.param lead=1000 rising=1
.param d_from={rising ? 0 : vdd}
.param d_to={rising ? vdd : 0}

* SUPPLY
Vdd vdd 0 {vdd}

* DRIVERS
* clk_logic and d come from pulse sources behind 1 kOhm and an inverter pair. The d pair ends in
* the bank flop's own output inverter, so d has the edge that the bank gives it. Setup is read from
* the edges at the pins.
.subckt bench_driver in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends

.subckt bench_flop_output in out vdd vss
XP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XN1 mid in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84
XP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84
XN2 out mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends

Vclk clk_source 0 pulse(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Rclk clk_source clk_in 1k
Xclk_driver clk_in clk vdd 0 bench_driver

* d holds d_from at the first clk edge and moves to d_to lead ps before
* the second
Vd d_source 0 pulse({d_from} {d_to} {start+period-lead*1p} {edge} {edge} {2*period} {4*period})
Rd d_source d_in 1k
Xd_driver d_in d vdd 0 bench_flop_output

* DEVICE UNDER TEST
Vclk_meter clk clk_pin 0
Vd_meter d d_pin 0
Xretime d_pin clk_pin q vdd 0 mandl_retime

* NEXT STAGE
* a standard-cell input and its wire
Cload q 0 3f
XPload load_out q vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XNload load_out q 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65

* OPERATING POINT
* With clk low the drivers sit at the rails and the flop's first stages follow d_from. Its output
* node is dynamic and was left at mid-rail at ff, so it starts holding d_from at q, as after an
* earlier edge. ngspice drops a nodeset on a missing net with no error, so the list nodesets holds
* them for the read-back after the first run.
.nodeset v(clk_in)=0 v(xclk_driver.mid)={vdd} v(clk)=0 v(clk_pin)=0
.nodeset v(d_in)={d_from} v(xd_driver.mid)={vdd-d_from} v(d)={d_from} v(d_pin)={d_from}
.nodeset v(xretime.x)={vdd-d_from} v(xretime.y)={vdd} v(xretime.qb)={vdd-d_from} v(q)={d_from} v(load_out)={vdd-d_from}

.option method=trap
.tran 1p 13n 0 5p

.control
set nodesets = ( clk_in xclk_driver.mid clk clk_pin d_in xd_driver.mid d d_pin
+ xretime.x xretime.y xretime.qb q load_out )
set noaskquit

* NOMINAL CAPTURE AND INPUT CAPACITANCE
* d settles 1 ns ahead of the second clk edge. The q level is checked
* after the first edge and just before the third.
set worst_delay = 0
foreach direction 1 0
  alterparam rising = $direction
  alterparam lead = 1000
  reset
  tran 1p 21.9n 0 5p
  foreach node $nodesets
    let found = v($node)
  end
  let q_first = -1000
  let q_held = -1000
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  meas tran clk_edge when v(clk_pin)=half rise=2
  meas tran q_first find v(q) at=11n
  meas tran q_held find v(q) at=21.9n
  if q_first < -999 | q_held < -999
    echo "error: no q in the capture run"
    quit 1
  end
  if $direction = 1
    meas tran q_edge when v(q)=half rise=1 from=11n
    meas tran clk_charge integ i(vclk_meter) from=11.9n to=12.6n
    meas tran d_charge integ i(vd_meter) from=10.9n to=11.6n
    let clk_cap_ff = clk_charge/supply*1e15
    let d_cap_ff = d_charge/supply*1e15
    echo "clk_cap_ff = $&clk_cap_ff"
    echo "d_cap_ff = $&d_cap_ff"
    let q_first = supply - q_first
  else
    meas tran q_edge when v(q)=half fall=1 from=11n
    let q_held = supply - q_held
  end
  if q_first < 0.9*supply
    echo "error: q did not capture d at the first edge"
    quit 1
  end
  if q_held < 0.9*supply
    echo "error: q did not capture and hold d at the second edge"
    quit 1
  end
  let delay = (q_edge - clk_edge)*1e12
  let check_time = clk_edge + 1.1*(q_edge - clk_edge)
  if $direction = 1
    set check_rising = "$&check_time"
  else
    set check_falling = "$&check_time"
  end
  if delay > $worst_delay
    set worst_delay = "$&delay"
  end
end
echo "clk_to_q_ps = $worst_delay"

* SETUP SEARCH
* Bisection on the d lead for each direction. A capture passes when q has
* crossed half supply by 1.1 times its nominal clock-to-output delay. The
* setup time is then read at the pins in one more run on the passing side.
set worst_setup = -1000
foreach direction 1 0
  if $direction = 1
    set check = $check_rising
  else
    set check = $check_falling
  end
  set fail = -300
  set pass = 700
  repeat 12
    let middle = ($fail + $pass)/2
    set middle = "$&middle"
    alterparam rising = $direction
    alterparam lead = $middle
    reset
    run
    let q_read = -1000
    meas tran supply find v(vdd) at=1n
    meas tran q_read find v(q) at=$check
    if q_read < -999
      echo "error: no q at lead $middle ps"
      quit 1
    end
    if $direction = 0
      let q_read = supply - q_read
    end
    if q_read > supply/2
      set pass = $middle
    else
      set fail = $middle
    end
  end
  if $pass = 700
    echo "error: no capture inside the search range"
    quit 1
  end
  alterparam rising = $direction
  alterparam lead = $pass
  reset
  run
  let clk_edge = -1
  let d_edge = -1
  meas tran supply find v(vdd) at=1n
  let half = supply/2
  meas tran clk_edge when v(clk_pin)=half rise=2
  if $direction = 1
    meas tran d_edge when v(d_pin)=half rise=1
  else
    meas tran d_edge when v(d_pin)=half fall=1
  end
  if clk_edge < 0 | d_edge < 0
    echo "error: no clk or d edge at the pins at lead $pass ps"
    quit 1
  end
  let setup = (clk_edge - d_edge)*1e12
  if $direction = 1
    echo "setup_rise_ps = $&setup"
  else
    echo "setup_fall_ps = $&setup"
  end
  if setup > $worst_setup
    set worst_setup = "$&setup"
  end
end
echo "setup_ps = $worst_setup"

* SETUP MARGIN
* clk_logic rises at least 0.5 ns after the bank data changes
let margin = 500 - $worst_setup
echo "setup_margin_ps = $&margin"
.endc

.end
