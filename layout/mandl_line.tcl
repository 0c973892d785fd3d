# HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    port make
}

# Each device is its own subcell, centred on its origin, with no ring of its own.
proc device {name type params} {
    load $name
    set defaults [sky130::sky130_fd_pr__${type}_defaults]
    sky130::sky130_fd_pr__${type}_draw [dict merge $defaults {guard 0} $params]
}

# Guard ring on its centre line, contacted to first metal on the named sides
proc ring {kind x1 y1 x2 y2 sides} {
    if {$kind eq "n"} {
        set types {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    } else {
        set types {plus_diff_type psd plus_contact_type psc sub_type psub}
    }
    set params [dict merge $sky130::ruleset $types {full_metal 1}]
    foreach side $sides {
        dict set params via$side 100
    }
    box [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]] \
        [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]
    sky130::guard_ring [expr {$x2 - $x1}] [expr {$y2 - $y1}] $params
}

# DEVICES
# Gate contacts face the gap between the wells, so drains and sources leave the other way. The
# generator takes w per finger.
set starve_finger 6
device mandl_dev_pstarve pfet_01v8 [list w $starve_finger l 0.84 nf 2 topc 0 botc 1]
device mandl_dev_pswitch pfet_01v8 {w 2 l 0.15 topc 0 botc 1}
device mandl_dev_nswitch nfet_01v8 {w 2 l 0.15 topc 1 botc 0}
device mandl_dev_nstarve nfet_01v8 [list w $starve_finger l 0.84 nf 2 topc 1 botc 0]
device mandl_dev_pread pfet_01v8 {w 1.5 l 0.3 topc 0 botc 1}
device mandl_dev_nread nfet_01v8 {w 0.6 l 0.5 topc 1 botc 0}
device mandl_dev_pload pfet_01v8 {w 2 l 0.15 topc 0 botc 1}
device mandl_dev_nload nfet_01v8 {w 2 l 0.15 topc 1 botc 0}
device mandl_dev_nbuf1 nfet_01v8 {w 0.6 l 0.5 topc 0 botc 1}
device mandl_dev_pbuf1 pfet_01v8 {w 1.5 l 0.3 topc 1 botc 0}
device mandl_dev_nbuf2 nfet_01v8 {w 2 l 0.15 topc 0 botc 1}
device mandl_dev_pbuf2 pfet_01v8 {w 2 l 0.15 topc 1 botc 0}

# FLOORPLAN
# Cell rows run in y from the gap between the wells (y = 0): nwell ring sides at 0.9 and
# rail_top, substrate ring sides at -0.9 and -rail_top. The buffer row shares the -rail_top side
# and is mirrored. The starving devices grow away from the gap, with their gate contacts on the
# bias rails at 4.345 to 4.575 um either side.
set pitch 10.0
set track_io 0.5
set track_mid -0.5
set column_a 1.4
set column_reader 4.1
set column_load 5.5
set column_load_b 6.6
set column_b 7.8
set column_starve_a 1.6
set column_starve_b 8.5
set finger_step 1.1
set bias_low 4.345
set bias_high 4.575
set starve_y [expr {$bias_high + 0.025 + $starve_finger / 2.0}]
set switch_p_y 2.605
set switch_n_y -2.585
set rail_top [expr {$starve_y + $starve_finger / 2.0 + 0.7}]
set buffer_y [expr {-$rail_top - 4.4}]
set buffer_first 8.84
set buffer_second 10.34
set buffer_second_b 11.44
set cells 10
set buffers 9

