# SETTINGS FROM FLOW/RUN
foreach name {CORNER LIBERTY ODB SPEF SDC REPORT} {
    if {![info exists ::env($name)] || (![file exists $::env($name)] && $name ni {CORNER REPORT})} {
        puts stderr "corner.tcl: $name is not set or names no file"
        exit 1
    }
}

# DESIGN
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

set report [open $::env(REPORT) w]
proc section {title} {
    puts $::report "== $title"
}

section "corner $::env(CORNER) [file tail $::env(LIBERTY)]"

# TIMING
# The SDC's 5% derate applies to every cell and net delay here, as it did in the flow.
section "worst slack"
puts $report "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns [format %.4f [worst_slack -min]]"
section "checks"
close $report

check_setup -verbose >> $::env(REPORT)

report_checks -path_delay max -fields {slew cap fanout} -digits 4 >> $::env(REPORT)
report_checks -path_delay min -fields {slew cap fanout} -digits 4 >> $::env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(REPORT)

# POWER
# Every non-clock input toggles 0.1 times a clock period, and both clocks run at 100 MHz.
set_power_activity -input -activity 0.1
set report [open $::env(REPORT) a]
section "power"
close $report
report_power -digits 6 >> $::env(REPORT)

# CELLS
# Fill and tap cells carry no logic and are left out of the count and area.
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} {
        continue
    }
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
}
set micron [$block getDbUnitsPerMicron]
set report [open $::env(REPORT) a]
section "cells"
puts $report "logic_cells $cells"
puts $report "logic_area_um2 [format %.1f [expr {$area / ($micron * $micron)}]]"
close $report
