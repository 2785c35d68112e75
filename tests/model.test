package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {measure bench model} {
    source [file join $root tcl $file.tcl]
}
source [file join $root tests signal.tcl]

namespace eval cm {
    # CM run table: time, vocm, v(ref), supply, sink every 5 ns, with a first-order CM
    # response of time constant TAU to each VCM_REF edge, and the currents at code 1000 up to
    # the code change and at code 0000 after it
    proc table {errors tau supply currents {columns {time vocm v(ref) supply sink}}} {
        lassign $currents idd_mid idd_low itest_mid itest_low
        set levels {1.0 0.9 1.1 1.0}
        set edges {0 1.4995e-6 2.4995e-6 3.4995e-6}
        set rows {}
        for {set point 0} {$point <= 1400} {incr point} {
            set time [expr {$point * 5e-9}]
            set reference 1.0
            set vocm [expr {1.0 + [dict get $errors 1.0]}]
            foreach level $levels edge $edges {
                if {$time >= $edge + 0.5e-9} {
                    set reference $level
                }
                if {$time >= $edge && $edge > 0} {
                    set target [expr {$level + [dict get $errors $level]}]
                    set vocm [expr {$target + ($vocm - $target) * exp(-($time - $edge) / $tau)}]
                }
            }
            set late [expr {$time > 4.5e-6}]
            lappend rows [list $time $vocm $reference \
                              [expr {$late ? $idd_low : $idd_mid}] [expr {$late ? $itest_low : $itest_mid}]]
        }
        return [dict create names $columns rows $rows]
    }
}

set errors {1.0 0.004 0.9 -0.002 1.1 0.011}
set currents {82e-6 66e-6 5.6e-6 4.3e-6}

# poles
test poles-two-pole {A0 and both poles of a two-pole loop} -body {
    set result [model::poles [signal::loop_table 1500.0 {50e3 500e6}]]
    list [signal::relative 1500.0 [dict get $result a0] 1e-4] \
         [signal::relative 50e3 [dict get $result fp1_hz] 0.005] \
         [signal::relative 500e6 [dict get $result fp2_hz] 0.02] \
         [signal::relative 75e6 [dict get $result fit_hz] 0.005]
} -result {1 1 1 1}

test poles-second-pole-lower {a second pole at a fifth of the first case's} -body {
    set result [model::poles [signal::loop_table 1500.0 {50e3 100e6}]]
    list [signal::relative 50e3 [dict get $result fp1_hz] 0.005] \
         [signal::relative 100e6 [dict get $result fp2_hz] 0.02]
} -result {1 1}

test poles-one-pole {a loop with no second pole has none to give} -body {
    model::poles [signal::loop_table 1500.0 {50e3}]
} -returnCodes error -match glob -result {*no second*pole*}

test poles-negative {a loop gain of the wrong sign fails} -body {
    model::poles [signal::loop_table -1500.0 {50e3 500e6}]
} -returnCodes error -match glob -result {*not positive at low frequency*}

test poles-low-gain {a gain too low for A0 fails} -body {
    model::poles [signal::loop_table 5.0 {50e3 500e6}]
} -returnCodes error -match glob -result {*too low*}

test poles-no-flat-start {a table that starts near the dominant pole has no DC gain} -body {
    model::poles [signal::loop_table 1500.0 {400 500e6}]
} -returnCodes error -match glob -result {*within a decade*}

test poles-short-table {a table that stops below A0 times the dominant pole fails} -body {
    set table [signal::loop_table 1500.0 {50e3 500e6}]
    dict set table rows [lrange [dict get $table rows] 0 100]
    model::poles $table
} -returnCodes error -match glob -result {*above the table*}

# step_time
test step-time-rising {63% of a rising first-order step is one time constant} -body {
    set table [signal::step_table {signal::first_order 0.9 0.1 20e-9} 1e-6 2e-6 20000]
    signal::relative 20e-9 [model::step_time $table v(x) 1e-6 0.9 1.0 [expr {1.0 - exp(-1.0)}]] 0.002
} -result 1

test step-time-falling {and of a falling one} -body {
    set table [signal::step_table {signal::first_order 1.0 -0.1 20e-9} 1e-6 2e-6 20000]
    signal::relative 20e-9 [model::step_time $table v(x) 1e-6 1.0 0.9 [expr {1.0 - exp(-1.0)}]] 0.002
} -result 1

test step-time-wrong-way {a step the other way never reaches the level} -body {
    set table [signal::step_table {signal::first_order 1.0 -0.1 20e-9} 1e-6 2e-6 20000]
    model::step_time $table v(x) 1e-6 0.9 1.0 0.5
} -returnCodes error -match glob -result {*never reaches*}

test step-time-no-step {equal values before and after fail} -body {
    set table [signal::step_table {signal::first_order 1.0 0.0 20e-9} 1e-6 2e-6 200]
    model::step_time $table v(x) 1e-6 1.0 1.0 0.5
} -returnCodes error -match glob -result {*no step*}

test step-time-column {a missing column fails} -body {
    set table [signal::step_table {signal::first_order 1.0 0.1 20e-9} 1e-6 2e-6 200]
    model::step_time $table v(y) 1e-6 1.0 1.1 0.5
} -returnCodes error -match glob -result {*no column v(y)*}

# mean_between
test mean-between-ramp {mean of a ramp over a window inside the table} -body {
    set table [signal::step_table {signal::first_order 0.0 1.0 1e300} 0 1e-6 1000]
    dict set table rows [lmap row [dict get $table rows] {list [lindex $row 0] [expr {[lindex $row 0] * 1e6}]}]
    signal::close_to 0.45 [measure::mean_between $table v(x) 0.3e-6 0.6e-6] 1e-9
} -result 1

