# Figures from ngspice wrdata tables

namespace eval measure {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable pi [expr {acos(-1.0)}]
}

proc measure::is_number {value} {
    variable number
    return [regexp $number $value]
}

proc measure::check_positive {name value} {
    if {![is_number $value] || $value <= 0.0} {
        error "$name must be a positive number, got \"$value\""
    }
    return [expr {double($value)}]
}

# Whole text of a file
proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc measure::read_table {path} {
    if {![file isfile $path]} {
        error "no table file $path"
    }
    set text [read_text $path]

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines [list $number [regexp -all -inline {\S+} $line]]
        }
    }
    if {[llength $lines] == 0} {
        error "table $path is empty"
    }

    # Header of vector names, written by wr_vecnames
    set names [lindex $lines 0 1]
    if {[is_number [lindex $names 0]]} {
        error "table $path has no header line of vector names (set wr_vecnames)"
    }
    set width [llength $names]

    set rows {}
    foreach entry [lrange $lines 1 end] {
        lassign $entry number fields
        if {[llength $fields] != $width} {
            error "$path line $number has [llength $fields] fields, the header has $width"
        }
        set row {}
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number has a field that is not a finite number: $field"
            }
            lappend row [expr {double($field)}]
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "table $path has [llength $rows] data rows, at least 2 are needed"
    }
    return [dict create names $names rows $rows]
}

# Leading columns of a table as lists, with more columns allowed only when asked for
proc measure::columns {table count what {extra 0}} {
    set names [dict get $table names]
    if {[llength $names] < $count || (!$extra && [llength $names] > $count)} {
        set needed [expr {$extra ? "at least $count" : $count}]
        error "$what table needs $needed columns, got [llength $names] ([join $names {, }])"
    }
    set result [lrepeat $count {}]
    foreach row [dict get $table rows] {
        for {set index 0} {$index < $count} {incr index} {
            lset result $index end+1 [lindex $row $index]
        }
    }
    set scale [lindex $result 0]
    for {set index 1} {$index < [llength $scale]} {incr index} {
        if {[lindex $scale $index] < [lindex $scale $index-1]} {
            error "$what table: [lindex $names 0] decreases at row [expr {$index + 1}]"
        }
    }
    return $result
}

