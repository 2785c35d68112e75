# Parameters of the real-number model from the transistor runs, and the model's own run

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable sources {model/weaktel.sv model/weaktel_loop.sv model/weaktel_char.sv}

    # CM run: VCM_REF plateaus (level, start, end), each averaged over a window that stops
    # 5 ns short of the next edge, then code 0000 from 4.5 us for the currents' second point
    variable plateaus {
        1.0 0     1.5e-6
        0.9 1.5e-6 2.5e-6
        1.1 2.5e-6 3.5e-6
    }
    variable window 0.3e-6
    variable code_change 4.5e-6
    variable stop 7.0e-6
    variable current_window {1.0e-6 1.5e-6}
    variable low_current_window {6.0e-6 7.0e-6}
}

# A0, the dominant pole (-3 dB point) and the second pole, from the phase at A0 times the
# dominant pole, where a two-pole loop crosses unity
proc model::poles {table} {
    lassign [measure::bode $table] frequencies logs gains phases

    set a0_db [lindex $gains 0]
    if {$a0_db < 20.0} {
        error "loop gain at [lindex $frequencies 0] Hz is [format %.1f $a0_db] dB, too low to take A0 from"
    }
    set crossing [measure::fall_through $logs $gains [expr {$a0_db - 10.0 * log10(2.0)}]]
    if {$crossing eq ""} {
        error "loop gain never falls 3 dB below its value at [lindex $frequencies 0] Hz"
    }
    set fp1 [expr {10.0 ** [lindex $crossing 1]}]
    if {$fp1 < 10.0 * [lindex $frequencies 0]} {
        error "the -3 dB point ([format %.4g $fp1] Hz) lies within a decade of the first\
               frequency, so the first point is no DC gain"
    }

    set a0 [expr {10.0 ** ($a0_db / 20.0)}]
    set fit [expr {$a0 * $fp1}]
    set log_fit [expr {log10($fit)}]
    if {$log_fit > [lindex $logs end]} {
        error "A0 times the dominant pole ([format %.4g $fit] Hz) lies above the table"
    }
    for {set index 0} {[lindex $logs $index+1] < $log_fit} {incr index} {}
    set phase [measure::interpolate [lindex $logs $index] [lindex $phases $index] \
                   [lindex $logs $index+1] [lindex $phases $index+1] $log_fit]

    # Phase beyond the dominant pole's, all given to the second pole
    set excess [expr {-$phase - atan($fit / $fp1) * 180.0 / $measure::pi}]
    if {$excess <= 0.0 || $excess >= 90.0} {
        error "phase at [format %.4g $fit] Hz is [format %.2f $phase] degrees, which no second\
               pole above the dominant one gives"
    }
    set fp2 [expr {$fit / tan($excess * $measure::pi / 180.0)}]
    return [dict create a0 $a0 fp1_hz $fp1 fp2_hz $fp2 fit_hz $fit]
}

# First time after T0 at which a column reaches FRACTION of the way from BEFORE to AFTER
proc model::step_time {table column t0 before after fraction} {
    set index [measure::column_index $table $column]
    if {$after == $before} {
        error "no step: the values before and after are both $before"
    }
    if {$fraction <= 0.0 || $fraction >= 1.0} {
        error "step fraction must lie between 0 and 1, got $fraction"
    }
    set level [expr {$before + $fraction * ($after - $before)}]

    set columns [measure::columns $table [llength [dict get $table names]] "step"]
    set times [lindex $columns 0]
    set crossing [measure::crossing_after $times [lindex $columns $index] $level $t0 \
                      [lindex $times end] [expr {$after - $before}]]
    if {$crossing eq ""} {
        error "$column never reaches [format %.6g $level] after $t0 s"
    }
    return [expr {max($crossing, $t0) - $t0}]
}

# The transistor run for the CM error, its time constant and the two currents
proc model::cm_deck {} {
    variable plateaus
    variable code_change
    variable stop

    set points {}
    foreach {level start end} $plateaus {
        lappend points [format %.6g $start] $level [format %.6g [expr {$end - 1e-9}]] $level
    }
    lappend points [format %.6g [lindex $plateaus end]] 1.0

    set text "* Model parameters: output CM at VCM_REF 1.0, 0.9 and 1.1 V, then code 0000\n"
    append text [bench::header]
    append text "Vdd vdd 0 {vdd}\n"
    append text "Vtrim3 trim3 0 pwl(0 {vdd} [format %.6g $code_change] {vdd} [format %.6g [expr {$code_change + 1e-9}]] 0)\n"
    append text "Vtrim2 trim2 0 0\nVtrim1 trim1 0 0\nVtrim0 trim0 0 0\n"
    append text ".param vcm_ref=1.0\nVref ref 0 pwl([join $points { }])\nRref ref vcm_ref 1k\n"
    append text "xdut vdd 0 inp inn outp outn vcm_ref trim3 trim2 trim1 trim0 itest weaktel\n"
    append text "Vitest itest 0 0.9\n"
    append text "Cloadp outp 0 0.5p\nCloadn outn 0 0.5p\n"
    append text "Rfbp outp inn 1k\nRfbn outn inp 1k\n"
    append text [bench::nodesets]
    append text ".control\nsave v(outp) v(outn) v(ref) i(vdd) i(vitest)\n"
    append text "tran 0.5n [format %.6g $stop]\n"
    append text "let vocm = (v(outp) + v(outn))/2\nlet supply = -i(vdd)\nlet sink = -i(vitest)\n"
    append text "set wr_singlescale\nset wr_vecnames\nwrdata model_cm.txt vocm v(ref) supply sink\n"
    append text ".endc\n.end\n"
    return $text
}

