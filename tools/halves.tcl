# Extracted capacitance of both halves of each differential net: tclsh tools/halves.tcl ?NETLIST CELL? ?FIRST/SECOND ...?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl netlist.tcl]

namespace eval halves {
    variable cell weaktel
    variable netlist [file join $root build extracted weaktel.spice]
    variable pairs {
        OUTP/OUTN
        xcore_xtele_xp/xcore_xtele_xn
        xcore_xtele_pp/xcore_xtele_pn
        INP/INN
        xcore_xcmfb_sao/xcore_xcmfb_sbo
        xcore_xcmfb_sar/xcore_xcmfb_sbr
    }
    variable limit_pct 3.0
}

# A SPICE capacitance in farads
proc halves::farads {word} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)f?$} [string tolower $word] -> number suffix]
            || ![string is double -strict $number]} {
        error "'$word' is not a capacitance"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scale $suffix]}]
}

# Total capacitance in farads on every net that a capacitor of .subckt CELL touches, as a dict
# keyed by the net in lower case. A capacitor between the two halves counts for both.
proc halves::totals {path cell} {
    set cell [string tolower $cell]
    set totals [dict create]
    foreach element [lindex [netlist::body $path $cell] 1] {
        lassign $element line words
        if {[string index [lindex $words 0] 0] ne "c"} continue

        if {[llength $words] != 4} {
            error "$path: cannot read '$line'"
        }
        lassign $words - a b word
        if {[catch {farads $word} value]} {
            error "$path: cannot read '$line': $value"
        }
        foreach net [lsort -unique [list $a $b]] {
            set total $value
            if {[dict exists $totals $net]} {
                set total [expr {[dict get $totals $net] + $value}]
            }
            dict set totals $net $total
        }
    }
    if {[dict size $totals] == 0} {
        error "$path: no capacitor in .subckt $cell"
    }
    return $totals
}

# One row a pair: first and second net, their totals in fF, and the difference in percent of
# their mean (positive when the first half is larger)
proc halves::table {path cell pairs} {
    set totals [totals $path $cell]
    set rows {}
    foreach pair $pairs {
        set nets [split $pair /]
        if {[llength $nets] != 2 || [lindex $nets 0] eq "" || [lindex $nets 1] eq ""} {
            error "pair '$pair' is not FIRST/SECOND"
        }
        set row [list {*}$nets]
        foreach net $nets {
            set key [string tolower $net]
            if {![dict exists $totals $key]} {
                error "$path: no capacitor on $net"
            }
            lappend row [expr {[dict get $totals $key] * 1e15}]
        }
        lassign $row - - first second
        lappend row [expr {200.0 * ($first - $second) / ($first + $second)}]
        lappend rows $row
    }
    return $rows
}

# Markdown table of the rows
proc halves::format_table {rows} {
    set lines [list "| Pair | First half (fF) | Second half (fF) | Difference (%) |" "|---|---|---|---|"]
    foreach row $rows {
        lassign $row a b first second difference
        lappend lines [format "| %s / %s | %.2f | %.2f | %+.2f |" $a $b $first $second $difference]
    }
    return [join $lines \n]
}

# Pairs whose halves differ by more than the limit
proc halves::outside {rows limit_pct} {
    set found {}
    foreach row $rows {
        if {abs([lindex $row 4]) > $limit_pct} {
            lappend found "[lindex $row 0]/[lindex $row 1]"
        }
    }
    return $found
}

proc halves::main {arguments} {
    variable cell
    variable netlist
    variable pairs
    variable limit_pct
    if {[llength $arguments] > 0} {
        if {[llength $arguments] < 2} {
            error "a netlist needs its cell: tclsh tools/halves.tcl ?NETLIST CELL? ?FIRST/SECOND ...?"
        }
        set arguments [lassign $arguments netlist cell]
    }
    if {[llength $arguments] > 0} {
        set pairs $arguments
    }
    set rows [table $netlist $cell $pairs]
    puts [format_table $rows]
    set over [outside $rows $limit_pct]
    if {[llength $over] > 0} {
        puts stderr "halves: more than $limit_pct% apart: [join $over {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {halves::main $argv} status]} {
        puts stderr "halves: $status"
        exit 1
    }
    exit $status
}
