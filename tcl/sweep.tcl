# Datasheet figures from the sweep tables of the datasheet benches

namespace eval sweep {}

proc sweep::check_number {name value} {
    if {![measure::is_number $value]} {
        error "$name must be a number, got \"$value\""
    }
    return [expr {double($value)}]
}

# Buffer settling error as the buffer bench reads it: the change of v(outp) - v(outn) against the
# ideal step, in percent of the step
proc sweep::step_error_pct {before after step} {
    return [expr {100.0 * abs(($after - $before) - $step) / abs($step)}]
}

# Output swing from the level sweep of the swing bench. Each row holds the output level before
# and after a step of STEP volts and the output CM on both sides of it. The level of a row is the
# middle of its step. On each side of zero the swing ends where the CM has moved by CM_LIMIT
# from its value at zero level or the error has grown by ERROR_FACTOR, whichever comes first.
proc sweep::swing {table step cm_limit error_factor} {
    set step [check_number step $step]
    set cm_limit [measure::check_positive "CM limit" $cm_limit]
    set error_factor [measure::check_positive "error factor" $error_factor]
    if {$step == 0.0} {
        error "the step of the swing sweep must not be zero"
    }
    lassign [measure::columns $table 5 "swing"] nominal befores afters commons_before commons_after

    set levels {}
    set errors {}
    set commons {}
    foreach before $befores after $afters common_before $commons_before common_after $commons_after {
        lappend levels [expr {($before + $after) / 2.0}]
        lappend errors [step_error_pct $before $after $step]
        lappend commons [expr {($common_before + $common_after) / 2.0}]
    }
    for {set index 1} {$index < [llength $levels]} {incr index} {
        if {[lindex $levels $index] <= [lindex $levels $index-1]} {
            error "swing table: the output level does not rise at row [expr {$index + 1}]"
        }
    }
    if {[lindex $levels 0] >= 0.0 || [lindex $levels end] <= 0.0} {
        error "swing table does not span zero level ([lindex $levels 0] to [lindex $levels end] V)"
    }

    # Reference values at zero level
    for {set zero 0} {[lindex $levels $zero+1] < 0.0} {incr zero} {}
    set x0 [lindex $levels $zero]
    set x1 [lindex $levels $zero+1]
    set common_zero [measure::interpolate $x0 [lindex $commons $zero] $x1 [lindex $commons $zero+1] 0.0]
    set error_zero [measure::interpolate $x0 [lindex $errors $zero] $x1 [lindex $errors $zero+1] 0.0]
    if {$error_zero <= 0.0} {
        error "swing table: the settling error at zero level is not positive"
    }
    set error_limit [expr {$error_factor * $error_zero}]

    set shifts {}
    foreach common $commons {
        lappend shifts [expr {abs($common - $common_zero)}]
    }
    set result [dict create cm_zero $common_zero error_zero_pct $error_zero]
    set sides [dict create positive {} negative {}]
    for {set index [expr {$zero + 1}]} {$index < [llength $levels]} {incr index} {
        dict lappend sides positive $index
    }
    for {set index $zero} {$index >= 0} {incr index -1} {
        dict lappend sides negative $index
    }
    dict for {side indices} $sides {
        set cm [first_beyond $levels $shifts 0.0 $cm_limit $indices]
        set err [first_beyond $levels $errors $error_zero $error_limit $indices]
        dict set result ${side}_cm $cm
        dict set result ${side}_error $err
        if {$cm eq "none" && $err eq "none"} {
            error "swing table: neither limit is reached on the $side side within the sweep"
        }
        if {$err eq "none" || ($cm ne "none" && abs($cm) <= abs($err))} {
            dict set result $side [expr {abs($cm)}]
            dict set result ${side}_by cm
        } else {
            dict set result $side [expr {abs($err)}]
            dict set result ${side}_by error
        }
    }
    dict set result swing [expr {min([dict get $result positive], [dict get $result negative])}]
    return $result
}

# Level at which VALUES first reach LIMIT, walking INDICES outward from zero level, where the
# value is ZERO_VALUE
proc sweep::first_beyond {levels values zero_value limit indices} {
    set previous_level 0.0
    set previous_value $zero_value
    foreach index $indices {
        set level [lindex $levels $index]
        set value [lindex $values $index]
        if {$value >= $limit} {
            return [measure::interpolate $previous_value $previous_level $value $level $limit]
        }
        set previous_level $level
        set previous_value $value
    }
    return none
}

