# Regenerate the ngspice samples here: tclsh tests/cases/make_cases.tcl RUNDIR
# RUNDIR must hold a .spiceinit with "set num_threads=1"; the decks run there one at a time.

set cases [file dirname [file normalize [info script]]]
if {[llength $argv] != 1 || ![file isdirectory [lindex $argv 0]]} {
    puts stderr "usage: tclsh [info script] RUNDIR"
    exit 2
}
set rundir [file normalize [lindex $argv 0]]
if {![file exists [file join $rundir .spiceinit]]} {
    puts stderr "$rundir has no .spiceinit"
    exit 2
}

cd $rundir
foreach deck {itest_echo itest_meas itest_twice itest_failed loop_onepole settle_rc} {
    file copy -force [file join $cases $deck.cir] $deck.cir
    file delete -force $deck.txt

    # itest_failed is meant to fail, so the exit status is not checked
    catch {exec ngspice -b $deck.cir >& $deck.out}
    if {[file exists $deck.txt]} {
        file copy -force $deck.txt [file join $cases $deck.txt]
    } else {
        file copy -force $deck.out [file join $cases $deck.out]
    }
    puts "$deck done"
}
