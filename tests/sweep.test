package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {measure trim sweep} {
    source [file join $root tcl $file.tcl]
}
set cases [file join $root tests cases]

namespace eval signal {
    proc close_to {expected actual tolerance} {
        return [expr {abs($actual - $expected) <= $tolerance}]
    }

    # Swing sweep as the swing bench writes it: 25 mV levels from -0.8 to 0.8 V, a -0.1 V step
    # centred on each level. The CM moves by 10 mV at cm_positive and cm_negative, the error
    # doubles from 0.05% at error_level on either side. The CM is written 3 mV high before the
    # step and 3 mV low after it, so only their mean gives the right answer.
    proc swing_table {cm_positive cm_negative error_level} {
        set rows {}
        for {set point 0} {$point <= 64} {incr point} {
            set level [expr {-0.8 + 0.025 * $point}]
            set scale [expr {$level > 0.0 ? $cm_positive : $cm_negative}]
            set common [expr {1.0 - 0.010 * ($level / $scale) ** 2}]
            set error_pct [expr {0.05 * (1.0 + ($level / $error_level) ** 2)}]
            set before [expr {$level + 0.05}]
            set after [expr {$before - 0.1 + 0.1 * $error_pct / 100.0}]
            lappend rows [list $level $before $after [expr {$common + 0.003}] [expr {$common - 0.003}]]
        }
        return [dict create names {levels before after commons_before commons_after} rows $rows]
    }

    # Differential output: -0.3 V, a ramp at RATE V/s from T_RISE up to +0.3 V, back at T_FALL
    proc edge_table {rate t_rise t_fall} {
        set span [expr {0.6 / $rate}]
        set rows {}
        for {set point 0} {$point <= 4000} {incr point} {
            set time [expr {$point * 0.5e-9}]
            if {$time < $t_rise} {
                set value -0.3
            } elseif {$time < $t_rise + $span} {
                set value [expr {-0.3 + $rate * ($time - $t_rise)}]
            } elseif {$time < $t_fall} {
                set value 0.3
            } elseif {$time < $t_fall + $span} {
                set value [expr {0.3 - $rate * ($time - $t_fall)}]
            } else {
                set value -0.3
            }
            lappend rows [list $time $value]
        }
        return [dict create names {time vd} rows $rows]
    }

    # Flicker-like spectrum, 1 uV/rtHz at 1 Hz falling as 1/sqrt(f), 20 points a decade
    proc spectrum_table {} {
        set rows {}
        for {set point 0} {$point <= 100} {incr point} {
            set frequency [expr {1e3 * 10.0 ** ($point / 20.0)}]
            lappend rows [list $frequency [expr {1e-6 / sqrt($frequency)}]]
        }
        return [dict create names {frequency vn} rows $rows]
    }

    proc trim_currents {target steps} {
        set currents {}
        set current [expr {0.8 * $target}]
        foreach step $steps {
            lappend currents $current
            set current [expr {$current + $step * $target}]
        }
        return $currents
    }
}

# swing

test swing-1.1 {CM limit on both sides, narrower on the negative side} -body {
    set result [sweep::swing [signal::swing_table 0.4 0.3 0.5] -0.1 0.010 2.0]
    list [signal::close_to 0.4 [dict get $result positive] 1e-3] \
         [signal::close_to 0.3 [dict get $result negative] 1e-3] \
         [dict get $result positive_by] [dict get $result negative_by] \
         [signal::close_to 0.3 [dict get $result swing] 1e-3] \
         [signal::close_to 0.05 [dict get $result error_zero_pct] 1e-4] \
         [signal::close_to 1.0 [dict get $result cm_zero] 1e-6]
} -result {1 1 cm cm 1 1 1}

test swing-1.2 {error limit first on the positive side} -body {
    set result [sweep::swing [signal::swing_table 0.7 0.3 0.5] -0.1 0.010 2.0]
    list [signal::close_to 0.5 [dict get $result positive] 1e-3] [dict get $result positive_by] \
         [signal::close_to 0.5 [dict get $result positive_error] 1e-3] \
         [signal::close_to 0.7 [dict get $result positive_cm] 2e-3] \
         [signal::close_to 0.3 [dict get $result swing] 1e-3]
} -result {1 error 1 1 1}

test swing-1.3 {sides swapped in the table give swapped answers} -body {
    set result [sweep::swing [signal::swing_table 0.3 0.4 0.5] -0.1 0.010 2.0]
    list [signal::close_to 0.3 [dict get $result positive] 1e-3] \
         [signal::close_to 0.4 [dict get $result negative] 1e-3]
} -result {1 1}

test swing-2.1 {no limit within the sweep} -body {
    sweep::swing [signal::swing_table 2.0 2.0 3.0] -0.1 0.010 2.0
} -returnCodes error -match glob -result {*neither limit is reached*}

test swing-2.2 {garbled table} -body {
    sweep::swing [measure::read_table [file join $cases swing_garbled.txt]] -0.1 0.010 2.0
} -returnCodes error -match glob -result {*not a finite number*}

test swing-2.3 {table with a column missing} -body {
    sweep::swing [measure::read_table [file join $cases swing_short.txt]] -0.1 0.010 2.0
} -returnCodes error -match glob -result {*needs 5 columns*}

test swing-2.4 {missing table} -body {
    sweep::swing [measure::read_table [file join $cases no_such_swing.txt]] -0.1 0.010 2.0
} -returnCodes error -match glob -result {no table file*}

# slope