# Parameters from the CM run's table
proc model::cm_parameters {table} {
    variable plateaus
    variable window
    variable current_window
    variable low_current_window

    set names [dict get $table names]
    if {$names ne {time vocm v(ref) supply sink}} {
        error "model CM table has columns [join $names {, }], expected time, vocm, v(ref), supply, sink"
    }

    set result [dict create]
    foreach {level start end} $plateaus {
        set to [expr {$end - 5e-9}]
        set from [expr {$to - $window}]
        set vocm [measure::mean_between $table vocm $from $to]
        set reference [measure::mean_between $table v(ref) $from $to]
        if {abs($reference - $level) > 1e-3} {
            error "VCM_REF reads [format %.4f $reference] V on its $level V plateau"
        }
        dict set result vocm_$level $vocm
        dict set result cm_err_$level [expr {$vocm - $reference}]
    }

    # Time constant: 63% of the step from 1.0 to 0.9 V, counted from the middle of the edge
    set edge [expr {[lindex $plateaus 2] - 0.5e-9}]
    set tau [step_time $table vocm $edge [dict get $result vocm_1.0] [dict get $result vocm_0.9] \
                 [expr {1.0 - exp(-1.0)}]]
    if {$tau <= 0.0} {
        error "CM time constant reads $tau s"
    }
    dict set result tau_cm $tau

    foreach {name window_times} [list mid $current_window low $low_current_window] {
        lassign $window_times from to
        foreach column {supply sink} {
            set value [measure::mean_between $table $column $from $to]
            if {$value <= 0.0} {
                error "$column current reads $value A in the code [expr {$name eq "mid" ? "1000" : "0000"}] window"
            }
            dict set result ${column}_$name $value
        }
    }
    return $result
}

# Model parameters from the loop's poles and the CM run. The DAC gives DAC_FIXED + code units,
# so ITEST at codes 0000 and 1000 gives the fixed count, and the supply current's fixed part.
proc model::parameters {poles cm} {
    set ratio [expr {[dict get $cm sink_low] / [dict get $cm sink_mid]}]
    if {$ratio <= 0.0 || $ratio >= 1.0} {
        error "ITEST at code 0000 is [format %.4g $ratio] of its value at code 1000, not below it"
    }
    set fixed [expr {8.0 * $ratio / (1.0 - $ratio)}]
    set idd_mid [dict get $cm supply_mid]
    set idd_fixed [expr {([dict get $cm supply_low] - $idd_mid * $ratio) / (1.0 - $ratio)}]

    return [dict create \
        A0 [dict get $poles a0] \
        FP1 [dict get $poles fp1_hz] \
        FP2 [dict get $poles fp2_hz] \
        CM_ERR_0V9 [dict get $cm cm_err_0.9] \
        CM_ERR_1V0 [dict get $cm cm_err_1.0] \
        CM_ERR_1V1 [dict get $cm cm_err_1.1] \
        TAU_CM [dict get $cm tau_cm] \
        ITEST_MID [dict get $cm sink_mid] \
        DAC_FIXED $fixed \
        IDD_MID $idd_mid \
        IDD_FIXED $idd_fixed]
}

# "name = value" lines of the model run, each name exactly once
proc model::read_figures {text names} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {fatal|error|warning} $line]} {
            error "model run: [string trim $line]"
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            error "model run printed an unexpected figure: [string trim $line]"
        }
        if {[dict exists $result $name]} {
            error "model run printed $name twice"
        }
        if {![measure::is_number $value]} {
            error "model run printed $name = $value, not a finite number"
        }
        dict set result $name [expr {double($value)}]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "model run printed no $name"
        }
    }
    return $result
}

# Icarus build and run of the characterisation top in the run folder
proc model::run {parameters} {
    variable root
    variable sources

    set dir [bench::setting DIR]
    set image [file join $dir weaktel_char.vvp]
    set options {}
    dict for {name value} $parameters {
        lappend options -Pweaktel_char.$name=[format %.9e $value]
    }
    set files {}
    foreach source $sources {
        lappend files [file join $root $source]
    }
    if {[catch {exec iverilog -g2012 -o $image {*}$options {*}$files 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    set log [file join $dir weaktel_char.log]
    set status [catch {exec vvp -n $image >& $log} message]
    set handle [open $log]
    set output [read $handle]
    close $handle
    if {$status} {
        error "vvp failed on the model: $message\n$output"
    }
    return [read_figures $output {ugbw_hz pm_deg vocm_0v9 vocm_1v0 vocm_1v1 idd itest}]
}