# CELL
# One starved inverter: starving pair outside, switches at the gap, gate on first metal and
# drain on second metal across the gap. The pfet switch is two single-finger devices a finger
# step apart, sources outside and drains facing, since the kit's two-finger device at L 0.15 puts
# its gate contacts on both sides. The starving devices sit inside their switch columns,
# clear of the next cell's diffusion and of the ring at the row's end.
proc stage {c starve gate_track out_track} {
    global starve_y starve_finger switch_p_y switch_n_y rail_top finger_step
    set s [expr {$c + 0.22}]
    set s2 [expr {$s + $finger_step}]
    place mandl_dev_pstarve $starve $starve_y
    place mandl_dev_pswitch $s $switch_p_y
    place mandl_dev_pswitch $s2 $switch_p_y
    place mandl_dev_nswitch $s $switch_n_y
    place mandl_dev_nstarve $starve [expr {-$starve_y}]

    # starving sources to the rails
    foreach x [list [expr {$starve - 1.13}] [expr {$starve + 1.13}]] {
        rect m1 [expr {$x - 0.115}] [expr {$starve_y + $starve_finger / 2.0}] [expr {$x + 0.115}] $rail_top
        rect m1 [expr {$x - 0.115}] [expr {-$rail_top}] [expr {$x + 0.115}] [expr {-$starve_y - $starve_finger / 2.0}]
    }

    # starving drains over the bias rails, with a jog on second metal to the switch column
    set p [expr {$starve_y - $starve_finger / 2.0 + 0.36}]
    set n [expr {-$starve_y + $starve_finger / 2.0 - 0.335}]
    set left [expr {min($c, $starve) - 0.18}]
    set right [expr {max($c, $starve) + 0.18}]
    via1 $starve $p
    via1 $c [expr {$switch_p_y + 1.0}]
    rect m2 $left [expr {$p - 0.18}] $right [expr {$p + 0.18}]
    rect m2 [expr {$c - 0.15}] [expr {$switch_p_y + 1.0}] [expr {$c + 0.15}] $p
    via1 $starve $n
    via1 $c [expr {$switch_n_y - 0.975}]
    rect m2 $left [expr {$n - 0.18}] $right [expr {$n + 0.18}]
    rect m2 [expr {$c - 0.15}] $n [expr {$c + 0.15}] [expr {$switch_n_y - 0.975}]

    # second pfet finger: source on second metal, gate and drain on first metal
    set outer [expr {$s2 + 0.22}]
    via1 $outer [expr {$switch_p_y + 1.0}]
    rect m2 [expr {$c - 0.15}] [expr {$switch_p_y + 0.85}] $outer [expr {$switch_p_y + 1.15}]
    rect m1 [expr {$s - 0.145}] 1.35 [expr {$s2 + 0.145}] 1.58
    rect m1 [expr {$s + 0.21}] [expr {$switch_p_y - 0.115}] [expr {$s2 - 0.21}] [expr {$switch_p_y + 0.115}]

    # gate
    rect m1 [expr {$s - 0.145}] -1.35 [expr {$s + 0.145}] 1.35
    set g [expr {$c - 0.58}]
    rect m1 [expr {$g - 0.19}] [expr {$gate_track - 0.115}] [expr {$s + 0.145}] [expr {$gate_track + 0.115}]
    stack $g $gate_track

    # drain
    set d [expr {$c + 0.44}]
    via1 $d [expr {$switch_p_y - 0.64}]
    via1 $d [expr {$switch_n_y + 0.665}]
    rect m2 [expr {$d - 0.15}] [expr {$switch_n_y + 0.665}] [expr {$d + 0.15}] [expr {$switch_p_y - 0.64}]
    via2 $d $out_track
}

load mandl_cell
stage $column_a $column_starve_a $track_io $track_mid
stage $column_b $column_starve_b $track_mid $track_io

# in, mid and out tracks, and the tap down to the buffer
rect m3 0 [expr {$track_io - 0.19}] [expr {$column_a - 0.39}] [expr {$track_io + 0.19}]
rect m3 [expr {$column_a + 0.25}] [expr {$track_mid - 0.19}] [expr {$column_b - 0.39}] [expr {$track_mid + 0.19}]
rect m3 [expr {$column_b + 0.25}] [expr {$track_io - 0.19}] $pitch [expr {$track_io + 0.19}]
rect m3 [expr {$column_b + 0.25}] [expr {-$rail_top - 0.2}] [expr {$column_b + 0.63}] [expr {$track_io + 0.19}]

# Dummy reader, first stage
set c $column_reader
place mandl_dev_pread $c 2.355
place mandl_dev_nread $c -1.885
rect m1 [expr {$c - 0.145}] -1.35 [expr {$c + 0.145}] 1.35
rect m1 [expr {$c - 0.79}] [expr {$track_mid - 0.115}] [expr {$c + 0.145}] [expr {$track_mid + 0.115}]
stack [expr {$c - 0.6}] $track_mid
via1 [expr {$c - 0.295}] 3.105
rect m2 [expr {$c - 0.445}] 3.105 [expr {$c - 0.145}] [expr {$rail_top + 0.2}]
via1 [expr {$c - 0.395}] -2.16
rect m2 [expr {$c - 0.545}] [expr {-$rail_top - 0.2}] [expr {$c - 0.245}] -2.16
via1 [expr {$c + 0.295}] 1.965
via1 [expr {$c + 0.395}] -1.92
rect m2 [expr {$c + 0.115}] -2.10 [expr {$c + 0.575}] 2.145
via1 [expr {$c + 0.6}] 0
rect m1 [expr {$c + 0.42}] -0.115 [expr {$column_load + 0.145}] 0.115

# Dummy reader, load with drains and sources tied
set c $column_load
place mandl_dev_pload $c $switch_p_y
place mandl_dev_pload $column_load_b $switch_p_y
place mandl_dev_nload $c -2.585
rect m1 [expr {$c - 0.145}] -1.35 [expr {$c + 0.145}] 1.35
rect m1 [expr {$c - 0.145}] 1.35 [expr {$column_load_b + 0.145}] 1.58
foreach x [list $c $column_load_b] {
    rect m1 [expr {$x - 0.335}] 3.425 [expr {$x + 0.335}] 3.785
    via1 $x 3.605
    rect m2 [expr {$x - 0.15}] 3.605 [expr {$x + 0.15}] [expr {$rail_top + 0.2}]
}
rect m1 [expr {$c - 0.335}] -3.74 [expr {$c + 0.335}] -3.38
via1 $c -3.56
rect m2 [expr {$c - 0.15}] [expr {-$rail_top - 0.2}] [expr {$c + 0.15}] -3.56

