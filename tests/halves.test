package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools halves.tcl]
set cases [file join $root tests cases]
set core [file join $cases halves_core.spice]

proc rounded {rows} {
    set result {}
    foreach row $rows {
        lassign $row a b first second difference
        lappend result [list $a $b [format %.3f $first] [format %.3f $second] [format %.3f $difference]]
    }
    return $result
}

# Capacitance values

test farads-forms "plain, exponent and suffixed values" -body {
    lmap word {2.59201e-15 3.2f 0.0102p 1.5fF 0} {format %.4g [halves::farads $word]}
} -result {2.592e-15 3.2e-15 1.02e-14 1.5e-15 0}

test farads-garbled "a value that is no capacitance fails" -body {
    halves::farads 6O.1f
} -returnCodes error -result {'6O.1f' is not a capacitance}

test farads-negative "a negative value fails" -body {
    halves::farads -1f
} -returnCodes error -result {'-1f' is not a capacitance}

# Totals and pairs on a small core

test totals-known "every capacitor counts on both its nets, other cells are left out" -body {
    set totals [halves::totals $core weaktel_core]
    lmap net {outp outn vss ctrl} {format %.3f [expr {[dict get $totals $net] * 1e15}]}
} -result {63.000 60.000 138.200 1.000}

test table-known "larger first half, a coupling between the halves in both" -body {
    rounded [halves::table $core weaktel_core {OUTP/OUTN xtele_xp/xtele_xn xtele_pp/xtele_pn}]
} -result {{OUTP OUTN 63.000 60.000 4.878} {xtele_xp xtele_xn 10.000 10.200 -1.980} {xtele_pp xtele_pn 20.000 20.000 0.000}}

test table-swapped "the halves in the other order give the same difference with its sign turned" -body {
    rounded [halves::table $core weaktel_core {OUTN/OUTP xtele_xn/xtele_xp}]
} -result {{OUTN OUTP 60.000 63.000 -4.878} {xtele_xn xtele_xp 10.200 10.000 1.980}}

test outside-both-orders "a pair over the limit is found whichever half is larger" -body {
    list [halves::outside [halves::table $core weaktel_core {OUTP/OUTN xtele_xp/xtele_xn}] 3.0] \
        [halves::outside [halves::table $core weaktel_core {xtele_xn/xtele_xp OUTN/OUTP}] 3.0] \
        [halves::outside [halves::table $core weaktel_core {xtele_xn/xtele_xp OUTN/OUTP}] 5.0]
} -result {OUTP/OUTN OUTN/OUTP {}}

test format-table "one line a pair" -body {
    halves::format_table [halves::table $core weaktel_core {OUTP/OUTN}]
} -result "| Pair | First half (fF) | Second half (fF) | Difference (%) |\n|---|---|---|---|\n| OUTP / OUTN | 63.00 | 60.00 | +4.88 |"

# Inputs that must fail

test table-missing-file "a missing netlist fails" -body {
    halves::table [file join $cases no_such_core.spice] weaktel_core {OUTP/OUTN}
} -returnCodes error -match glob -result {no netlist at *no_such_core.spice}

test table-garbled "a garbled capacitor fails" -body {
    halves::table [file join $cases halves_garbled.spice] weaktel_core {OUTP/OUTN}
} -returnCodes error -match glob -result {*cannot read 'C1 OUTN VSS 6O.1f'*}

test table-no-capacitor "a netlist with no capacitor fails" -body {
    halves::table [file join $cases halves_no_caps.spice] weaktel_core {OUTP/OUTN}
} -returnCodes error -match glob -result {*no capacitor in .subckt weaktel_core}

test table-unknown-net "a half with no capacitor fails" -body {
    halves::table $core weaktel_core {xcmfb_sao/xcmfb_sbo}
} -returnCodes error -match glob -result {*no capacitor on xcmfb_sao}

test table-no-cell "a netlist without the cell fails" -body {
    halves::table $core weaktel_macro {OUTP/OUTN}
} -returnCodes error -match glob -result {*no .subckt weaktel_macro}

test table-bad-pair "a pair that is not FIRST/SECOND fails" -body {
    halves::table $core weaktel_core {OUTP}
} -returnCodes error -result {pair 'OUTP' is not FIRST/SECOND}

# Command line

test command-within "exit 0 when every pair is within 3%" -body {
    exec [info nameofexecutable] [file join $root tools halves.tcl] $core weaktel_core xtele_xp/xtele_xn xtele_pp/xtele_pn
} -match glob -result {*| xtele_xp / xtele_xn | 10.00 | 10.20 | -1.98 |*}

test command-outside "exit 1 and the pair named when one is over 3%" -body {
    list [catch {exec [info nameofexecutable] [file join $root tools halves.tcl] $core weaktel_core OUTP/OUTN xtele_xp/xtele_xn} output] \
        [lindex [split $output \n] end]
} -result {1 {halves: more than 3.0% apart: OUTP/OUTN}}

test command-missing "exit 1 on a missing netlist" -body {
    list [catch {exec [info nameofexecutable] [file join $root tools halves.tcl] [file join $cases no_such_core.spice] weaktel_core} output] \
        [string match "halves: no netlist at *" $output]
} -result {1 1}

test command-no-cell "a netlist given without its cell fails" -body {
    list [catch {exec [info nameofexecutable] [file join $root tools halves.tcl] $core} output] \
        [string match "halves: a netlist needs its cell*" $output]
} -result {1 1}

cleanupTests
