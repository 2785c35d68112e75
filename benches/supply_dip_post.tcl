# Recovery after the supply dip, given only when the supply current returns to its value before it

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl dip.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) supply_dip.txt]]
set stop [lindex [dict get $table rows] end 0]

# The dip starts at 5 us; the macro has settled from its nodesets well before that
set before [measure::mean_between $table idd 3e-6 5e-6]
set after [measure::mean_after $table idd [expr {$stop - 2e-6}]]
set mismatch [expr {100.0 * ($after - $before) / $before}]
puts [format "supply_mismatch_pct = %.6g" $mismatch]
if {abs($mismatch) > 10.0} {
    puts stderr "supply dip: supply current [format %.4g $after] A after the dip against [format %.4g $before] A before it"
    exit 1
}

puts [format "recovery_us = %.6g" [dip::recovery $table $env(SIGNOFF_VDD) 0.05]]
