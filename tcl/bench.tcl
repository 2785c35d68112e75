# Shared steps of the Tcl command benches: decks, ngspice runs, trim and loop

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Trim target: the ITEST that gives 75 MHz of loop UGBW on the extracted core at tt, 27 C and
    # 1.8 V (73.9 MHz at 19.76 uA, code 0111). The bias puts it 2% under ITEST at code 1000, so
    # tt trims to 0111 and the ss and ff codes keep their room from the ends of the DAC with
    # mismatch. MTEST is four tail units, so ITEST reads half the tail current.
    variable itest_target 20.0e-6

    # Trim search conditions: a production part is trimmed once at nominal supply and room
    # temperature, then used over the whole supply and temperature range.
    variable trim_temp 27
    variable trim_vdd 1.8
}

proc bench::setting {name} {
    global env
    if {![info exists env(SIGNOFF_$name)] || $env(SIGNOFF_$name) eq ""} {
        error "SIGNOFF_$name is not set: run this bench through signoff"
    }
    return $env(SIGNOFF_$name)
}

# VCM_REF of a corner parameter or --at setting, 1.0 V when signoff sets none
proc bench::vcm_ref {} {
    global env
    if {![info exists env(SIGNOFF_VCM_REF)] || $env(SIGNOFF_VCM_REF) eq ""} {
        return 1.0
    }
    set value $env(SIGNOFF_VCM_REF)
    if {![string is double -strict $value] || !($value > 0.0 && $value < 2.0)} {
        error "SIGNOFF_VCM_REF must be a voltage between 0 and 2 V, got \"$value\""
    }
    return $value
}

source [file join $bench::root tcl netlist.tcl]

# Cells that the command line claims are extracted (--extracted CELL)
namespace eval bench {
    variable extracted {}
}

# Command-line options of a command bench
proc bench::options {arguments} {
    variable extracted
    set extracted {}
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --extracted {
                if {[llength $arguments] == 0 || [string match -* [lindex $arguments 0]]} {
                    error "--extracted needs a cell name"
                }
                set arguments [lassign $arguments cell]
                lappend extracted [string tolower $cell]
            }
            default {
                error "unknown option \"$option\": a bench takes only --extracted CELL"
            }
        }
    }
    return $extracted
}

# ngspice in the run folder, one thread
proc bench::run {name text} {
    set dir [setting DIR]
    set init [file join $dir .spiceinit]
    if {![file exists $init]} {
        set handle [open $init w]
        puts $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
        close $handle
    }
    set deck [file join $dir $name.sp]
    set handle [open $deck w]
    puts $handle $text
    close $handle

    # ngspice writes its wrdata tables into the working folder
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set status [catch {exec -ignorestderr ngspice -b $deck >& $log} message]
    cd $here
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $name.sp: $message"
    }
    foreach pattern {{^\s*Error} {simulation\(s\) aborted} {Timestep too small} {run simulation\(s\) aborted}} {
        if {[regexp -line -nocase $pattern $output line]} {
            error "ngspice reported a failure in $name.sp: $line"
        }
    }
    return $output
}

# An extracted cell is flat: its body instances kit devices and no subcircuit of ours
proc bench::is_extracted {cells cell} {
    set masters [dict values [dict get $cells $cell]]
    if {[llength $masters] == 0} {
        return 0
    }
    foreach master $masters {
        if {![string match sky130_fd_pr__* $master]} {
            return 0
        }
    }
    return 1
}

# Corner header, optionally overriding temperature and supply (the last .temp and .param win).
# A project SPICE file comes after signoff's cells only when it defines none of them, so no
# cell of ours relies on ngspice keeping the first of two .subckt of one name, and none comes
# once signoff supplies the whole macro.
proc bench::header {{temp ""} {vdd ""}} {
    variable root
    variable extracted
    set netlist [setting NETLIST]
    set cells [netlist::cells $netlist]

    foreach cell $extracted {
        if {![dict exists $cells $cell]} {
            error "--extracted $cell: the cells file $netlist defines no $cell"
        }
        if {![is_extracted $cells $cell]} {
            set masters [lsort -unique [dict values [dict get $cells $cell]]]
            error "--extracted $cell: $cell in $netlist is not the extracted, flat netlist\
                   (it instances [join $masters {, }]), as under signoff's --schematic"
        }
    }

    set text ".include [setting HEADER]\n"
    if {$temp ne ""} {
        append text ".temp $temp\n"
    }
    if {$vdd ne ""} {
        append text ".param vdd=$vdd\n"
    }
    append text ".include $netlist\n"
    if {[dict exists $cells weaktel]} {
        return $text
    }
    foreach name {weaktel_core weaktel} {
        set path [file join $root spice $name.spice]
        set defined 0
        foreach cell [dict keys [netlist::cells $path]] {
            if {[dict exists $cells $cell]} {
                set defined 1
            }
        }
        if {!$defined} {
            append text ".include $path\n"
        }
    }
    return $text
}

# Nodesets of the macro under the names of the netlist in use, since an expression on a node that
# is not there stops ngspice: the flat macro's own file, or the bias cells and ports with the
# core's file for the core as it is simulated
proc bench::nodesets {} {
    variable root
    set cells [netlist::cells [setting NETLIST]]
    if {[dict exists $cells weaktel] && [is_extracted $cells weaktel]} {
        return ".include [file join $root benches nodesets_macro.spice]\n"
    }
    if {[dict exists $cells weaktel_core] && [is_extracted $cells weaktel_core]} {
        set core extracted
    } else {
        set core schematic
    }
    set text ".include [file join $root benches nodesets.spice]\n"
    append text ".include [file join $root benches nodesets_$core.spice]\n"
    return $text
}

