# ITEST at every trim code at trim conditions, with the corner's process and resistors

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {trim measure bench sweep} {
    source [file join $root tcl $file.tcl]
}
bench::options $argv

set currents {}
for {set code 0} {$code < $trim::codes} {incr code} {
    lappend currents [bench::itest $code $bench::trim_temp $bench::trim_vdd]
}

# Table for the plots
set channel [open [file join [bench::setting DIR] trim.txt] w]
puts $channel "code itest_ua"
for {set code 0} {$code < $trim::codes} {incr code} {
    set current_ua [expr {[lindex $currents $code] * 1e6}]
    puts $channel [format "%d %.6e" $code $current_ua]
    bench::print itest_[trim::format $code]_ua $current_ua
}
close $channel
set range [sweep::trim_range $currents $bench::itest_target]
foreach name {low_pct high_pct step_mean_pct step_min_pct step_max_pct} {
    bench::print range_$name [dict get $range $name]
}
bench::print target_ua [expr {$bench::itest_target * 1e6}]

# The code that the trim search picks from the same currents
set search [trim::search $bench::itest_target [list apply {{currents code} {
    return "itest = [lindex $currents $code]"
}} $currents]]
bench::print code [dict get $search code]
bench::print in_range [dict get $search in_range]
