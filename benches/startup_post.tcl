# Start-up time of the ramped copy, given only when it reached the reference copy's supply current

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) startup.txt]]
set stop [lindex [dict get $table rows] end 0]

# A bias stuck or crawling at a fraction of its current still lets the CMFB hold the output CM,
# so the supply current must match the copy that was started from its nodesets.
set ramped [measure::mean_after $table iramp [expr {$stop - 2e-6}]]
set reference [measure::mean_after $table iref [expr {$stop - 2e-6}]]
set mismatch [expr {100.0 * ($ramped - $reference) / $reference}]
puts [format "supply_mismatch_pct = %.6g" $mismatch]
if {abs($mismatch) > 10.0} {
    puts stderr "start-up: supply current [format %.4g $ramped] A against [format %.4g $reference] A from nodesets"
    exit 1
}

puts [format "startup_us = %.6g" [measure::startup $table $env(SIGNOFF_VDD) 0.05]]
