package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl netlist.tcl]
set cases [file join $root tests cases]

# Reader on small cases

test nets-flat "ports, MOS terminals across a continuation, capacitor nodes" -body {
    netlist::nets [file join $cases netlist_flat.spice] core
} -result {outp vbn vdd vss xtele_tail xtele_xn}

test nets-other-cell "only the named subcircuit is read" -body {
    netlist::nets [file join $cases netlist_flat.spice] other
} -result {a b inner}

test nets-no-cell "a cell that is not there fails" -body {
    netlist::nets [file join $cases netlist_flat.spice] weaktel_core
} -returnCodes error -match glob -result {*no .subckt weaktel_core}

test nets-garbled "an element the reader cannot place fails" -body {
    netlist::nets [file join $cases netlist_garbled.spice] core
} -returnCodes error -match glob -result {*cannot read 'Q0 a b c npn'*}

test nets-unterminated "a subcircuit with no .ends fails" -body {
    netlist::nets [file join $cases netlist_unterminated.spice] core
} -returnCodes error -match glob -result {*has no .ends}

test nets-missing "a missing file fails" -body {
    netlist::nets [file join $cases no_such_netlist.spice] core
} -returnCodes error -match glob -result {no netlist at *}

test nodesets-good "literal and expression values, continuation" -body {
    netlist::nodesets [file join $cases nodesets_good.spice]
} -result {xdut.xcore.xtele.tail xdut.xcore.xtele_tail xdut.xcore.ctrl outp}

test nodesets-garbled "an entry that is not v(node)=value fails" -body {
    netlist::nodesets [file join $cases nodesets_garbled.spice]
} -returnCodes error -match glob -result {*cannot read*}

test nodesets-none "a file with no nodeset fails" -body {
    netlist::nodesets [file join $cases netlist_flat.spice]
} -returnCodes error -result "[file join $cases netlist_flat.spice]: no .nodeset entries"

# The macro's nodesets against the extracted core (make extract writes it)

set extracted [file join $root build extracted weaktel_core.spice]
set nodesets [file join $root benches nodesets.spice]
set prefix xdut.xcore.

proc core_names {names} {
    global prefix
    set core {}
    foreach name $names {
        if {[string match $prefix* $name]} {
            lappend core [string range $name [string length $prefix] end]
        }
    }
    return $core
}

test core-twins "every schematic-name core nodeset has its extracted twin" -body {
    set core [core_names [netlist::nodesets $nodesets]]
    set missing {}
    foreach name $core {
        if {[string first . $name] >= 0 && [string map {. _} $name] ni $core} {
            lappend missing $name
        }
    }
    set missing
} -result {}

test core-extracted "every extracted-name core nodeset names a net of the extracted core" -body {
    set nets [netlist::nets $extracted weaktel_core]
    set missing {}
    set checked 0
    foreach name [core_names [netlist::nodesets $nodesets]] {
        if {[string first . $name] >= 0} continue
        incr checked
        if {$name ni $nets} {
            lappend missing $name
        }
    }
    list $checked $missing
} -match glob -result {[1-9]* {}}

cleanupTests
