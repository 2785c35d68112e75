# Crossings record from the case folders of make crossings

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl records.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh tools/crossings.tcl RUNS RECORD CASE..."
    exit 2
}
set cases [lassign $argv runs record]

set channel [open [file join $root benches crossings_intro.md]]
set intro [string trim [read $channel]]
close $channel
set sections [records::crossings $runs $cases]
set failures [dict get $sections failures]

set text "# WEAKTEL crossings\n\n"
append text [records::wrap "Written by `tools/crossings.tcl` from the run `make crossings` on commit\
    [records::commit $root $record], [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}].\
    Rerun the target to renew this file rather than editing it."]\n\n
append text $intro\n\n

append text "## Failed cases\n\n"
if {[llength $failures] == 0} {
    append text "None. Every signoff sim run exited with status 0 and left its table.\n"
}
foreach failure $failures {
    lassign $failure case message
    append text "- `$case`: $message\n"
}
append text [dict get $sections text]

set channel [open $record w]
puts -nonewline $channel $text
close $channel

foreach failure $failures {
    lassign $failure case message console
    puts stderr "crossings: $case failed: $message"
    if {$console ne ""} {
        puts stderr [regsub -all -line {^} $console "    "]
    }
}
puts "crossings: wrote $record, [llength $failures] of [llength $cases] cases failed"
exit [expr {[llength $failures] > 0}]