test mean-between-reversed {a window that ends before it starts fails} -body {
    set table [signal::step_table {signal::first_order 0.0 1.0 1e-9} 0 1e-6 100]
    measure::mean_between $table v(x) 0.6e-6 0.3e-6
} -returnCodes error -match glob -result {*must lie after*}

test mean-between-outside {a window past the end fails} -body {
    set table [signal::step_table {signal::first_order 0.0 1.0 1e-9} 0 1e-6 100]
    measure::mean_between $table v(x) 0.5e-6 2e-6
} -returnCodes error -match glob -result {*inside the table*}

# cm_parameters
test cm-parameters-known {CM errors, time constant and currents of a known run} -body {
    set result [model::cm_parameters [cm::table $errors 15e-9 {} $currents]]
    list [signal::close_to 0.004 [dict get $result cm_err_1.0] 1e-6] \
         [signal::close_to -0.002 [dict get $result cm_err_0.9] 1e-6] \
         [signal::close_to 0.011 [dict get $result cm_err_1.1] 1e-6] \
         [signal::relative 15e-9 [dict get $result tau_cm] 0.02] \
         [signal::relative 82e-6 [dict get $result supply_mid] 1e-9] \
         [signal::relative 66e-6 [dict get $result supply_low] 1e-9] \
         [signal::relative 5.6e-6 [dict get $result sink_mid] 1e-9] \
         [signal::relative 4.3e-6 [dict get $result sink_low] 1e-9]
} -result {1 1 1 1 1 1 1 1}

test cm-parameters-columns {columns in another order fail} -body {
    model::cm_parameters [cm::table $errors 15e-9 {} $currents {time v(ref) vocm supply sink}]
} -returnCodes error -match glob -result {*expected time, vocm, v(ref), supply, sink*}

test cm-parameters-plateau {a VCM_REF that misses its plateau fails} -body {
    set table [cm::table $errors 15e-9 {} $currents]
    dict set table rows [lmap row [dict get $table rows] {lset row 2 [expr {[lindex $row 2] + 0.01}]}]
    model::cm_parameters $table
} -returnCodes error -match glob -result {*VCM_REF reads*}

test cm-parameters-current {a supply current of zero fails} -body {
    model::cm_parameters [cm::table $errors 15e-9 {} {82e-6 0 5.6e-6 4.3e-6}]
} -returnCodes error -match glob -result {*supply current reads 0*}

# parameters
test parameters-dac {26 fixed units, and the supply current's fixed part} -body {
    set poles {a0 1500.0 fp1_hz 50e3 fp2_hz 500e6 fit_hz 75e6}
    set cm [dict create cm_err_0.9 -0.002 cm_err_1.0 0.004 cm_err_1.1 0.011 tau_cm 15e-9 \
                supply_mid 80e-6 supply_low [expr {10e-6 + 70e-6 * 26.0 / 34.0}] \
                sink_mid 5.6e-6 sink_low [expr {5.6e-6 * 26.0 / 34.0}]]
    set result [model::parameters $poles $cm]
    list [signal::relative 26.0 [dict get $result DAC_FIXED] 1e-9] \
         [signal::relative 10e-6 [dict get $result IDD_FIXED] 1e-9] \
         [dict get $result A0] [dict get $result CM_ERR_1V1] [dict get $result ITEST_MID]
} -result {1 1 1500.0 0.011 5.6e-6}

test parameters-codes-swapped {ITEST at code 0000 above code 1000 fails} -body {
    set cm [dict create cm_err_0.9 0 cm_err_1.0 0 cm_err_1.1 0 tau_cm 15e-9 \
                supply_mid 66e-6 supply_low 82e-6 sink_mid 4.3e-6 sink_low 5.6e-6]
    model::parameters {a0 1500.0 fp1_hz 50e3 fp2_hz 500e6 fit_hz 75e6} $cm
} -returnCodes error -match glob -result {*not below it*}

# read_figures
set names {ugbw_hz pm_deg}

test read-figures-good {figures, with other lines between} -body {
    model::read_figures "VCD info\nugbw_hz = 7.5e+07\npm_deg = 81.3\nmodel/weaktel_char.sv:50: \$finish called at 5 (1fs)\n" $names
} -result {ugbw_hz 75000000.0 pm_deg 81.3}

test read-figures-missing {a figure not printed fails} -body {
    model::read_figures "ugbw_hz = 7.5e+07\n" $names
} -returnCodes error -result {model run printed no pm_deg}

test read-figures-twice {a figure printed twice fails} -body {
    model::read_figures "ugbw_hz = 7.5e+07\nugbw_hz = 7.6e+07\npm_deg = 81.3\n" $names
} -returnCodes error -result {model run printed ugbw_hz twice}

test read-figures-garbled {a value that is no number fails} -body {
    model::read_figures "ugbw_hz = nan\npm_deg = 81.3\n" $names
} -returnCodes error -match glob -result {*not a finite number*}

test read-figures-fatal {a fatal message fails even with every figure printed} -body {
    model::read_figures "ugbw_hz = 7.5e+07\npm_deg = 81.3\nFATAL: model parameters missing\n" $names
} -returnCodes error -match glob -result {model run: FATAL*}

test read-figures-unexpected {a figure of another name fails} -body {
    model::read_figures "ugbw_hz = 7.5e+07\npm_deg = 81.3\ngain = 3\n" $names
} -returnCodes error -match glob -result {*unexpected figure*}

cleanupTests
