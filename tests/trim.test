package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]
set cases [file join $root tests cases]

# Fake simulators

namespace eval fake {
    variable iref 3.25e-6
    variable calls {}
    variable seen {}

    proc current {code} {
        variable iref
        return [expr {$iref * (26 + $code) / 34.0}]
    }

    proc output {current} {
        return [join [list \
            "Note: Compatibility modes selected: hs a" "" \
            "Circuit: weaktel_bias itest" "" \
            "No. of Data Rows : 1" \
            [format "itest = %.17g" $current] \
            "Note: Simulation executed from .control section"] \n]
    }

    proc reset {} {
        variable calls
        variable seen
        set calls {}
        set seen {}
    }

    # Ideal DAC, I = Iref*(26+code)/34
    proc dac {code} {
        variable calls
        lappend calls $code
        return [output [current $code]]
    }

    # Table of currents, one per code
    proc table {currents code} {
        variable calls
        lappend calls $code
        return [output [lindex $currents $code]]
    }

    # Ideal DAC whose first reading of one code is off by a factor, as after a bad first settle
    proc first_off {bad factor code} {
        variable calls
        variable seen
        lappend calls $code
        set current [current $code]
        if {$code == $bad && $code ni $seen} {
            set current [expr {$factor * $current}]
        }
        lappend seen $code
        return [output $current]
    }

    # Ideal DAC that logs its calls under a tag
    proc tagged {tag code} {
        variable calls
        lappend calls $tag$code
        return [output [current $code]]
    }

    proc text {text code} {
        return $text
    }

    proc broken {bad code} {
        if {$code == $bad} {
            return -code error -errorcode {NGSPICE EXIT 1} "ngspice exited with status 1"
        }
        return [dac $code]
    }

    proc codes {result {key tried}} {
        set codes {}
        foreach pair [dict get $result $key] {
            lappend codes [lindex $pair 0]
        }
        return $codes
    }

    proc same_number {expected actual} {
        return [expr {abs($actual - $expected) <= 1e-12 * abs($expected)}]
    }

    proc read_case {name} {
        set channel [open [file join $::cases $name]]
        set text [read $channel]
        close $channel
        return $text
    }
}

customMatch number fake::same_number

# Dyadic currents keep exact ties exact: (26+code)*2^-23 A, about 3.1 to 4.9 uA
set dyadic {}
for {set code 0} {$code < 16} {incr code} {
    lappend dyadic [expr {(26 + $code) * 2.0 ** -23}]
}
set lsb [expr {2.0 ** -23}]

# read_itest

test read_itest-1.1 {echo line from a real run} -body {
    trim::read_itest [fake::read_case itest_echo.out]
} -match number -result 3.25027e-06

test read_itest-1.2 {.meas line with from and to} -body {
    trim::read_itest [fake::read_case itest_meas.out]
} -match number -result 3.250271e-06

test read_itest-1.3 {indented, wide spacing, upper case exponent} -body {
    trim::read_itest "Note: x\n   itest   =    3.251000E-06   \n"
} -match number -result 3.251e-06

test read_itest-1.4 {tight spacing} -body {
    trim::read_itest "itest=3.251e-06"
} -match number -result 3.251e-06

test read_itest-1.5 {a vector with a longer name is not ITEST} -body {
    trim::read_itest "itest_ref = 1e-6\nitest = 2e-6\n"
} -match number -result 2e-06

test read_current-1.1 {two named currents of one run, each read by its own name} -body {
    set text "itest = 2.0e-06\ntail = 4.1e-06\n"
    list [trim::read_current $text tail] [trim::read_current $text itest]
} -result {4.1e-6 2e-6}

test read_current-1.2 {a missing named current fails with its name} -body {
    trim::read_current "itest = 2.0e-06\n" tail
} -returnCodes error -result {no "tail = VALUE" line in the simulator output}

test read_current-1.3 {a garbled named current fails with its name} -body {
    trim::read_current "tail = 4.1e-0x\n" tail
} -returnCodes error -result {TAIL value is not a number: 4.1e-0x}

test read_itest-2.1 {two lines from echo and print} -body {
    trim::read_itest [fake::read_case itest_twice.out]
} -returnCodes error -match glob -result {2 ITEST lines*}

test read_itest-2.2 {failed operating point} -body {
    trim::read_itest [fake::read_case itest_failed.out]
} -returnCodes error -match glob -result {ngspice reported a failure: *}

test read_itest-2.3 {non-numeric value} -body {
    trim::read_itest "itest = abc"
} -returnCodes error -result {ITEST value is not a number: abc}

test read_itest-2.4 {error line beside a good value} -body {
    trim::read_itest "Error: measure limited to tran, dc, sp, or ac analysis\nitest = 3.25e-06"
} -returnCodes error -match glob -result {ngspice reported a failure: Error: measure*}

