#!/usr/bin/env tclsh
# Types out an xschem schematic from a device table (xschem/CELL.tab).
#
# Table lines:
#   port  DIR NAME ...              DIR is in, out or inout
#   NAME  SYMBOL PIN=NET ... KEY=VALUE ...  ; reason for the size
# A symbol without a slash is looked up in the kit's sky130_fd_pr library, except
# capa and res, which are xschem's own devices. Every pin gets a net label at its
# exact position, so the schematic connects by name and needs no wires.

proc symbol_file {symbol} {
    global env
    if {$symbol in {capa res}} {
        return [list devices/$symbol.sym /usr/local/share/xschem/xschem_library/devices/$symbol.sym]
    }
    set path $env(PDK_ROOT)/sky130A/libs.tech/xschem/sky130_fd_pr/$symbol.sym
    return [list sky130_fd_pr/$symbol.sym $path]
}

# Pin centres of a symbol, read from its B 5 boxes
proc symbol_pins {path} {
    set handle [open $path]
    set pins {}
    foreach line [split [read $handle] \n] {
        if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+)} $line -> x1 y1 x2 y2 pin]} {
            dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
    }
    close $handle
    return $pins
}

proc typeout {table_path} {
    set cell [file rootname [file tail $table_path]]
    set handle [open $table_path]
    set lines [split [read $handle] \n]
    close $handle

    set out "v {xschem version=3.4.5 file_version=1.2}\n"
    append out "G {}\nK {}\nV {}\nS {}\nE {}\n"
    append out "T {$cell. Typed out by tools/typeout_sch.tcl from xschem/$cell.tab, so edit the table.} 0 -120 0 0 0.4 0.4 {}\n"

    set port_y 0
    set column 0
    set row 0
    foreach raw $lines {
        set line [string trim $raw]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set reason ""
        if {[set semi [string first ";" $line]] >= 0} {
            set reason [string trim [string range $line [expr {$semi + 1}] end]]
            set line [string trim [string range $line 0 [expr {$semi - 1}]]]
        }
        set words [regexp -all -inline {\S+} $line]

        if {[lindex $words 0] eq "port"} {
            set kind [dict get {in ipin out opin inout iopin} [lindex $words 1]]
            foreach name [lrange $words 2 end] {
                append out "C {devices/$kind.sym} -200 $port_y 0 0 {name=p_$name lab=$name}\n"
                incr port_y 20
            }
            continue
        }

        lassign $words name symbol
        lassign [symbol_file $symbol] symbol_ref symbol_path
        if {![file readable $symbol_path]} {
            error "$table_path: no symbol $symbol"
        }
        set pins [symbol_pins $symbol_path]
        set x [expr {$column * 400}]
        set y [expr {$row * 160}]
        set attributes "name=$name"
        set wired {}
        foreach word [lrange $words 2 end] {
            if {![regexp {^([^=]+)=(.+)$} $word -> key value]} {
                error "$table_path: cannot read '$word' on $name"
            }
            if {[dict exists $pins $key]} {
                lassign [dict get $pins $key] pin_x pin_y
                append out "C {devices/lab_pin.sym} [expr {$x + $pin_x}] [expr {$y + $pin_y}] 0 0 {name=l_${name}_$key lab=$value}\n"
                lappend wired $key
            } else {
                append attributes " $key=$value"
            }
        }
        foreach pin [dict keys $pins] {
            if {$pin ni $wired} {
                error "$table_path: pin $pin of $name is not connected"
            }
        }
        if {$symbol ni {capa res}} {
            append attributes " model=$symbol spiceprefix=X"
        }
        append out "C {$symbol_ref} $x $y 0 0 {$attributes}\n"
        if {$reason ne ""} {
            append out "T {$reason} [expr {$x + 40}] [expr {$y + 40}] 0 0 0.2 0.2 {}\n"
        }
        incr row
        if {$row == 8} {
            set row 0
            incr column
        }
    }
    return $out
}

if {$argc != 2} {
    puts stderr "usage: typeout_sch.tcl TABLE SCHEMATIC"
    exit 2
}
set handle [open [lindex $argv 1] w]
puts -nonewline $handle [typeout [lindex $argv 0]]
close $handle
