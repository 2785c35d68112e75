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

test cells-flat "each subcircuit with its instances and their subcircuits" -body {
    netlist::cells [file join $cases netlist_flat.spice]
} -result {core {x0 sky130_fd_pr__nfet_01v8 x1 sky130_fd_pr__nfet_01v8} other {}}

test cells-unterminated "a subcircuit with no .ends fails" -body {
    netlist::cells [file join $cases netlist_unterminated.spice]
} -returnCodes error -match glob -result {*has no .ends}

test cells-none "a file with no subcircuit fails" -body {
    netlist::cells [file join $cases nodesets_good.spice]
} -returnCodes error -result "[file join $cases nodesets_good.spice]: no .subckt"

test nodeset-values "names with their values, expressions in braces" -body {
    netlist::nodeset_values [file join $cases nodesets_good.spice]
} -result {xdut.xcore.xtele.tail 0.32 xdut.xcore.xtele_tail 0.32 xdut.xcore.ctrl {{vdd-0.55}} outp 1.0}

# The macro's core nodesets against the two core netlists (make extract writes the extracted one)

set benches [file join $root benches]
set prefix xdut.xcore.

# Core nodesets of a file as a dict of path below xdut.xcore and value
proc core_values {path} {
    global prefix
    set values [dict create]
    foreach {name value} [netlist::nodeset_values $path] {
        if {![string match $prefix* $name]} {
            error "$path sets $name, which is not a core node"
        }
        dict set values [string range $name [string length $prefix] end] $value
    }
    return $values
}

proc missing_nets {paths nets_of} {
    set missing {}
    foreach path $paths {
        if {[{*}$nets_of $path] eq ""} {
            lappend missing $path
        }
    }
    return $missing
}

# A core path is a net of weaktel_core, or INSTANCE.NET of one of its leaf cells
proc extracted_net {path} {
    global root
    set nets [netlist::nets [file join $root build extracted weaktel_core.spice] weaktel_core]
    return [expr {$path in $nets ? $path : ""}]
}

proc schematic_net {path} {
    global root
    set core [file join $root spice weaktel_core.spice]
    set parts [split $path .]
    if {[llength $parts] == 1} {
        return [expr {$path in [netlist::nets $core weaktel_core] ? $path : ""}]
    }
    if {[llength $parts] != 2} {
        return ""
    }
    lassign $parts instance net
    set instances [dict get [netlist::cells $core] weaktel_core]
    if {![dict exists $instances $instance]} {
        return ""
    }
    set cell [dict get $instances $instance]
    set nets [netlist::nets [file join $root build netlist $cell.spice] $cell]
    return [expr {$net in $nets ? $path : ""}]
}

test core-expressions "every core nodeset of both netlists is an expression" -body {
    set literal {}
    foreach view {extracted schematic} {
        dict for {path value} [core_values [file join $benches nodesets_$view.spice]] {
            if {![string match "\{*\}" $value]} {
                lappend literal $view:$path
            }
        }
    }
    set literal
} -result {}

test core-extracted "every extracted core nodeset names a net of the extracted core" -body {
    set paths [dict keys [core_values [file join $benches nodesets_extracted.spice]]]
    list [llength $paths] [missing_nets $paths extracted_net]
} -match glob -result {1[0-9] {}}

test core-schematic "every schematic core nodeset names a net of the leaf netlists" -body {
    set paths [dict keys [core_values [file join $benches nodesets_schematic.spice]]]
    list [llength $paths] [missing_nets $paths schematic_net]
} -match glob -result {1[0-9] {}}

test core-twins "both files set the same nodes to the same values, flat names against hierarchical" -body {
    set extracted [core_values [file join $benches nodesets_extracted.spice]]
    set schematic [dict create]
    dict for {path value} [core_values [file join $benches nodesets_schematic.spice]] {
        dict set schematic [string map {. _} $path] $value
    }
    set differ {}
    foreach path [lsort -unique [concat [dict keys $extracted] [dict keys $schematic]]] {
        if {![dict exists $extracted $path] || ![dict exists $schematic $path]
                || [dict get $extracted $path] ne [dict get $schematic $path]} {
            lappend differ $path
        }
    }
    list [dict size $extracted] [dict size $schematic] $differ
} -match glob -result {1[0-9] 1[0-9] {}}

test core-not-shared "the shared file sets no core node" -body {
    set core {}
    foreach name [netlist::nodesets [file join $benches nodesets.spice]] {
        if {[string match $prefix* $name]} {
            lappend core $name
        }
    }
    set core
} -result {}

# The macro's nodesets against the extracted macro (make extract writes it). The plain decks name
# nodes as nodesets.spice and nodesets_extracted.spice do, and signoff renames those paths for a
# macro drawn at the deck's top level (xdut.xcore.xtele_tail becomes xdut.xcore_xtele_tail).

proc macro_net {path} {
    global root
    set nets [netlist::nets [file join $root build extracted weaktel.spice] weaktel]
    set flat [string map {. _} [string range $path [string length xdut.] end]]
    return [expr {$flat in $nets ? $path : ""}]
}

# Nodesets of a file below xdut as a dict of flat name and value without braces
proc flat_values {path} {
    set values [dict create]
    foreach {name value} [netlist::nodeset_values $path] {
        if {[string match xdut.* $name]} {
            dict set values [string map {. _} [string range $name 5 end]] [string trim $value "{}"]
        }
    }
    return $values
}

test macro-expressions "every nodeset of the macro's file is an expression" -body {
    set literal {}
    foreach {name value} [netlist::nodeset_values [file join $benches nodesets_macro.spice]] {
        if {![string match "\{*\}" $value]} {
            lappend literal $name
        }
    }
    set literal
} -result {}

test macro-extracted "every nodeset of the macro's file names a net of the extracted macro" -body {
    set paths [lsearch -all -inline -glob [netlist::nodesets [file join $benches nodesets_macro.spice]] xdut.*]
    list [llength $paths] [missing_nets $paths macro_net]
} -match glob -result {30 {}}

test macro-renamed "every node of the plain decks' files, renamed flat, is a net of the extracted macro" -body {
    set paths {}
    foreach file {nodesets.spice nodesets_extracted.spice} {
        lappend paths {*}[lsearch -all -inline -glob [netlist::nodesets [file join $benches $file]] xdut.*]
    }
    list [llength $paths] [missing_nets $paths macro_net]
} -match glob -result {30 {}}

test macro-twins "the macro's file sets the nodes of the shared and schematic files to the same values" -body {
    set macro [flat_values [file join $benches nodesets_macro.spice]]
    set hierarchical [dict merge [flat_values [file join $benches nodesets.spice]] \
        [flat_values [file join $benches nodesets_schematic.spice]]]
    set differ {}
    foreach path [lsort -unique [concat [dict keys $macro] [dict keys $hierarchical]]] {
        if {![dict exists $macro $path] || ![dict exists $hierarchical $path]
                || [dict get $macro $path] ne [dict get $hierarchical $path]} {
            lappend differ $path
        }
    }
    list [dict size $macro] $differ
} -match glob -result {30 {}}

cleanupTests