test read_itest-2.5 {timestep too small} -body {
    trim::read_itest "itest = 3.25e-06\ndoAnalyses: TRAN:  Timestep too small; time = 1e-07"
} -returnCodes error -match glob -result {ngspice reported a failure: doAnalyses*}

test read_itest-2.6 {simulation aborted} -body {
    trim::read_itest "itest = 3.25e-06\ntran simulation(s) aborted"
} -returnCodes error -match glob -result {ngspice reported a failure: tran simulation*}

test read_itest-2.15 {failed measure beside a stale value} -body {
    trim::read_itest " meas tran iavg avg i(vitest) from=3u to=4u failed!\nitest = 3.25E-06"
} -returnCodes error -match glob -result {ngspice reported a failure: meas tran iavg*}

test read_itest-2.7 {no itest line} -body {
    trim::read_itest "Note: Simulation executed from .control section\n"
} -returnCodes error -match glob -result {no "itest = VALUE" line*}

test read_itest-2.8 {empty text} -body {
    trim::read_itest ""
} -returnCodes error -match glob -result {no "itest = VALUE" line*}

test read_itest-2.9 {empty value} -body {
    trim::read_itest "itest = "
} -returnCodes error -match glob -result {ITEST line has no value*}

test read_itest-2.10 {nan and inf} -body {
    set messages {}
    foreach value {nan NaN inf -inf Inf} {
        catch {trim::read_itest "itest = $value"} message
        lappend messages [string match "ITEST is not finite: *" $message]
    }
    set messages
} -result {1 1 1 1 1}

test read_itest-2.11 {zero and negative} -body {
    list [catch {trim::read_itest "itest = 0"} message] $message \
        [catch {trim::read_itest "itest = -3.25e-06"} message] $message
} -result {1 {ITEST must be positive, read 0.0 A} 1 {ITEST must be positive, read -3.25e-6 A}}

test read_itest-2.12 {above 1 mA} -body {
    trim::read_itest "itest = 1.5e-03"
} -returnCodes error -match glob -result {ITEST of 0.0015 A is above*}

test read_itest-2.13 {trailing text} -body {
    trim::read_itest "itest = 3.25e-06 uA"
} -returnCodes error -match glob -result {unexpected text after the ITEST value*}

test read_itest-2.14 {hex is not accepted} -body {
    trim::read_itest "itest = 0x10"
} -returnCodes error -result {ITEST value is not a number: 0x10}

# bits and format

test bits-1.1 {code patterns} -body {
    list [trim::bits 0] [trim::bits 8] [trim::bits 5] [trim::bits 15]
} -result {{0 0 0 0} {1 0 0 0} {0 1 0 1} {1 1 1 1}}

test format-1.1 {binary strings} -body {
    list [trim::format 0] [trim::format 8] [trim::format 6] [trim::format 15]
} -result {0000 1000 0110 1111}

test bits-2.1 {codes outside 0 to 15} -body {
    list [catch {trim::bits 16}] [catch {trim::bits -1}] [catch {trim::format abc}] [catch {trim::format 1.5}]
} -result {1 1 1 1}

# search, ideal DAC

test search-1.1 {target at each code gives that code} -setup fake::reset -body {
    set wrong {}
    for {set code 0} {$code < 16} {incr code} {
        set result [trim::search [fake::current $code] fake::dac]
        if {[dict get $result code] != $code || [dict get $result in_range] != 1
                || [dict get $result error_pct] != 0.0} {
            lappend wrong $code $result
        }
    }
    set wrong
} -result {}

test search-1.2 {target on code 0101, successive approximation order} -setup fake::reset -body {
    set result [trim::search [fake::current 5] fake::dac]
    list [dict get $result code] [fake::codes $result] [fake::codes $result verify] \
        [dict get $result runs] $fake::calls
} -result {5 {8 4 6 5} {4 5 6} 7 {8 4 6 5 4 5 6}}

test search-1.3 {target on code 1000 needs code 0111 checked} -setup fake::reset -body {
    set result [trim::search [fake::current 8] fake::dac]
    list [dict get $result code] [fake::codes $result] [fake::codes $result verify] [dict get $result runs]
} -result {8 {8 12 10 9} {7 8 9} 7}

test search-1.4 {between codes, nearer the lower} -setup fake::reset -body {
    set target [expr {[fake::current 10] + 0.3 * ([fake::current 11] - [fake::current 10])}]
    set result [trim::search $target fake::dac]
    list [dict get $result code] [dict get $result in_range] \
        [format %.3f [dict get $result error_pct]]
} -result [list 10 1 [format %.3f [expr {-0.3 * 100.0 / (36 + 0.3)}]]]