# BUFFER
# Mirrored in y: its substrate ring side at 4.4 is the cell row's at -rail_top.
load mandl_outbuf
set c $buffer_first
place mandl_dev_nbuf1 $c 1.885
place mandl_dev_pbuf1 $c -2.355
rect m1 [expr {$c - 0.145}] -1.35 [expr {$c + 0.145}] 1.35
rect m1 [expr {$c - 0.79}] [expr {$track_io - 0.115}] [expr {$c + 0.145}] [expr {$track_io + 0.115}]
stack [expr {$c - 0.6}] $track_io
rect m3 [expr {$c - 0.79}] $track_io [expr {$c - 0.41}] 4.4
rect m1 [expr {$c - 0.51}] 2.34 [expr {$c - 0.28}] 4.4
rect m1 [expr {$c - 0.41}] -4.4 [expr {$c - 0.18}] -3.285
via1 [expr {$c + 0.395}] 1.92
via1 [expr {$c + 0.295}] -1.965
rect m2 [expr {$c + 0.115}] -2.145 [expr {$c + 0.575}] 2.10
via1 [expr {$c + 0.6}] 0
rect m1 [expr {$c + 0.42}] -0.115 [expr {$buffer_second + 0.145}] 0.115

set c $buffer_second
place mandl_dev_nbuf2 $c 2.585
place mandl_dev_pbuf2 $c -2.605
place mandl_dev_pbuf2 $buffer_second_b -2.605
rect m1 [expr {$c - 0.145}] -1.35 [expr {$c + 0.145}] 1.35
rect m1 [expr {$c - 0.145}] -1.58 [expr {$buffer_second_b + 0.145}] -1.35
rect m1 [expr {$c - 0.335}] 3.74 [expr {$c - 0.105}] 4.4
rect m1 [expr {$c - 0.335}] -4.4 [expr {$c - 0.105}] -3.785
rect m1 [expr {$buffer_second_b + 0.105}] -4.4 [expr {$buffer_second_b + 0.335}] -3.785
rect m1 [expr {$c + 0.105}] -2.145 [expr {$buffer_second_b - 0.105}] -1.785
via1 [expr {$c + 0.22}] 1.92
via1 [expr {$c + 0.5}] -1.965
rect m2 [expr {$c + 0.04}] -2.145 [expr {$c + 0.68}] 2.10
via2 [expr {$c + 0.36}] $track_mid
rect m3 [expr {$c + 0.17}] -5.4 [expr {$c + 0.55}] $track_mid

# LINE
load mandl_line
for {set i 0} {$i < $cells} {incr i} {
    place mandl_cell [expr {$i * $pitch}] 0
}
for {set i 0} {$i < $buffers} {incr i} {
    place mandl_outbuf [expr {$i * $pitch}] $buffer_y
}

# bias rails along the row through the starving gate contacts
set row_end [expr {$cells * $pitch}]
rect m1 0 $bias_low $row_end $bias_high
rect m1 0 [expr {-$bias_high}] $row_end [expr {-$bias_low}]

# rings
set left -0.3
set right [expr {$cells * $pitch + 0.3}]
set buffer_bottom [expr {$buffer_y - 4.4}]
ring n $left 0.9 $right $rail_top gt
ring p $left [expr {-$rail_top}] $right -0.9 gb
ring p $left [expr {$buffer_y + 0.9}] $right [expr {-$rail_top}] gt
ring n $left $buffer_bottom $right [expr {$buffer_y - 0.9}] gb

# supply rails on the contacted ring sides
set strap [expr {$right + 0.7}]
foreach y [list $rail_top [expr {-$rail_top}] $buffer_bottom] {
    rect m1 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$left - 0.2}] [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    rect via1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
}
foreach y [list $rail_top $buffer_bottom] {
    rect m2 $right [expr {$y - 0.2}] [expr {$strap + 1.0}] [expr {$y + 0.2}]
}
rect m2 $strap [expr {$buffer_bottom - 0.2}] [expr {$strap + 1.0}] [expr {$rail_top + 0.2}]

# PORTS
pin in m3 -2.0 [expr {$track_io - 0.19}] 0 [expr {$track_io + 0.19}]
pin vbp m1 -2.0 $bias_low 0 $bias_high
pin vbn m1 -2.0 [expr {-$bias_high}] 0 [expr {-$bias_low}]
pin vdd m2 [expr {$left - 0.2}] [expr {$rail_top - 0.2}] [expr {$left + 1.0}] [expr {$rail_top + 0.2}]
pin vss m2 [expr {$left - 0.2}] [expr {-$rail_top - 0.2}] [expr {$left + 1.0}] [expr {-$rail_top + 0.2}]
for {set i 0} {$i < $buffers} {incr i} {
    set x [expr {$i * $pitch + $buffer_second}]
    pin p$i m3 [expr {$x + 0.17}] [expr {$buffer_y - 5.4}] [expr {$x + 0.55}] [expr {$buffer_y - 5.0}]
}

file mkdir build/gds
gds write build/gds/mandl_line.gds
quit -noprompt
