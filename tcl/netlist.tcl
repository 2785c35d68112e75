# Subcircuits, nets and instances of SPICE files, and node names of nodeset lines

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

# Name, terminals and subcircuit of an X line, the subcircuit being the last word before any
# key=value
proc netlist::instance {path line words} {
    set positional {}
    foreach word $words {
        if {[string first = $word] >= 0} break
        lappend positional $word
    }
    if {[llength $positional] < 3} {
        error "$path: cannot read the terminals of '$line'"
    }
    return $positional
}

# Every .subckt of a file, in lower case, as a dict of each one's X instances and their
# subcircuits. A name defined twice keeps its first body, as in ngspice.
proc netlist::cells {path} {
    set cells [dict create]
    set cell ""
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $words 0] {
            .subckt {
                if {$cell ne ""} {
                    error "$path: .subckt [lindex $words 1] inside .subckt $cell"
                }
                set cell [lindex $words 1]
                if {$cell eq ""} {
                    error "$path: .subckt with no name"
                }
                set first [expr {![dict exists $cells $cell]}]
                if {$first} {
                    dict set cells $cell [dict create]
                }
            }
            .ends {
                if {$cell eq ""} {
                    error "$path: .ends with no .subckt"
                }
                set cell ""
            }
            x* {
                if {$cell ne "" && $first} {
                    set positional [instance $path $line $words]
                    dict set cells $cell [lindex $positional 0] [lindex $positional end]
                }
            }
        }
    }
    if {$cell ne ""} {
        error "$path: .subckt $cell has no .ends"
    }
    if {[dict size $cells] == 0} {
        error "$path: no .subckt"
    }
    return $cells
}

# Ports of .subckt CELL and its element lines, each as the line and its words, in lower case
proc netlist::body {path cell} {
    set cell [string tolower $cell]
    set inside 0
    set found 0
    set ports {}
    set elements {}
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside 1
                set found 1
                foreach word [lrange $words 2 end] {
                    if {[string first = $word] >= 0} break
                    lappend ports $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        lappend elements [list $line $words]
    }
    if {!$found} {
        error "$path: no .subckt $cell"
    }
    if {$inside} {
        error "$path: .subckt $cell has no .ends"
    }
    return [list $ports $elements]
}

# Every net of .subckt CELL, in lower case: its ports and each element's terminals
proc netlist::nets {path cell} {
    set cell [string tolower $cell]
    lassign [body $path $cell] ports elements
    set nets [dict create]
    foreach port $ports {
        dict set nets $port 1
    }
    foreach element $elements {
        lassign $element line words
        switch -- [string index [lindex $words 0] 0] {
            x {
                set terminals [lrange [instance $path $line $words] 1 end-1]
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
    return [lsort [dict keys $nets]]
}

# Node name and value of every .nodeset entry, in lower case, in the order given, as one list
# of name value pairs
proc netlist::nodeset_values {path} {
    set pattern {v\(([^()]+)\)\s*=\s*(\{[^{}]*\}|[-+0-9.e]+)}
    set pairs {}
    foreach line [lines $path] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] ne ".nodeset"} continue
        set rest [join [lrange $words 1 end] " "]
        set entries [regexp -all -inline $pattern $rest]
        set left [regsub -all $pattern $rest ""]
        if {[string trim $left] ne "" || [llength $entries] == 0} {
            error "$path: cannot read '$line'"
        }
        foreach {entry name value} $entries {
            lappend pairs $name $value
        }
    }
    if {[llength $pairs] == 0} {
        error "$path: no .nodeset entries"
    }
    return $pairs
}

# Node names of every .nodeset entry, in lower case, in the order given
proc netlist::nodesets {path} {
    set names {}
    foreach {name value} [nodeset_values $path] {
        lappend names $name
    }
    return $names
}