test search-1.5 {between codes, nearer the upper} -setup fake::reset -body {
    set target [expr {[fake::current 3] + 0.7 * ([fake::current 4] - [fake::current 3])}]
    set result [trim::search $target fake::dac]
    list [dict get $result code] [dict get $result in_range]
} -result {4 1}

test search-1.6 {exact tie goes to the lower code} -setup fake::reset -body {
    set target [expr {(26 + 8.5) * $lsb}]
    set result [trim::search $target [list fake::table $dyadic]]
    dict get $result code
} -result 8

test search-1.7 {returned fields} -setup fake::reset -body {
    set result [trim::search 3.3e-6 fake::dac]
    set current [dict get $result current]
    list [lsort [dict keys $result]] [expr {$current == [fake::current 9]}] \
        [expr {[dict get $result target] == 3.3e-6}] \
        [expr {abs([dict get $result error_pct] - 100.0 * ($current - 3.3e-6) / 3.3e-6) < 1e-9}]
} -result {{code current error_pct in_range runs target tried verify} 1 1 1}

# The search runs each code once; the verify step runs the code and its neighbours once more
test search-1.8 {runs of the search and of the verify step} -setup fake::reset -body {
    set wrong {}
    for {set step 0} {$step < 70} {incr step} {
        fake::reset
        set result [trim::search [expr {3.0e-6 + $step * 0.03e-6}] fake::dac]
        set searched [fake::codes $result]
        set verified [fake::codes $result verify]
        set first [lindex $verified 0]
        set expected {}
        for {set code [expr {max($first, 0)}]} {$code <= min($first + 2, 15)} {incr code} {
            lappend expected $code
        }
        if {[llength [lsort -unique $searched]] != [llength $searched]
                || $fake::calls ne [concat $searched $verified]
                || $verified ne $expected || [dict get $result code] ni $verified
                || ([llength $verified] == 2) != ($first == 0 || $first == 14)} {
            lappend wrong $step $fake::calls
        }
    }
    set wrong
} -result {}

# search, out of range

test search-2.1 {target below code 0} -setup fake::reset -body {
    set result [trim::search 2.0e-6 fake::dac]
    list [dict get $result code] [dict get $result in_range] [fake::codes $result] \
        [fake::codes $result verify]
} -result {0 0 {8 4 2 1} {0 1}}

test search-2.2 {target above code 15} -setup fake::reset -body {
    set result [trim::search 5.0e-6 fake::dac]
    list [dict get $result code] [dict get $result in_range] [fake::codes $result] \
        [fake::codes $result verify] [format %.2f [dict get $result error_pct]]
} -result [list 15 0 {8 12 14 15} {14 15} [format %.2f [expr {100.0 * ([fake::current 15] - 5e-6) / 5e-6}]]]

test search-2.3 {target exactly on the end codes is in range} -setup fake::reset -body {
    set low [trim::search [fake::current 0] fake::dac]
    set high [trim::search [fake::current 15] fake::dac]
    list [dict get $low code] [dict get $low in_range] [dict get $high code] [dict get $high in_range]
} -result {0 1 15 1}

# search, unequal steps and a non-monotonic DAC

test search-3.1 {wide step, the lower neighbour is nearest} -setup fake::reset -body {
    set currents $dyadic
    lset currents 9 [expr {(26 + 9.8) * $lsb}]
    set target [expr {(26 + 8.7) * $lsb}]
    set result [trim::search $target [list fake::table $currents]]
    list [dict get $result code] [dict get $result in_range] [fake::codes $result] \
        [fake::codes $result verify]
} -result {8 1 {8 12 10 9} {7 8 9}}

test search-3.2 {narrow step, the upper neighbour is nearest} -setup fake::reset -body {
    set currents $dyadic
    lset currents 9 [expr {(26 + 8.2) * $lsb}]
    set target [expr {(26 + 8.15) * $lsb}]
    set result [trim::search $target [list fake::table $currents]]
    list [dict get $result code] [dict get $result in_range] [fake::codes $result] \
        [fake::codes $result verify]
} -result {9 1 {8 12 10 9} {7 8 9}}

# Code 1000 falls below 0111, so the search stops at 1000 and only the verify step finds 0111
test search-3.3 {major carry falls, the verify step picks 0111} -setup fake::reset -body {
    set currents $dyadic
    lset currents 8 [expr {(26 + 6.0) * $lsb}]
    set target [expr {(26 + 6.8) * $lsb}]
    set result [trim::search $target [list fake::table $currents]]
    list [dict get $result code] [trim::format [dict get $result code]] [fake::codes $result] \
        [fake::codes $result verify]
} -result {7 0111 {8 12 10 9} {7 8 9}}

# search, failures