test slope-1.1 {rising and falling edges at 46 V/us} -body {
    set table [signal::edge_table 46e6 1e-6 1.5e-6]
    set rise [sweep::slope $table 0.99e-6 1.49e-6]
    set fall [sweep::slope $table 1.49e-6 1.99e-6]
    list [signal::close_to 46e6 [dict get $rise rate] 0.2e6] \
         [signal::close_to -46e6 [dict get $fall rate] 0.2e6] \
         [signal::close_to -0.3 [dict get $rise initial] 1e-9] \
         [signal::close_to 0.3 [dict get $rise final] 1e-9] \
         [expr {[dict get $rise t80] > [dict get $rise t20]}]
} -result {1 1 1 1 1}

test slope-1.2 {20 and 80% points of the rising edge} -body {
    set rise [sweep::slope [signal::edge_table 46e6 1e-6 1.5e-6] 0.99e-6 1.49e-6]
    list [signal::close_to [expr {1e-6 + 0.12 / 46e6}] [dict get $rise t20] 1e-11] \
         [signal::close_to [expr {1e-6 + 0.48 / 46e6}] [dict get $rise t80] 1e-11]
} -result {1 1}

test slope-2.1 {window with no edge} -body {
    sweep::slope [signal::edge_table 46e6 1e-6 1.5e-6] 0.2e-6 0.9e-6
} -returnCodes error -match glob -result {no edge*}

test slope-2.2 {window outside the table} -body {
    sweep::slope [signal::edge_table 46e6 1e-6 1.5e-6] 1.5e-6 3e-6
} -returnCodes error -match glob -result {*outside the table*}

test slope-2.3 {garbled table} -body {
    sweep::slope [measure::read_table [file join $cases swing_garbled.txt]] 0 1
} -returnCodes error -match glob -result {*not a finite number*}

# at_frequency

test at_frequency-1.1 {power law between and on the points} -body {
    set table [signal::spectrum_table]
    list [signal::close_to 1e-8 [sweep::at_frequency $table 1e4] 1e-14] \
         [signal::close_to [expr {1e-6 / sqrt(3.3e4)}] [sweep::at_frequency $table 3.3e4] 1e-14] \
         [signal::close_to 1e-10 [sweep::at_frequency $table 1e8] 1e-16]
} -result {1 1 1}

test at_frequency-2.1 {frequency outside the spectrum} -body {
    sweep::at_frequency [signal::spectrum_table] 1e9
} -returnCodes error -match glob -result {*outside the spectrum*}

test at_frequency-2.2 {table without a frequency scale} -body {
    sweep::at_frequency [signal::edge_table 46e6 1e-6 1.5e-6] 1e-7
} -returnCodes error -match glob -result {*frequency column*}

test at_frequency-2.3 {zero in the spectrum} -body {
    set table [signal::spectrum_table]
    dict set table rows [lreplace [dict get $table rows] 3 3 {1.4e3 0.0}]
    sweep::at_frequency $table 1e4
} -returnCodes error -match glob -result {*zero or below*}

# statistics

test statistics-1.1 {mean, sigma and the worst magnitude, both orders} -body {
    set forward [sweep::statistics {1.0 -3.0 2.0 2.9}]
    set backward [sweep::statistics {2.9 2.0 -3.0 1.0}]
    set sigma [expr {sqrt(((1.0 - 0.725) ** 2 + (-3.0 - 0.725) ** 2 + (2.0 - 0.725) ** 2 + (2.9 - 0.725) ** 2) / 3.0)}]
    list [signal::close_to 0.725 [dict get $forward mean] 1e-12] \
         [signal::close_to $sigma [dict get $forward sigma] 1e-12] \
         [dict get $forward worst] [dict get $backward worst] [dict get $forward count]
} -result {1 1 -3.0 -3.0 4}

test statistics-1.2 {positive worst in both orders} -body {
    list [dict get [sweep::statistics {3.1 -3.0}] worst] [dict get [sweep::statistics {-3.0 3.1}] worst]
} -result {3.1 3.1}

test statistics-2.1 {garbled value} -body {
    sweep::statistics {1.0 abc 2.0}
} -returnCodes error -match glob -result {*must be a number*}

test statistics-2.2 {one value} -body {
    sweep::statistics {1.0}
} -returnCodes error -match glob -result {*at least two*}

# trim_range

test trim_range-1.1 {range and uneven steps} -body {
    set steps [lrepeat 15 0.025]
    lset steps 7 0.04
    set result [sweep::trim_range [signal::trim_currents 5.62e-6 [concat $steps 0]] 5.62e-6]
    list [signal::close_to -20.0 [dict get $result low_pct] 1e-9] \
         [signal::close_to 19.0 [dict get $result high_pct] 1e-9] \
         [signal::close_to 4.0 [dict get $result step_max_pct] 1e-9] \
         [signal::close_to 2.5 [dict get $result step_min_pct] 1e-9] \
         [signal::close_to [expr {39.0 / 15}] [dict get $result step_mean_pct] 1e-9]
} -result {1 1 1 1 1}

test trim_range-1.2 {a falling code shows as a negative step} -body {
    set steps [lrepeat 15 0.025]
    lset steps 3 -0.01
    set result [sweep::trim_range [signal::trim_currents 5.62e-6 [concat $steps 0]] 5.62e-6]
    list [signal::close_to -1.0 [dict get $result step_min_pct] 1e-9] \
         [signal::close_to 2.5 [dict get $result step_max_pct] 1e-9]
} -result {1 1}

test trim_range-2.1 {fifteen currents} -body {
    sweep::trim_range [lrange [signal::trim_currents 5.62e-6 [lrepeat 16 0.025]] 1 end] 5.62e-6
} -returnCodes error -match glob -result {*needs 16 currents*}

test trim_range-2.2 {garbled current} -body {
    sweep::trim_range [lreplace [signal::trim_currents 5.62e-6 [lrepeat 16 0.025]] 4 4 nan] 5.62e-6
} -returnCodes error -match glob -result {*must be a positive number*}

cleanupTests
