# Loop gain after trim: code searched at trim conditions, loop at the corner

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {trim measure bench} {
    source [file join $root tcl $file.tcl]
}
bench::options $argv

set search [bench::search]
set code [dict get $search code]
set loop [bench::loop trimmed $code]

bench::print dc_gain_db [dict get $loop dc_gain_db]
bench::print ugbw_mhz [expr {[dict get $loop ugbw_hz] / 1e6}]
bench::print pm_deg [dict get $loop pm_deg]
bench::print code $code
bench::print in_range [dict get $search in_range]
bench::print itest_ua [expr {[dict get $search current] * 1e6}]

# Where the loop phase passes -135 and -150 degrees, against the UGBW
foreach angle {135 150} {
    set frequency [dict get $loop f${angle}_hz]
    if {$frequency eq "none"} {
        puts "phase never reaches -$angle degrees below 10 GHz"
    } else {
        bench::print f${angle}_mhz [expr {$frequency / 1e6}]
    }
}