proc measure::interpolate {x0 y0 x1 y1 x} {
    if {$x1 == $x0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# First falling crossing of level, returned as {index x}
proc measure::fall_through {xs ys level} {
    for {set index 0} {$index < [llength $ys] - 1} {incr index} {
        set y0 [lindex $ys $index]
        set y1 [lindex $ys $index+1]
        if {$y0 >= $level && $y1 < $level} {
            set x [interpolate $y0 [lindex $xs $index] $y1 [lindex $xs $index+1] $level]
            return [list $index $x]
        }
    }
    return {}
}

# Frequency, log frequency, gain in dB and unwrapped phase in degrees of a loop-gain table of
# frequency, real and imaginary columns
proc measure::bode {table} {
    variable pi

    lassign [columns $table 3 "loop gain"] frequencies reals imags
    if {[lindex [dict get $table names] 0] ne "frequency"} {
        error "loop gain table must start with a frequency column, got [lindex [dict get $table names] 0]"
    }
    if {[lindex $frequencies 0] <= 0.0} {
        error "loop gain table has a frequency of zero or below"
    }

    set logs {}
    set gains {}
    set phases {}
    foreach frequency $frequencies real $reals imag $imags {
        set magnitude [expr {hypot($real, $imag)}]
        if {$magnitude == 0.0} {
            error "loop gain is zero at $frequency Hz"
        }
        lappend logs [expr {log10($frequency)}]
        lappend gains [expr {20.0 * log10($magnitude)}]
        set raw [expr {atan2($imag, $real) * 180.0 / $pi}]
        if {[llength $phases] == 0} {
            set phase $raw
        } else {
            set step [expr {$raw - $previous}]
            set phase [expr {$phase + $step - 360.0 * round($step / 360.0)}]
        }
        set previous $raw
        lappend phases $phase
    }

    # A loop gain of the wrong sign starts near 180 degrees and gives a margin that looks fine
    if {abs([lindex $phases 0]) > 90.0} {
        error "loop gain phase is [format %.1f [lindex $phases 0]] degrees at the first\
               frequency, so T is not positive at low frequency (check the sign of T)"
    }
    return [list $frequencies $logs $gains $phases]
}

proc measure::loop {table} {
    lassign [bode $table] frequencies logs gains phases

    # Gain at 1 kHz
    set reference 3.0
    if {$reference < [lindex $logs 0] || $reference > [lindex $logs end]} {
        error "1 kHz is outside the loop gain table ([lindex $frequencies 0] to [lindex $frequencies end] Hz)"
    }
    for {set index 0} {[lindex $logs $index+1] < $reference} {incr index} {}
    set dc_gain_db [interpolate [lindex $logs $index] [lindex $gains $index] \
                        [lindex $logs $index+1] [lindex $gains $index+1] $reference]

    # Unity gain and margin
    if {[lindex $gains 0] < 0.0} {
        error "loop gain is below 1 at the first frequency ([lindex $frequencies 0] Hz)"
    }
    set crossing [fall_through $logs $gains 0.0]
    if {$crossing eq ""} {
        error "loop gain never falls through 1 within the table"
    }
    lassign $crossing index unity
    set phase [interpolate [lindex $logs $index] [lindex $phases $index] \
                   [lindex $logs $index+1] [lindex $phases $index+1] $unity]

    set result [dict create \
        dc_gain_db $dc_gain_db \
        ugbw_hz [expr {10.0 ** $unity}] \
        pm_deg [expr {180.0 + $phase}]]

    foreach level {135 150} {
        set crossing [fall_through $logs $phases -$level]
        if {$crossing eq ""} {
            dict set result f${level}_hz none
        } else {
            dict set result f${level}_hz [expr {10.0 ** [lindex $crossing 1]}]
        }
    }
    return $result
}

# The target CM is the fourth column, v(ref), which may ramp with VDD. Later columns are ignored.
proc measure::startup {table vdd band} {
    set vdd [check_positive VDD $vdd]
    set band [check_positive "CM band" $band]
    lassign [columns $table 4 "start-up" 1] times supplies commons references

    # Supply at 90%
    set threshold [expr {0.9 * $vdd}]
    set t90 {}
    for {set index 0} {$index < [llength $times]} {incr index} {
        if {[lindex $supplies $index] >= $threshold} {
            if {$index == 0} {
                set t90 [lindex $times 0]
            } else {
                set t90 [interpolate [lindex $supplies $index-1] [lindex $times $index-1] \
                             [lindex $supplies $index] [lindex $times $index] $threshold]
            }
            break
        }
    }
    if {$t90 eq ""} {
        error "VDD never reaches 90% of $vdd V"
    }

    # Last entry of the CM into its band
    set errors {}
    foreach common $commons reference $references {
        lappend errors [expr {$common - $reference}]
    }
    if {abs([lindex $errors end]) > $band} {
        error "output CM is [format %.4g [lindex $errors end]] V from its target at the\
               last point, outside the $band V band"
    }
    set outside -1
    for {set index [expr {[llength $errors] - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $errors $index]) > $band} {
            set outside $index
            break
        }
    }
    if {$outside < 0} {
        set t_in [lindex $times 0]
    } else {
        set error0 [lindex $errors $outside]
        set edge [expr {$error0 > 0.0 ? $band : -$band}]
        set t_in [interpolate $error0 [lindex $times $outside] \
                      [lindex $errors $outside+1] [lindex $times $outside+1] $edge]
    }
    return [expr {max(0.0, $t_in - $t90) * 1e6}]
}

# First time after FROM that the values pass LEVEL in the direction of SWING
proc measure::crossing_after {times values level from to swing} {
    set sign [expr {$swing > 0.0 ? 1.0 : -1.0}]
    for {set index 0} {$index < [llength $times] - 1} {incr index} {
        set time [lindex $times $index+1]
        if {$time <= $from} continue
        if {[lindex $times $index] > $to} break
        set y0 [expr {$sign * ([lindex $values $index] - $level)}]
        set y1 [expr {$sign * ([lindex $values $index+1] - $level)}]
        if {$y0 < 0.0 && $y1 >= 0.0} {
            return [interpolate $y0 [lindex $times $index] $y1 $time 0.0]
        }
    }
    return ""
}

proc measure::settle {table t0 tol} {
    if {![is_number $t0]} {
        error "T0 must be a time in seconds, got \"$t0\""
    }
    set tol [check_positive tolerance $tol]
    lassign [columns $table 2 "settling"] times values
    if {$t0 < [lindex $times 0] || $t0 > [lindex $times end]} {
        error "T0 = $t0 s is outside the table ([lindex $times 0] to [lindex $times end] s)"
    }

    # Window from T0 to the end, starting with the value at T0
    set index 0
    while {$index < [llength $times] && [lindex $times $index] <= $t0} {
        incr index
    }
    if {$index == [llength $times]} {
        set start [lindex $values end]
    } else {
        set start [interpolate [lindex $times $index-1] [lindex $values $index-1] \
                       [lindex $times $index] [lindex $values $index] $t0]
    }
    set window_times [concat [list $t0] [lrange $times $index end]]
    set window_values [concat [list $start] [lrange $values $index end]]

    set final [lindex $values end]
    set step [expr {$final - $start}]
    if {$step == 0.0} {
        error "no step after T0 = $t0 s (the final value equals the value at T0)"
    }
    set band [expr {$tol * abs($step)}]
    set direction [expr {$step > 0.0 ? 1.0 : -1.0}]

    # Last exit from the band, looking back from the end
    set settle_s 0.0
    for {set index [expr {[llength $window_values] - 1}]} {$index >= 0} {incr index -1} {
        set deviation [expr {[lindex $window_values $index] - $final}]
        if {abs($deviation) > $band} {
            set edge [expr {$deviation > 0.0 ? $band : -$band}]
            set crossing [interpolate $deviation [lindex $window_times $index] \
                              [expr {[lindex $window_values $index+1] - $final}] \
                              [lindex $window_times $index+1] $edge]
            set settle_s [expr {$crossing - $t0}]
            break
        }
    }

    # Overshoot beyond the final value in the direction of the step
    set peak 0.0
    foreach value $window_values {
        set peak [expr {max($peak, $direction * ($value - $final))}]
    }
    return [dict create settle_s $settle_s overshoot_pct [expr {100.0 * $peak / abs($step)}]]
}

proc measure::worst {values which} {
    if {$which ni {min max}} {
        error "worst takes min or max, got \"$which\""
    }
    if {[llength $values] == 0} {
        error "worst of an empty list"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "worst: \"$value\" is not a number"
        }
    }
    return [tcl::mathfunc::$which {*}$values]
}

