# Untrimmed and trimmed UGBW at the corner's process, resistors and supply, 27 C

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {trim measure bench} {
    source [file join $root tcl $file.tcl]
}
bench::options $argv

set nominal 75.0
set middle [bench::loop middle 8]
set search [bench::search]
set code [dict get $search code]
set trimmed [bench::loop trimmed $code]

set ugbw_middle [expr {[dict get $middle ugbw_hz] / 1e6}]
set ugbw_trimmed [expr {[dict get $trimmed ugbw_hz] / 1e6}]
bench::print ugbw_mid_mhz $ugbw_middle
bench::print ugbw_trim_mhz $ugbw_trimmed
bench::print err_mid_pct [expr {100 * ($ugbw_middle - $nominal) / $nominal}]
bench::print err_trim_pct [expr {100 * ($ugbw_trimmed - $nominal) / $nominal}]
bench::print code $code
bench::print in_range [dict get $search in_range]

# ITEST of the trimmed code over the supply range, at 27 C
set itest_nominal [dict get $search current]
bench::print itest_1v8_ua [expr {$itest_nominal * 1e6}]
foreach vdd {1.62 1.98} {
    set current [bench::itest $code $bench::trim_temp $vdd]
    set label [string map {. v} $vdd]
    bench::print itest_${label}_ua [expr {$current * 1e6}]
    bench::print itest_${label}_shift_pct [expr {100 * ($current - $itest_nominal) / $itest_nominal}]
}
