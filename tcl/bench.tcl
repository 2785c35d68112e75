# Shared steps of the Tcl command benches: decks, ngspice runs, trim and loop

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Trim target: the ITEST that gives 75 MHz of loop UGBW on the extracted core at tt, 27 C and
    # 1.8 V (code 1000), which leaves the ss and ff codes three steps from the ends of the DAC.
    variable itest_target 5.62e-6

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

# Corner header, optionally overriding temperature and supply (the last .temp and .param win)
proc bench::header {{temp ""} {vdd ""}} {
    variable root
    set text ".include [setting HEADER]\n"
    if {$temp ne ""} {
        append text ".temp $temp\n"
    }
    if {$vdd ne ""} {
        append text ".param vdd=$vdd\n"
    }
    append text ".include [setting NETLIST]\n"
    append text ".include $root/spice/weaktel_core.spice\n"
    append text ".include $root/spice/weaktel.spice\n"
    return $text
}

proc bench::trim_sources {code} {
    set text ""
    foreach bit [trim::bits $code] pin {3 2 1 0} {
        append text "Vtrim$pin trim$pin 0 {[expr {$bit ? "vdd" : "0"}]}\n"
    }
    return $text
}

# Bias cell alone: ITEST held at 0.9 V by the tester, current averaged after the bias settles
proc bench::itest_deck {code temp vdd} {
    variable root
    set text "* ITEST at code [trim::format $code]\n"
    append text [header $temp $vdd]
    append text "Vdd vdd 0 {vdd}\n"
    append text [trim_sources $code]
    append text "Vitest itest 0 0.9\n"
    append text "xbias vdd 0 trim3 trim2 trim1 trim0 vbn itest weaktel_bias\n"
    append text ".include $root/benches/nodesets_bias.spice\n"
    append text ".control\nsave i(vitest)\ntran 10n 4u\nlet sink = -i(vitest)\nmeas tran iavg avg sink from=3u to=4u\n"
    append text "echo \"itest = \$&iavg\"\n.endc\n.end\n"
    return $text
}

proc bench::itest {code temp vdd} {
    return [trim::read_itest [itest_text $temp $vdd $code]]
}

# Code search at trim conditions with the corner's process and resistors
proc bench::search {} {
    variable itest_target
    variable trim_temp
    variable trim_vdd
    return [trim::search $itest_target [list bench::itest_text $trim_temp $trim_vdd]]
}

proc bench::itest_text {temp vdd code} {
    return [run itest_[trim::format $code]_[string map {. p} $vdd]_$temp [itest_deck $code $temp $vdd]]
}

# Unity-feedback loop, each output onto the opposite input through a differential Tian probe.
# The probe's voltage and current injections are antisymmetric, so only the differential mode
# is excited; T then follows from Middlebrook's double injection.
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
    append text ".include $root/benches/nodesets.spice\n"
    append text ".control\n"
    append text "alter @vprobep\[acmag\] = 1\nalter @vproben\[acmag\] = 1\nalter @vproben\[acphase\] = 180\n"
    append text "ac dec 20 100 10g\nlet b = v(outp)\n"
    append text "alter @vprobep\[acmag\] = 0\nalter @vproben\[acmag\] = 0\n"
    append text "alter @iprobep\[acmag\] = 1\nalter @iproben\[acmag\] = 1\nalter @iproben\[acphase\] = 180\n"
    append text "ac dec 20 100 10g\nlet c = i(vprobep)\n"
    append text "let tv = -ac1.b/(1 + ac1.b)\nlet ti = -(1 + c)/c\nlet t = (tv*ti - 1)/(tv + ti + 2)\n"
    append text "set wr_singlescale\nset wr_vecnames\n"
    append text "wrdata loop_$tag.txt real(t) imag(t)\n"
    append text ".endc\n.end\n"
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
