# Run every tests/*.test in its own tclsh and total the results: tclsh tests/all.tcl ?tcltest options?

set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    puts "tcltest: 0 passed, 0 failed"
    exit 1
}

set passed 0
set failed 0
set skipped 0
set broken {}
set summary {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$}

foreach file $files {
    set name [file tail $file]

    # A test file that dies before cleanupTests exits non-zero or prints no summary
    set status [catch {exec [info nameofexecutable] $file {*}$argv 2>@1} output]
    puts $output
    if {$status != 0 || ![regexp -line $summary $output -> total pass skip fail]} {
        lappend broken $name
        continue
    }
    incr passed $pass
    incr skipped $skip
    incr failed $fail
    if {[regexp -line {^Test file error:} $output]} {
        lappend broken $name
    }
}

if {[llength $broken] > 0} {
    puts "test files that errored: [join $broken {, }]"
}
set line "tcltest: $passed passed, $failed failed"
if {$skipped > 0} {
    append line ", $skipped skipped"
}
puts $line
exit [expr {$failed > 0 || [llength $broken] > 0}]
