# Phase margin and crossover of the CM loop

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

set loop [measure::loop [measure::read_table [file join $env(SIGNOFF_DIR) cmloop.txt]]]
puts [format "cm_dc_gain_db = %.6g" [dict get $loop dc_gain_db]]
puts [format "cm_ugbw_mhz = %.6g" [expr {[dict get $loop ugbw_hz] / 1e6}]]
puts [format "cm_pm_deg = %.6g" [dict get $loop pm_deg]]