proc bench::trim_sources {code} {
    set text ""
    foreach bit [trim::bits $code] pin {3 2 1 0} {
        append text "Vtrim$pin trim$pin 0 {[expr {$bit ? "vdd" : "0"}]}\n"
    }
    return $text
}

# ITEST of the whole macro in unity feedback, held at 0.9 V by the tester, current averaged
# after the bias settles; another control section may read more of the same run
proc bench::itest_deck {code temp vdd {control ""}} {
    if {$control eq ""} {
        set control ".control\nsave i(vitest)\ntran 10n 4u\nlet sink = -i(vitest)\nmeas tran iavg avg sink from=3u to=4u\n"
        append control "echo \"itest = \$&iavg\"\n.endc\n"
    }
    set text "* ITEST at code [trim::format $code]\n"
    append text [header $temp $vdd]
    append text "Vdd vdd 0 {vdd}\n"
    append text [trim_sources $code]
    append text ".param vcm_ref=[vcm_ref]\nVref ref 0 {vcm_ref}\nRref ref vcm_ref 1k\n"
    append text "Vitest itest 0 0.9\n"
    append text "xdut vdd 0 inp inn outp outn vcm_ref trim3 trim2 trim1 trim0 itest weaktel\n"
    append text "Cloadp outp 0 0.5p\nCloadn outn 0 0.5p\nRfbp outp inn 1k\nRfbn outn inp 1k\n"
    append text [nodesets]
    append text $control
    append text ".end\n"
    return $text
}

# Instances of an extracted cell whose gate is GATE and whose channel joins DRAIN to SOURCE in
# either order, one a finger: the tail fingers of the flat macro, for their currents
proc bench::fingers {path cell drain gate source} {
    set found {}
    foreach element [lindex [netlist::body $path $cell] 1] {
        lassign $element line words
        if {![string match x* [lindex $words 0]] || [llength $words] < 6} continue
        lassign $words name d g s
        if {$g ne $gate} continue
        if {($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain)} {
            lappend found $name
        }
    }
    if {[llength $found] == 0} {
        error "$path: no device of $cell from $drain to $source with its gate on $gate"
    }
    return $found
}

proc bench::itest {code temp vdd} {
    return [trim::read_itest [itest_text itest $temp $vdd $code]]
}

# Code search at trim conditions with the corner's process and resistors. The verify runs
# repeat codes of the search, so their decks and logs get a name of their own.
proc bench::search {} {
    variable itest_target
    variable trim_temp
    variable trim_vdd
    return [trim::search $itest_target [list bench::itest_text itest $trim_temp $trim_vdd] \
        [list bench::itest_text itest_verify $trim_temp $trim_vdd]]
}

proc bench::itest_text {stem temp vdd code} {
    return [run ${stem}_[trim::format $code]_[string map {. p} $vdd]_$temp [itest_deck $code $temp $vdd]]
}

# Unity-feedback loop, each output onto the opposite input through a differential Tian probe
proc bench::loop_deck {tag code temp vdd} {
    variable root
    set text "* Differential loop gain at code [trim::format $code]\n"
    append text [header $temp $vdd]
    append text "Vdd vdd 0 {vdd}\n"
    append text [trim_sources $code]
    append text ".param vcm_ref=[vcm_ref]\nVref ref 0 {vcm_ref}\nRref ref vcm_ref 1k\n"
    append text "xdut vdd 0 inp inn outp outn vcm_ref trim3 trim2 trim1 trim0 0 weaktel\n"
    append text "Cloadp outp 0 0.5p\nCloadn outn 0 0.5p\n"
    append text "Vprobep fbp outp dc 0 ac 0\nIprobep 0 outp dc 0 ac 0\nRwirep fbp inn 1\n"
    append text "Vproben fbn outn dc 0 ac 0\nIproben 0 outn dc 0 ac 0\nRwiren fbn inp 1\n"
    append text [nodesets]
    append text [loop_readout loop_$tag.txt]
    append text ".end\n"
    return $text
}

# Control section of a differential Tian probe (Vprobep, Iprobep on outp; Vproben, Iproben on
# outn), writing frequency, real and imaginary T to FILE.
# Both injections are antisymmetric and both sides are read, half their difference. A mismatched
# netlist turns part of the drive into common mode, and one side alone then reads that too.
# T follows from Middlebrook's double injection.
proc bench::loop_readout {file} {
    set text ".control\n"
    append text "alter @vprobep\[acmag\] = 1\nalter @vproben\[acmag\] = 1\nalter @vproben\[acphase\] = 180\n"
    append text "ac dec 20 100 10g\nlet b = (v(outp) - v(outn))/2\n"
    append text "alter @vprobep\[acmag\] = 0\nalter @vproben\[acmag\] = 0\n"
    append text "alter @iprobep\[acmag\] = 1\nalter @iproben\[acmag\] = 1\nalter @iproben\[acphase\] = 180\n"
    append text "ac dec 20 100 10g\nlet c = (i(vprobep) - i(vproben))/2\n"
    append text "let tv = -ac1.b/(1 + ac1.b)\nlet ti = -(1 + c)/c\nlet t = (tv*ti - 1)/(tv + ti + 2)\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata $file real(t) imag(t)\n"
    append text ".endc\n"
    return $text
}

# The loop's table of frequency, real and imaginary T
proc bench::loop_table {tag code {temp ""} {vdd ""}} {
    set name loop_$tag
    run $name [loop_deck $tag $code $temp $vdd]
    return [measure::read_table [file join [setting DIR] $name.txt]]
}

proc bench::loop {tag code {temp ""} {vdd ""}} {
    return [measure::loop [loop_table $tag $code $temp $vdd]]
}

proc bench::print {name value} {
    puts [format "%s = %.6g" $name $value]
}
