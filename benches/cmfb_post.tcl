# Settling of the output CM to 1% after the VCM_REF step at 1 us

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set table [measure::read_table [file join $env(SIGNOFF_DIR) cmfb.txt]]
set result [measure::settle $table 1e-6 0.01]
puts [format "settle_ns = %.6g" [expr {[dict get $result settle_s] * 1e9}]]
puts [format "overshoot_pct = %.6g" [dict get $result overshoot_pct]]