# Slope of one edge between 20 and 80% of its swing. The edge starts after T0 from the value
# at T0 and ends at the value at T1. Returns the rate in V/s with its sign.
proc sweep::slope {table t0 t1} {
    set t0 [check_number T0 $t0]
    set t1 [check_number T1 $t1]
    if {$t1 <= $t0} {
        error "the edge window must end after it starts ($t0 to $t1 s)"
    }
    lassign [measure::columns $table 2 "slope"] times values
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end]} {
        error "edge window $t0 to $t1 s lies outside the table ([lindex $times 0] to [lindex $times end] s)"
    }
    set initial [value_at $times $values $t0]
    set final [value_at $times $values $t1]
    set swing [expr {$final - $initial}]
    if {$swing == 0.0} {
        error "no edge between $t0 and $t1 s"
    }
    set low [expr {$initial + 0.2 * $swing}]
    set high [expr {$initial + 0.8 * $swing}]
    set t20 [measure::crossing_after $times $values $low $t0 $t1 $swing]
    set t80 [measure::crossing_after $times $values $high $t0 $t1 $swing]
    if {$t20 eq "" || $t80 eq ""} {
        error "the edge between $t0 and $t1 s does not pass both 20 and 80% of its swing"
    }
    if {$t80 <= $t20} {
        error "the edge passes 80% of its swing before 20%"
    }
    return [dict create rate [expr {0.6 * $swing / ($t80 - $t20)}] t20 $t20 t80 $t80 \
                initial $initial final $final]
}

proc sweep::value_at {times values time} {
    for {set index 0} {$index < [llength $times] - 1} {incr index} {
        if {[lindex $times $index+1] >= $time} {
            return [measure::interpolate [lindex $times $index] [lindex $values $index] \
                        [lindex $times $index+1] [lindex $values $index+1] $time]
        }
    }
    return [lindex $values end]
}

# Value of a spectrum at one frequency, interpolated in log-log
proc sweep::at_frequency {table frequency} {
    set frequency [measure::check_positive frequency $frequency]
    lassign [measure::columns $table 2 "spectrum"] frequencies values
    if {[lindex [dict get $table names] 0] ne "frequency"} {
        error "spectrum table must start with a frequency column, got [lindex [dict get $table names] 0]"
    }
    set low [lindex $frequencies 0]
    set high [lindex $frequencies end]
    if {$frequency < $low * (1.0 - 1e-9) || $frequency > $high * (1.0 + 1e-9)} {
        error "$frequency Hz is outside the spectrum ($low to $high Hz)"
    }
    foreach value $values {
        if {$value <= 0.0} {
            error "spectrum has a value of zero or below: $value"
        }
    }
    set frequency [expr {min(max($frequency, $low), $high)}]
    for {set index 0} {$index < [llength $frequencies] - 2 && [lindex $frequencies $index+1] < $frequency} {incr index} {}
    set f0 [lindex $frequencies $index]
    set f1 [lindex $frequencies $index+1]
    set log_value [measure::interpolate [expr {log10($f0)}] [expr {log10([lindex $values $index])}] \
                       [expr {log10($f1)}] [expr {log10([lindex $values $index+1])}] [expr {log10($frequency)}]]
    return [expr {10.0 ** $log_value}]
}

# Mean, sample standard deviation and the value of largest magnitude
proc sweep::statistics {values} {
    if {[llength $values] < 2} {
        error "statistics need at least two values, got [llength $values]"
    }
    set numbers {}
    foreach value $values {
        lappend numbers [check_number value $value]
    }
    set count [llength $numbers]
    set mean [expr {[tcl::mathop::+ {*}$numbers] / $count}]
    set squares 0.0
    set worst [lindex $numbers 0]
    foreach value $numbers {
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] worst $worst]
}

# Range and step of the trim DAC from the ITEST of every code, in percent of the target
proc sweep::trim_range {currents target} {
    set target [measure::check_positive "ITEST target" $target]
    if {[llength $currents] != $trim::codes} {
        error "trim sweep needs $trim::codes currents, got [llength $currents]"
    }
    set numbers {}
    foreach current $currents {
        lappend numbers [measure::check_positive ITEST $current]
    }
    set steps {}
    for {set code 1} {$code < [llength $numbers]} {incr code} {
        lappend steps [expr {100.0 * ([lindex $numbers $code] - [lindex $numbers $code-1]) / $target}]
    }
    return [dict create \
        low_pct [expr {100.0 * ([lindex $numbers 0] - $target) / $target}] \
        high_pct [expr {100.0 * ([lindex $numbers end] - $target) / $target}] \
        step_mean_pct [expr {[tcl::mathop::+ {*}$steps] / [llength $steps]}] \
        step_min_pct [tcl::mathfunc::min {*}$steps] \
        step_max_pct [tcl::mathfunc::max {*}$steps] \
        steps $steps]
}
