# Trim code search on the ITEST current read from ngspice batch output

namespace eval trim {
    variable codes 16
    variable current_max 1e-3

    # Any of these in the output means the run cannot be trusted, even if it printed a value
    variable failure_patterns {
        {^\s*error(:|\s|!|$)}
        {simulation\(s\) aborted}
        {timestep too small}
        {no simulations run}
        {^\s*\.?meas\M.*failed!}
    }
}

# The one "NAME = VALUE" line of a current in ngspice output, in A
proc trim::read_current {text name} {
    variable failure_patterns
    variable current_max

    set values {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        foreach pattern $failure_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                error "ngspice reported a failure: [string trim $line]"
            }
        }
        if {![regexp -nocase "^\\s*$name\\s*=(.*)\$" $line -> rest]} {
            continue
        }

        # A .meas result carries "from= ... to= ..." after the value
        set fields [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $rest =]]
        set value [lindex $fields 0]
        foreach extra [lrange $fields 1 end] {
            if {![regexp -nocase {^(from|to|at)=\S+$} $extra]} {
                error "unexpected text after the [string toupper $name] value: [string trim $line]"
            }
        }
        if {$value eq ""} {
            error "[string toupper $name] line has no value: [string trim $line]"
        }
        if {[regexp -nocase {^[-+]?(nan|inf)} $value]} {
            error "[string toupper $name] is not finite: $value"
        }
        if {![regexp $number $value]} {
            error "[string toupper $name] value is not a number: $value"
        }
        lappend values [expr {double($value)}]
    }

    if {[llength $values] == 0} {
        error "no \"$name = VALUE\" line in the simulator output"
    }
    if {[llength $values] > 1} {
        error "[llength $values] [string toupper $name] lines in the simulator output, expected exactly one"
    }
    set current [lindex $values 0]
    if {$current <= 0.0} {
        error "[string toupper $name] must be positive, read $current A"
    }
    if {$current > $current_max} {
        error "[string toupper $name] of $current A is above the $current_max A sanity limit"
    }
    return $current
}

proc trim::read_itest {text} {
    return [read_current $text itest]
}

proc trim::check_code {code} {
    variable codes
    if {![regexp {^[0-9]+$} $code] || [scan $code %d] >= $codes} {
        error "trim code must be an integer from 0 to [expr {$codes - 1}], got \"$code\""
    }
    return [scan $code %d]
}

proc trim::bits {code} {
    set code [check_code $code]
    set result {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($code >> $bit) & 1}]
    }
    return $result
}

proc trim::format {code} {
    return [::format %04b [check_code $code]]
}

# Simulate one code unless it is already known, and log it in the order run
proc trim::measure_code {simulate code currentsVar triedVar} {
    upvar 1 $currentsVar currents $triedVar tried
    if {[dict exists $currents $code]} {
        return [dict get $currents $code]
    }
    set current [reading $simulate $code [format $code]]
    dict set currents $code $current
    lappend tried [list $code $current]
    return $current
}

proc trim::reading {simulate code label} {
    try {
        set output [{*}$simulate $code]
        return [read_itest $output]
    } on error {message options} {
        dict set options -errorinfo "trim code $label: $message\n[dict get $options -errorinfo]"
        return -options $options "trim code $label: $message"
    }
}

# The verify runs go through their own command when one is given, so that their decks and logs
# stay apart from the search's
proc trim::search {target simulate {verify ""}} {
    variable codes
    variable current_max

    if {![string is double -strict $target] || !($target > 0.0 && $target <= $current_max)} {
        error "trim target must be a positive current in amperes, got \"$target\""
    }
    set target [expr {double($target)}]
    if {$verify eq ""} {
        set verify $simulate
    }
    set currents [dict create]
    set tried {}

    # Successive approximation, MSB first
    set code 0
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        if {[measure_code $simulate $trial currents tried] <= $target} {
            set code $trial
        }
    }
    set last [expr {$codes - 1}]

    # Verify the code and its neighbours on fresh runs. A cached reading would carry any error
    # of the search's own run into the choice.
    set verified {}
    foreach neighbour [list [expr {$code - 1}] $code [expr {$code + 1}]] {
        if {$neighbour >= 0 && $neighbour <= $last} {
            lappend verified [list $neighbour [reading $verify $neighbour "[format $neighbour] (verify)"]]
        }
    }
    set best {}
    foreach pair $verified {
        lassign $pair candidate current
        set distance [expr {abs($current - $target)}]
        if {$best eq "" || $distance < $best_distance} {
            set best $candidate
            set best_current $current
            set best_distance $distance
        }
    }

    # An end code on the far side of the target is a result, not an error
    set in_range 1
    if {($best == 0 && $target < $best_current) || ($best == $last && $target > $best_current)} {
        set in_range 0
    }

    return [dict create \
        code $best \
        current $best_current \
        target $target \
        in_range $in_range \
        error_pct [expr {100.0 * ($best_current - $target) / $target}] \
        runs [expr {[llength $tried] + [llength $verified]}] \
        tried $tried \
        verify $verified]
}