# Position of a named column other than the scale
proc measure::column_index {table column} {
    set names [dict get $table names]
    set index [lsearch -exact $names $column]
    if {$index < 1} {
        error "table has no column $column besides its scale ([join $names {, }])"
    }
    return $index
}

# Time average of one column from FROM to the end of the table, by the trapezoid rule
proc measure::mean_after {table column from} {
    return [mean_between $table $column $from end]
}

# Time average of one column from FROM to TO (a time, or end), by the trapezoid rule
proc measure::mean_between {table column from to} {
    set index [column_index $table $column]
    set names [dict get $table names]
    lassign [columns $table [llength $names] "mean"] times
    set values {}
    foreach row [dict get $table rows] {
        lappend values [lindex $row $index]
    }
    if {$to eq "end"} {
        set to [lindex $times end]
    }
    if {![is_number $from] || ![is_number $to]} {
        error "mean window must be two times, got \"$from\" and \"$to\""
    }
    if {$from < [lindex $times 0] || $from >= [lindex $times end]} {
        error "mean from $from lies outside the table ([lindex $times 0] to [lindex $times end])"
    }
    if {$to <= $from || $to > [lindex $times end]} {
        error "mean to $to must lie after $from and inside the table (to [lindex $times end])"
    }

    set area 0.0
    for {set point 0} {$point < [llength $times] - 1} {incr point} {
        set t0 [lindex $times $point]
        set t1 [lindex $times $point+1]
        if {$t1 <= $from || $t0 >= $to} continue
        set y0 [lindex $values $point]
        set y1 [lindex $values $point+1]
        if {$t0 < $from} {
            set y0 [interpolate $t0 $y0 $t1 $y1 $from]
            set t0 $from
        }
        if {$t1 > $to} {
            set y1 [interpolate [lindex $times $point] [lindex $values $point] $t1 $y1 $to]
            set t1 $to
        }
        set area [expr {$area + 0.5 * ($y0 + $y1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($to - $from)}]
}
