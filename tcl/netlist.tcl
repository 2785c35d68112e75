# Nets of a SPICE subcircuit and node names of nodeset lines

namespace eval netlist {}

# Lines of a SPICE file with continuations joined and comments dropped
proc netlist::lines {path} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set joined {}
    foreach raw [split $text \n] {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "$path: continuation with nothing to continue"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
            continue
        }
        lappend joined $line
    }
    return $joined
}

# Every net of .subckt CELL, in lower case: its ports and each element's terminals
proc netlist::nets {path cell} {
    set cell [string tolower $cell]
    set inside 0
    set found 0
    set nets [dict create]
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    dict set nets $word 1
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        switch -- [string index $first 0] {
            x {
                # Terminals run up to the subcircuit name, the last word before any key=value
                set positional {}
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} break
                    lappend positional $word
                }
                if {[llength $positional] < 2} {
                    error "$path: cannot read the terminals of '$line'"
                }
                set terminals [lrange $positional 0 end-1]
            }
            m { set terminals [lrange $words 1 4] }
            c - r - d - l { set terminals [lrange $words 1 2] }
            default {
                error "$path: cannot read '$line' in $cell"
            }
        }
        foreach terminal $terminals {
            dict set nets $terminal 1
        }
    }
    if {!$found} {
        error "$path: no .subckt $cell"
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    return [lsort [dict keys $nets]]
}

# Node names of every .nodeset entry, in lower case, in the order given
proc netlist::nodesets {path} {
    set names {}
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] ne ".nodeset"} continue
        set rest [join [lrange $words 1 end] " "]
        set entries [regexp -all -inline {v\([^()]+\)\s*=\s*(?:\{[^{}]*\}|[-+0-9.eE]+)} $rest]
        set left [regsub -all {v\([^()]+\)\s*=\s*(?:\{[^{}]*\}|[-+0-9.eE]+)} $rest ""]
        if {[string trim $left] ne "" || [llength $entries] == 0} {
            error "$path: cannot read '$line'"
        }
        foreach entry $entries {
            regexp {v\(([^()]+)\)} $entry -> name
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        error "$path: no .nodeset entries"
    }
    return $names
}