test search-4.1 {garbled output fails} -body {
    trim::search 3.3e-6 [list fake::text "itest = abc"]
} -returnCodes error -result {trim code 1000: ITEST value is not a number: abc}

test search-4.2 {ngspice error line fails} -body {
    trim::search 3.3e-6 [list fake::text "itest = 3.3e-06\nError: no such vector itest"]
} -returnCodes error -match glob -result {trim code 1000: ngspice reported a failure*}

test search-4.3 {two itest lines fail} -body {
    trim::search 3.3e-6 [list fake::text "itest = 3.3e-06\nitest = 3.3e-06"]
} -returnCodes error -match glob -result {trim code 1000: 2 ITEST lines*}

test search-4.4 {no itest line fails} -body {
    trim::search 3.3e-6 [list fake::text "No. of Data Rows : 1"]
} -returnCodes error -match glob -result {trim code 1000: no "itest = VALUE" line*}

test search-4.5 {empty output fails} -body {
    trim::search 3.3e-6 [list fake::text ""]
} -returnCodes error -match glob -result {trim code 1000: no "itest = VALUE" line*}

test search-4.6 {simulator error propagates with its code} -setup fake::reset -body {
    list [catch {trim::search 3.3e-6 {fake::broken 10}} message options] $message \
        [dict get $options -errorcode] $fake::calls
} -result {1 {trim code 1010: ngspice exited with status 1} {NGSPICE EXIT 1} {8 12}}

test search-4.7 {failure in the verify step propagates} -setup fake::reset -body {
    trim::search [fake::current 8] {fake::broken 7}
} -returnCodes error -result {trim code 0111 (verify): ngspice exited with status 1}

test search-4.8 {bad target} -body {
    list [catch {trim::search 0 fake::dac}] [catch {trim::search abc fake::dac}] \
        [catch {trim::search nan fake::dac}] [catch {trim::search -3e-6 fake::dac}]
} -result {1 1 1 1}

test search-4.9 {garbled output in a verify run fails} -body {
    set runs 0
    trim::search [fake::current 8] [list apply {{code} {
        upvar #0 runs runs
        incr runs
        if {$runs > 4} {
            return "itest = 3.3e-06 x"
        }
        return [fake::output [fake::current $code]]
    }}]
} -returnCodes error -match glob -result {trim code 0111 (verify): unexpected text after the ITEST value*}

# search, verify on fresh runs

# A first reading of 1000 3% high: the search settles on 0111 (-2.8%), and the fresh readings
# bring back 1000 (+0.1%)
test search-5.1 {first reading of 1000 high, verify returns 1000} -setup fake::reset -body {
    set target [expr {[fake::current 8] / 1.001}]
    set result [trim::search $target {fake::first_off 8 1.03}]
    set verify {}
    foreach pair [dict get $result verify] {
        lassign $pair code current
        lappend verify $code [expr {$current == [fake::current $code]}]
    }
    list [dict get $result code] [dict get $result in_range] [format %.3f [dict get $result error_pct]] \
        [expr {[dict get $result current] == [fake::current 8]}] \
        [fake::codes $result] [format %.4f [expr {[lindex [dict get $result tried] 0 1] / [fake::current 8]}]] \
        $verify [dict get $result runs]
} -result {8 1 0.100 1 {8 4 6 7} 1.0300 {6 1 7 1 8 1} 7}

# A first reading of 1111 3% low makes the target look beyond the top; the fresh reading is above it
test search-5.2 {end code judged in range on its fresh reading} -setup fake::reset -body {
    set target [expr {[fake::current 14] + 0.8 * ([fake::current 15] - [fake::current 14])}]
    set result [trim::search $target {fake::first_off 15 0.97}]
    list [dict get $result code] [dict get $result in_range] [fake::codes $result] \
        [expr {[dict get $result error_pct] > 0}]
} -result {15 1 {8 12 14 15} 1}

# A first reading of 0001 5% low makes code 0001 look reachable; the fresh readings show the
# target below code 0000
test search-5.3 {out of range found on the fresh readings} -setup fake::reset -body {
    set target [expr {[fake::current 0] * 0.995}]
    set result [trim::search $target {fake::first_off 1 0.95}]
    list [dict get $result code] [dict get $result in_range] [fake::codes $result] \
        [fake::codes $result verify] [format %.3f [dict get $result error_pct]]
} -result [list 0 0 {8 4 2 1} {0 1 2} [format %.3f [expr {100.0 * (1 / 0.995 - 1)}]]]

test search-5.4 {verify runs go through their own command} -setup fake::reset -body {
    set result [trim::search [fake::current 5] {fake::tagged s} {fake::tagged v}]
    list [dict get $result code] $fake::calls
} -result {5 {s8 s4 s6 s5 v4 v5 v6}}

cleanupTests
