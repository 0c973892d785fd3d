# HELPERS
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Metal pads are 0.03 um wider than the cut in y only, so that vias fit on strips 0.48 um apart.
# With li set, the via also lands on a strip that carries local interconnect alone.
proc via1 {x y {li 0}} {
    if {$li} {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc hwire {layer y x1 x2 half} {
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 half} {
    set bottom [expr {min($y1, $y2)}]
    set top [expr {max($y1, $y2)}]
    rect $layer [expr {$x - $half}] $bottom [expr {$x + $half}] $top
}

# Supply strips carried on first metal to a rail
proc strips {xs y1 y2} {
    foreach x $xs {
        vwire m1 $x $y1 $y2 0.115
    }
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

# Each device is its own subcell, centred on its origin, with no ring of its own. At L = 0.15 um
# the generator would put the gate contacts of alternate fingers on opposite sides, so those
# devices get all their contacts on one side (pad_y, the contact row) and one poly bar across
# them, since single pads 0.15 um apart break the poly spacing.
proc device {name type params {pad_y ""}} {
    load $name
    set defaults [sky130::sky130_fd_pr__${type}_defaults]
    if {$pad_y ne ""} {
        dict set params min_allc 0
    }
    sky130::sky130_fd_pr__${type}_draw [dict merge $defaults {guard 0} $params]
    if {$pad_y ne ""} {
        set half [expr {([dict get $params nf] - 1) * 0.24}]
        hwire poly $pad_y [expr {-$half - 0.165}] [expr {$half + 0.165}] 0.165
        hwire li $pad_y [expr {-$half - 0.165}] [expr {$half + 0.165}] 0.085
        hwire m1 $pad_y [expr {-$half - 0.145}] [expr {$half + 0.145}] 0.115
    }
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
# Gate contacts face the gap between the wells, except on the starving devices, whose contacts
# face the switches so that vbn and vbp run along the row through them. The generator takes w
# per finger. First metal stays only on the strips that run to a supply, so that the switching
# nodes couple less to their neighbours. The other strips carry local interconnect alone.
device mandl_dev_pstarve pfet_01v8 {w 4.25 l 0.6 nf 4 topc 0 botc 1 viasrc 0}
device mandl_dev_nstarve nfet_01v8 {w 4.25 l 0.6 nf 4 topc 1 botc 0 viasrc 0}
device mandl_dev_pswitch pfet_01v8 {w 2 l 0.15 nf 2 topc 0 botc 1 viasrc 0 viadrn 0} -1.14
device mandl_dev_nswitch nfet_01v8 {w 1 l 0.15 nf 2 topc 1 botc 0 viasrc 0 viadrn 0} 0.62
device mandl_dev_pread pfet_01v8 {w 1.5 l 0.3 nf 2 topc 0 botc 1 viasrc 0}
device mandl_dev_nread nfet_01v8 {w 0.6 l 0.5 nf 2 topc 1 botc 0 viasrc 0}
device mandl_dev_pload pfet_01v8 {w 2 l 0.15 nf 3 topc 0 botc 1} -1.14
device mandl_dev_nload nfet_01v8 {w 1.5 l 0.15 nf 2 topc 1 botc 0} 0.87
device mandl_dev_nbuf1 nfet_01v8 {w 0.6 l 0.5 nf 2 topc 0 botc 1 viasrc 0}
device mandl_dev_pbuf1 pfet_01v8 {w 1.5 l 0.3 nf 2 topc 1 botc 0 viasrc 0}
device mandl_dev_nbuf2 nfet_01v8 {w 1.5 l 0.15 nf 2 topc 0 botc 1 viasrc 0} -0.87
device mandl_dev_pbuf2 pfet_01v8 {w 2 l 0.15 nf 3 topc 1 botc 0 viasrc 0} 1.14

# FLOORPLAN
# The pitch is eight starving fingers (0.89 um each), so the starving devices of the whole row
# form one diffusion in each well, with every source strip shared with the neighbour. The cell
# row runs in y from the gap between the wells (y = 0). Its gate contact rows lie at +contact
# (pfets) and -contact (nfets), with the ring sides beside them and the in, mid and out tracks
# between. The buffer row shares the rail_mid ring side and is mirrored.
set pitch 7.12
set finger 0.89
set cells 10
set buffers 9
set contact 0.685
set track_io 0.5
set track_mid -0.5
set switch_a 0.71
set switch_b 6.225
set reader_p 2.425
set reader_n [expr {$reader_p + 0.115}]
set load_x 4.38
set starve_a 1.78
set starve_b 5.34
set starve_p_y [expr {$contact + 5.09}]
set starve_n_y [expr {-$contact - 4.525}]
set clearance 0.4
set rail_top [expr {$starve_p_y + 2.305 + $clearance}]
set rail_mid [expr {$starve_n_y - 2.28 - $clearance}]
set buffer_top [expr {$contact + 1.775 + $clearance}]
set buffer_y [expr {$rail_mid - $buffer_top}]
set buffer_rail [expr {-$contact - 2.32 - $clearance}]
set tap_x [expr {$switch_b + 0.19}]

# Gate contact bar across a device's pads, and a riser joining the pfet's and nfet's bars
proc bar {y x1 x2} {
    hwire m1 $y $x1 $x2 0.115
}

proc riser {x} {
    global contact
    vwire m1 $x [expr {-$contact - 0.115}] [expr {$contact + 0.115}] 0.13
}

# CELL
# One starved inverter: starving device outside, switch at the gap, gate on first metal and
# drain on second metal across the gap. The starving drains join over the device and come down
# at join_x to the switch's two outer strips.
proc stage {starve switch join_x gate_track out_track} {
    global contact starve_p_y starve_n_y rail_top rail_mid finger
    place mandl_dev_pstarve $starve $starve_p_y
    place mandl_dev_pswitch $switch [expr {$contact + 1.14}]
    place mandl_dev_nswitch $switch [expr {-$contact - 0.62}]
    place mandl_dev_nstarve $starve $starve_n_y

    # starving sources to the rails
    set sources [list [expr {$starve - 2 * $finger}] $starve [expr {$starve + 2 * $finger}]]
    strips $sources [expr {$starve_p_y + 2.305}] $rail_top
    strips $sources $rail_mid [expr {$starve_n_y - 2.28}]

    # starving drains to the switch sources
    set drains [list [expr {$starve - $finger}] [expr {$starve + $finger}]]
    set left [expr {min([lindex $drains 0], $join_x)}]
    set right [expr {max([lindex $drains 1], $join_x)}]
    foreach join_y [list [expr {$contact + 3.915}] [expr {-$contact - 3.915}]] \
        switch_y [list [expr {$contact + 2.14}] [expr {-$contact - 1.095}]] {
        foreach x $drains {
            via1 $x $join_y 1
        }
        hwire m2 $join_y $left $right 0.16
        foreach x [list [expr {$switch - 0.48}] [expr {$switch + 0.48}]] {
            via1 $x $switch_y 1
        }
        hwire m2 $switch_y [expr {$switch - 0.48}] [expr {$switch + 0.48}] 0.16
        vwire m2 $join_x $join_y $switch_y 0.15
    }

    # gate
    set g [expr {$switch - 0.6}]
    bar $contact [expr {$g - 0.13}] [expr {$switch + 0.385}]
    bar -$contact [expr {$g - 0.13}] [expr {$switch + 0.385}]
    riser $g
    stack $g $gate_track

    # drain
    set top [expr {$contact + 0.5}]
    set bottom [expr {-$contact - 0.455}]
    via1 $switch $top 1
    via1 $switch $bottom 1
    vwire m2 $switch $bottom $top 0.15
    via2 $switch $out_track
}

# First stage of a reader, the dummy one (flip 1) or a tap buffer's (flip -1, nfet above the
# gap): the pfet at x and the nfet beside it, their output across the gap to the next stage's
# riser at next_x. Returns the x of its own riser.
proc reader {p_device n_device x flip next_x} {
    global contact
    set n_x [expr {$x + 0.115}]
    place $p_device $x [expr {$flip * ($contact + 0.89)}]
    place $n_device $n_x [expr {-$flip * ($contact + 0.42)}]
    set g [expr {$x - 0.475}]
    bar [expr {$flip * $contact}] [expr {$g - 0.13}] [expr {$x + 0.44}]
    bar [expr {-$flip * $contact}] [expr {$g - 0.13}] [expr {$n_x + 0.625}]
    riser $g
    set p_y [expr {$flip * ($contact + 0.5)}]
    set n_y [expr {-$flip * ($contact + 0.455)}]
    via1 $x $p_y 1
    via1 $n_x $n_y 1
    vwire m2 [expr {$x + 0.0575}] $p_y $n_y 0.1225
    via1 [expr {$x + 0.055}] 0
    hwire m1 0 [expr {$x - 0.125}] [expr {$next_x + 0.115}] 0.115
    return $g
}

# Second stage of a reader, the dummy reader's load or a tap buffer's output stage
proc second_stage {p_device n_device x flip} {
    global contact
    place $p_device $x [expr {$flip * ($contact + 1.14)}]
    place $n_device $x [expr {-$flip * ($contact + 0.87)}]
    set g [expr {$x - 0.28}]
    bar [expr {$flip * $contact}] [expr {$x - 0.625}] [expr {$x + 0.625}]
    bar [expr {-$flip * $contact}] [expr {$g - 0.13}] [expr {$x + 0.385}]
    riser $g
}

load mandl_cell
stage $starve_a $switch_a [expr {$starve_a - $finger}] $track_io $track_mid
stage $starve_b $switch_b [expr {$switch_b + 0.48}] $track_mid $track_io

# in, mid and out tracks, and the tap down to the buffer
hwire m3 $track_io 0 [expr {$switch_a - 0.41}] 0.19
hwire m3 $track_mid [expr {$switch_a - 0.19}] [expr {$switch_b - 0.41}] 0.19
hwire m3 $track_io [expr {$switch_b - 0.19}] $pitch 0.19
vwire m3 $tap_x [expr {$rail_mid - 0.2}] [expr {$track_io + 0.19}] 0.19

# Dummy reader, and its load with drains and sources tied
stack [reader mandl_dev_pread mandl_dev_nread $reader_p 1 [expr {$load_x - 0.28}]] $track_mid
second_stage mandl_dev_pload mandl_dev_nload $load_x 1

# Reader and load supplies, from the starving source strips beside them
set left_strip [expr {$starve_a}]
set right_strip [expr {$starve_a + 2 * $finger}]
foreach reader_x [list $reader_p $reader_n] outer {0.63 0.79} load_fingers {3 2} \
    reader_y [list [expr {$contact + 1.64}] [expr {-$contact - 0.695}]] \
    source_y [list [expr {$contact + 3.325}] [expr {-$contact - 2.735}]] \
    load_y [list [expr {$contact + 2.14}] [expr {-$contact - 1.595}]] {
    set reader_left [expr {$reader_x - $outer}]
    set reader_right [expr {$reader_x + $outer}]
    via1 $reader_left $reader_y
    via1 $left_strip $source_y
    vwire m2 $left_strip $reader_y $source_y 0.15
    via1 $reader_right $reader_y
    via1 $right_strip $source_y
    hwire m2 $reader_y $reader_right $right_strip 0.16
    vwire m2 $right_strip $reader_y $source_y 0.15
    set first [expr {$load_x - $load_fingers * 0.24}]
    for {set i 0} {$i <= $load_fingers} {incr i} {
        via1 [expr {$first + $i * 0.48}] $load_y
    }
    hwire m2 $load_y $right_strip [expr {$first + $load_fingers * 0.48}] 0.16
}

# BUFFER
# Mirrored in y, so that its substrate ring side at buffer_top is the cell row's at rail_mid. The
# first stage and its wiring repeat the dummy reader's, and the tap lands on the first stage's
# gate.
load mandl_outbuf
set first_p [expr {$tap_x + 0.475}]
set first_n [expr {$first_p + 0.115}]
set second [expr {$first_p + 1.955}]
reader mandl_dev_pbuf1 mandl_dev_nbuf1 $first_p -1 [expr {$second - 0.28}]
set landing [expr {$contact - 0.285}]
stack $tap_x $landing
vwire m3 $tap_x $landing [expr {$buffer_top + 0.2}] 0.19
set p_sources [list [expr {$first_p - 0.63}] [expr {$first_p + 0.63}]]
set n_sources [list [expr {$first_n - 0.79}] [expr {$first_n + 0.79}]]
strips $p_sources $buffer_rail [expr {-$contact - 1.82}]
strips $n_sources [expr {$contact + 0.875}] $buffer_top

second_stage mandl_dev_pbuf2 mandl_dev_nbuf2 $second -1
set p_sources [list [expr {$second - 0.72}] [expr {$second + 0.24}]]
set n_sources [list [expr {$second - 0.48}] [expr {$second + 0.48}]]
strips $p_sources $buffer_rail [expr {-$contact - 2.32}]
strips $n_sources [expr {$contact + 1.775}] $buffer_top
set top [expr {$contact + 0.455}]
set bottom [expr {-$contact - 0.5}]
via1 [expr {$second - 0.24}] $bottom 1
via1 [expr {$second + 0.72}] $bottom 1
hwire m2 $bottom [expr {$second - 0.24}] [expr {$second + 0.72}] 0.16
via1 $second $top 1
vwire m2 $second $bottom $top 0.15
set out_x [expr {$second + 0.3}]
via2 $out_x $bottom
vwire m3 $out_x [expr {$buffer_rail - 0.2}] $bottom 0.19

# LINE
load mandl_line
for {set i 0} {$i < $cells} {incr i} {
    place mandl_cell [expr {$i * $pitch}] 0
}
for {set i 0} {$i < $buffers} {incr i} {
    place mandl_outbuf [expr {$i * $pitch}] $buffer_y
}

# rings
set row_end [expr {$cells * $pitch}]
set left [expr {-0.145 - $clearance}]
set right [expr {$row_end + 0.145 + $clearance}]
set buffer_bottom [expr {$buffer_y + $buffer_rail}]
ring n $left [expr {$contact - 0.385}] $right $rail_top gt
ring p $left $rail_mid $right [expr {-$contact + 0.415}] gb
ring p $left [expr {$buffer_y + $contact - 0.415}] $right $rail_mid gt
ring n $left $buffer_bottom $right [expr {$buffer_y - $contact + 0.385}] gb

# bias rails along the row through the starving gate contacts
set edge [expr {$left - 0.2}]
rect m1 $edge [expr {$starve_p_y - 2.38}] $row_end [expr {$starve_p_y - 2.15}]
rect m1 $edge [expr {$starve_n_y + 2.13}] $row_end [expr {$starve_n_y + 2.36}]

# supply rails on the contacted ring sides, and a strap joining the two vdd rails past D9's tap
foreach y [list $rail_top $rail_mid $buffer_bottom] {
    rect m1 $edge [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    rect m2 $edge [expr {$y - 0.2}] [expr {$right + 0.2}] [expr {$y + 0.2}]
    rect via1 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}]
}
set strap [expr {max($right - 0.3, $row_end + 0.49)}]
via2 $strap $rail_top
via2 $strap $buffer_bottom
vwire m3 $strap $buffer_bottom $rail_top 0.19

# PORTS
pin in m3 $edge [expr {$track_io - 0.19}] 0 [expr {$track_io + 0.19}]
pin vbp m1 $edge [expr {$starve_p_y - 2.38}] $left [expr {$starve_p_y - 2.15}]
pin vbn m1 $edge [expr {$starve_n_y + 2.13}] $left [expr {$starve_n_y + 2.36}]
pin vdd m2 $edge [expr {$rail_top - 0.2}] [expr {$left + 1.0}] [expr {$rail_top + 0.2}]
pin vss m2 $edge [expr {$rail_mid - 0.2}] [expr {$left + 1.0}] [expr {$rail_mid + 0.2}]
for {set i 0} {$i < $buffers} {incr i} {
    set x [expr {$i * $pitch + $out_x}]
    pin p$i m3 [expr {$x - 0.19}] [expr {$buffer_bottom - 0.2}] [expr {$x + 0.19}] \
        [expr {$buffer_bottom + 0.2}]
}

file mkdir build/gds
gds write build/gds/mandl_line.gds
quit -noprompt
