# Slew rate of the differential output, 20 to 80% of each edge

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {measure trim sweep} {
    source [file join $root tcl $file.tcl]
}

set table [measure::read_table [file join $env(SIGNOFF_DIR) slew.txt]]
set rise [sweep::slope $table 0.99e-6 1.49e-6]
set fall [sweep::slope $table 1.49e-6 1.99e-6]
if {[dict get $rise rate] <= 0.0 || [dict get $fall rate] >= 0.0} {
    puts stderr "slew: the rising edge must rise and the falling edge fall"
    exit 1
}
set rise_rate [expr {[dict get $rise rate] / 1e6}]
set fall_rate [expr {-[dict get $fall rate] / 1e6}]
puts [format "slew_rise_v_us = %.6g" $rise_rate]
puts [format "slew_fall_v_us = %.6g" $fall_rate]
puts [format "slew_v_us = %.6g" [expr {min($rise_rate, $fall_rate)}]]
