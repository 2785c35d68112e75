# ITEST against the tail current on the extracted macro, in unity feedback at code 1000

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {trim measure bench} {
    source [file join $root tcl $file.tcl]
}
bench::options $argv

# The tail's fingers by their nets in the flat macro; their currents are summed
set fingers [bench::fingers [bench::setting NETLIST] weaktel xcore_xtele_tail vbn vss]

set probes [lmap finger $fingers {string cat "@m.xdut.$finger.msky130_fd_pr__nfet_01v8\[id\]"}]
set control ".control\nsave i(vitest) [join $probes]\ntran 10n 4u\nlet sink = -i(vitest)\n"
append control "let tail = [join [lmap probe $probes {string cat "abs($probe)"}] { + }]\n"
append control "meas tran iavg avg sink from=3u to=4u\nmeas tran tavg avg tail from=3u to=4u\n"
append control "echo \"itest = \$&iavg\"\necho \"tail = \$&tavg\"\n.endc\n"
set output [bench::run mtest [bench::itest_deck 8 "" "" $control]]

set itest [trim::read_itest $output]
set tail [trim::read_current $output tail]
bench::print fingers [llength $fingers]
bench::print itest_ua [expr {$itest * 1e6}]
bench::print tail_ua [expr {$tail * 1e6}]
bench::print ratio_pct [expr {100.0 * $itest / $tail}]
