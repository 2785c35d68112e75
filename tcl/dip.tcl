# Recovery time after a supply dip, from the same table as start-up

namespace eval dip {}

# The table is time, supply, output CM, CM reference, and any further columns. The recovery is
# measured as a start-up from the last point where the supply is below half of VDD, so it is
# the time from VDD back at 90% to the last entry of the CM into its band.
proc dip::recovery {table vdd band} {
    set vdd [measure::check_positive VDD $vdd]
    lassign [measure::columns $table 4 "supply dip" 1] times supplies
    set bottom -1
    for {set index [expr {[llength $supplies] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $supplies $index] < 0.5 * $vdd} {
            set bottom $index
            break
        }
    }
    if {$bottom < 0} {
        error "the supply never falls below half of $vdd V"
    }
    set rows [lrange [dict get $table rows] $bottom end]
    if {[llength $rows] < 2} {
        error "the supply is still below half of $vdd V at the end of the run"
    }
    return [measure::startup [dict replace $table rows $rows] $vdd $band]
}
