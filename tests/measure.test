package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
set cases [file join $root tests cases]

source [file join $root tests signal.tcl]

customMatch number signal::same_number

# read_table

test read_table-1.1 {ngspice AC table} -body {
    set table [measure::read_table [file join $cases loop_onepole.txt]]
    list [dict get $table names] [llength [dict get $table rows]] \
        [lindex [dict get $table rows] 0]
} -result {{frequency real(v(t)) imag(v(t))} 161 {100.0 999.99822223 -1.333330963}}

test read_table-1.2 {ngspice transient table} -body {
    set table [measure::read_table [file join $cases settle_rc.txt]]
    list [dict get $table names] [expr {[llength [dict get $table rows]] > 100}]
} -result {{time v(x)} 1}

test read_table-2.1 {garbled field} -body {
    measure::read_table [file join $cases table_bad_field.txt]
} -returnCodes error -match glob -result {*line 3 has a field that is not a finite number: -7.O495628521e-03}

test read_table-2.2 {wrong column count} -body {
    measure::read_table [file join $cases table_bad_columns.txt]
} -returnCodes error -match glob -result {*line 3 has 2 fields, the header has 3}

test read_table-2.3 {missing file} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table file *no_such_table.txt}

test read_table-2.4 {header only} -body {
    measure::read_table [file join $cases table_header_only.txt]
} -returnCodes error -match glob -result {*has 0 data rows, at least 2 are needed}

test read_table-2.5 {empty file} -body {
    measure::read_table [file join $cases table_empty.txt]
} -returnCodes error -match glob -result {*is empty}

test read_table-2.6 {one row} -body {
    measure::read_table [file join $cases table_one_row.txt]
} -returnCodes error -match glob -result {*has 1 data rows, at least 2 are needed}

test read_table-2.7 {no header} -body {
    measure::read_table [file join $cases table_no_header.txt]
} -returnCodes error -match glob -result {*has no header line*}

# loop

test loop-1.1 {one pole from ngspice, 75 MHz and 90 degrees} -body {
    set result [measure::loop [measure::read_table [file join $cases loop_onepole.txt]]]
    set p1 75e3
    set unity [expr {$p1 * sqrt(1000.0 ** 2 - 1.0)}]
    list [signal::close_to [expr {60.0 - 10.0 * log10(1.0 + (1e3 / $p1) ** 2)}] [dict get $result dc_gain_db] 0.01] \
        [signal::relative $unity [dict get $result ugbw_hz] 0.005] \
        [signal::close_to [expr {180.0 - atan($unity / $p1) * 180.0 / $signal::pi}] [dict get $result pm_deg] 0.5] \
        [dict get $result f135_hz] [dict get $result f150_hz]
} -result {1 1 1 none none}

test loop-1.2 {one pole, written here} -body {
    set result [measure::loop [signal::loop_table 1000.0 {75e3}]]
    set expected [signal::expected_loop 1000.0 {75e3}]
    list [signal::close_to 59.9992 [dict get $result dc_gain_db] 0.001] \
        [signal::relative [dict get $expected ugbw_hz] [dict get $result ugbw_hz] 0.005] \
        [signal::close_to [dict get $expected pm_deg] [dict get $result pm_deg] 0.5] \
        [expr {[dict get $result pm_deg] > 89.5 && [dict get $result pm_deg] < 90.5}]
} -result {1 1 1 1}

test loop-1.3 {two poles, second pole at 3 x UGBW} -body {
    set poles [list 75e3 [expr {3.0 * 75e6}]]
    set result [measure::loop [signal::loop_table 1000.0 $poles]]
    set expected [signal::expected_loop 1000.0 $poles]
    list [signal::relative [dict get $expected ugbw_hz] [dict get $result ugbw_hz] 0.005] \
        [signal::close_to [dict get $expected pm_deg] [dict get $result pm_deg] 0.5] \
        [signal::close_to 71.6 [dict get $result pm_deg] 1.5] \
        [signal::relative [dict get $expected f135_hz] [dict get $result f135_hz] 0.01] \
        [signal::relative [lindex $poles 1] [dict get $result f135_hz] 0.01] \
        [signal::relative [dict get $expected f150_hz] [dict get $result f150_hz] 0.01]
} -result {1 1 1 1 1 1}

test loop-1.4 {three poles, phase through -180 before unity gain} -body {
    set poles {75e3 20e6 20e6}
    set result [measure::loop [signal::loop_table 1000.0 $poles]]
    set expected [signal::expected_loop 1000.0 $poles]
    list [expr {[dict get $expected pm_deg] < -10.0}] \
        [signal::relative [dict get $expected ugbw_hz] [dict get $result ugbw_hz] 0.005] \
        [signal::close_to [dict get $expected pm_deg] [dict get $result pm_deg] 0.5] \
        [signal::relative [dict get $expected f150_hz] [dict get $result f150_hz] 0.01]
} -result {1 1 1 1}

test loop-1.5 {gain doubled moves UGBW by 2} -body {
    set single [measure::loop [signal::loop_table 1000.0 {75e3}]]
    set double [measure::loop [signal::loop_table 2000.0 {75e3}]]
    list [signal::relative 2.0 [expr {[dict get $double ugbw_hz] / [dict get $single ugbw_hz]}] 0.005] \
        [signal::close_to 6.0206 [expr {[dict get $double dc_gain_db] - [dict get $single dc_gain_db]}] 0.001]
} -result {1 1}

test loop-2.1 {loop gain of the wrong sign} -body {
    measure::loop [signal::loop_table -1000.0 {75e3}]
} -returnCodes error -match glob -result {*check the sign of T*}

test loop-2.2 {1 kHz outside the table} -body {
    set table [signal::loop_table 1000.0 {75e3}]
    dict set table rows [lrange [dict get $table rows] 40 end]
    measure::loop $table
} -returnCodes error -match glob -result {1 kHz is outside*}

test loop-2.3 {never reaches unity} -body {
    measure::loop [signal::loop_table 1e9 {75e3}]
} -returnCodes error -result {loop gain never falls through 1 within the table}

test loop-2.4 {below unity at the first point} -body {
    measure::loop [signal::loop_table 0.5 {75e3}]
} -returnCodes error -match glob -result {loop gain is below 1 at the first frequency*}

test loop-2.5 {transient table} -body {
    measure::loop [measure::read_table [file join $cases settle_rc.txt]]
} -returnCodes error -match glob -result {loop gain table needs 3 columns*}

# startup

test startup-1.1 {ramp with a known answer} -body {
    # VDD reaches 90% at 9 us, the CM reaches 0.9 - 0.01 V at 14.888 us
    set table [signal::startup_table {0 0 10e-6 1.8} {0 0 5e-6 0 15e-6 0.9} 0.9 30e-6]
    measure::startup $table 1.8 0.01
} -match number -result [expr {(5e-6 + 10e-6 * 0.89 / 0.9 - 9e-6) * 1e6}]

test startup-1.2 {CM in the band before VDD reaches 90%} -body {
    set table [signal::startup_table {0 0 10e-6 1.8} {0 0 2e-6 0.9} 0.9 30e-6]
    measure::startup $table 1.8 0.01
} -result 0.0

test startup-1.3 {CM leaves and enters again, the last entry counts} -body {
    set table [signal::startup_table {0 0 10e-6 1.8} \
                   {0 0 12e-6 0.9 20e-6 0.9 21e-6 0.95 25e-6 0.95 26e-6 0.9} 0.9 40e-6]
    measure::startup $table 1.8 0.01
} -match number -result [expr {((25e-6 + 1e-6 * 0.04 / 0.05) - 9e-6) * 1e6}]

test startup-1.4 {CM enters from above} -body {
    set table [signal::startup_table {0 0 5e-6 1.8} {0 1.8 5e-6 1.8 15e-6 0.8} 0.8 30e-6]
    measure::startup $table 1.8 0.02
} -match number -result [expr {((5e-6 + 10e-6 * 0.98 / 1.0) - 4.5e-6) * 1e6}]

test startup-1.5 {CM in the band from the first point} -body {
    set table [signal::startup_table {0 0 10e-6 1.8} {0 0.9} 0.9 30e-6]
    measure::startup $table 1.8 0.01
} -result 0.0

test startup-2.1 {CM never settles} -body {
    set table [signal::startup_table {0 0 10e-6 1.8} {0 0 12e-6 0.8} 0.9 30e-6]
    measure::startup $table 1.8 0.01
} -returnCodes error -match glob -result {output CM is -0.1 V from its target at the last point*}

test startup-2.2 {VDD stays below 90%} -body {
    set table [signal::startup_table {0 0 10e-6 1.6} {0 0 12e-6 0.9} 0.9 30e-6]
    measure::startup $table 1.8 0.01
} -returnCodes error -result {VDD never reaches 90% of 1.8 V}

test startup-2.3 {three columns} -body {
    measure::startup [dict create names {time v(vdd) v(vcm)} rows {{0 0 0} {1 1 1}}] 1.8 0.01
} -returnCodes error -match glob -result {start-up table needs at least 4 columns*}

test startup-2.4 {columns after v(ref) are ignored} -body {
    set table [signal::startup_table {0 0 10e-6 1.8} {0 0 5e-6 0 15e-6 0.9} 0.9 30e-6]
    set rows {}
    foreach row [dict get $table rows] {
        lappend rows [list {*}$row 1e-6 2e-6]
    }
    measure::startup [dict create names {time v(vdd) v(vcm) v(ref) i(vdd) iref} rows $rows] 1.8 0.01
} -match number -result [expr {(5e-6 + 10e-6 * 0.89 / 0.9 - 9e-6) * 1e6}]

# settle

test settle-1.1 {first order rising, 1% at 4.6 tau} -body {
    set tau 1e-6
    set table [signal::step_table [list signal::first_order 0.4 0.05 $tau] 2e-6 40e-6 8000]
    set result [measure::settle $table 2e-6 0.01]
    list [signal::relative [expr {log(100.0) * $tau}] [dict get $result settle_s] 0.02] \
        [dict get $result overshoot_pct]
} -result {1 0.0}

test settle-1.2 {first order falling} -body {
    set tau 20e-9
    set table [signal::step_table [list signal::first_order 1.0 -0.05 $tau] 100e-9 1e-6 5000]
    set result [measure::settle $table 100e-9 0.01]
    list [signal::relative [expr {log(100.0) * $tau}] [dict get $result settle_s] 0.02] \
        [dict get $result overshoot_pct]
} -result {1 0.0}

test settle-1.3 {ngspice RC, 0.5 V down with tau = 1 us} -body {
    set result [measure::settle [measure::read_table [file join $cases settle_rc.txt]] 2e-6 0.01]
    list [signal::relative [expr {log(100.0) * 1e-6}] [dict get $result settle_s] 0.02] \
        [dict get $result overshoot_pct]
} -result {1 0.0}

test settle-1.4 {second order, zeta 0.5, both signs} -body {
    set expected [expr {100.0 * exp(-$signal::pi * 0.5 / sqrt(0.75))}]
    set results {}
    foreach step {0.05 -0.05} {
        set function [list signal::second_order 0.9 $step 0.5 [expr {2 * $signal::pi * 10e6}]]
        set table [signal::step_table $function 50e-9 1e-6 10000]
        set result [measure::settle $table 50e-9 0.01]
        lappend results [signal::close_to $expected [dict get $result overshoot_pct] 0.05]
    }
    set results
} -result {1 1}

test settle-1.5 {second order settling against the envelope} -body {
    # The 1% band is left for the last time a little before the envelope reaches it
    set wn [expr {2 * $signal::pi * 10e6}]
    set table [signal::step_table [list signal::second_order 0.9 0.05 0.5 $wn] 50e-9 1e-6 10000]
    set settle [dict get [measure::settle $table 50e-9 0.01] settle_s]
    set envelope [expr {-log(0.01 * sqrt(0.75)) / (0.5 * $wn)}]
    expr {$settle > 0.8 * $envelope && $settle <= $envelope}
} -result 1

test settle-1.6 {band wider than the step} -body {
    set table [signal::step_table [list signal::first_order 0.0 1.0 1e-6] 1e-6 20e-6 200]
    dict get [measure::settle $table 1e-6 2.0] settle_s
} -result 0.0

test settle-2.1 {no step} -body {
    measure::settle [dict create names {time v(x)} rows {{0 1} {1 1} {2 1}}] 0.5 0.01
} -returnCodes error -match glob -result {no step after T0*}

test settle-2.2 {T0 outside the table} -body {
    list [catch {measure::settle [dict create names {time v(x)} rows {{0 0} {1 1}}] 2 0.01}] \
        [catch {measure::settle [dict create names {time v(x)} rows {{0 0} {1 1}}] -1 0.01}]
} -result {1 1}

# worst

test worst-1.1 {min and max, in both orders} -body {
    list [measure::worst {3 1 2} min] [measure::worst {3 1 2} max] \
        [measure::worst {1 2 3} min] [measure::worst {1 2 3} max] \
        [measure::worst {-4.5e-3 2e-3} min] [measure::worst {7.5e7} max]
} -result {1 3 1 3 -4.5e-3 7.5e7}

test worst-2.1 {empty list} -body {
    measure::worst {} min
} -returnCodes error -result {worst of an empty list}

test worst-2.2 {not a number} -body {
    measure::worst {1 none 3} max
} -returnCodes error -result {worst: "none" is not a number}

test worst-2.3 {neither min nor max} -body {
    measure::worst {1 2} mean
} -returnCodes error -match glob -result {worst takes min or max*}

# mean_after

test mean-1.1 {ramp averaged over its second half} -body {
    set table [dict create names {time iramp iref} rows {{0 0 5} {1 1 5} {2 2 5} {4 4 5}}]
    list [measure::mean_after $table iramp 2.0] [measure::mean_after $table iref 0.0]
} -result {3.0 5.0}

test mean-1.2 {start between two points, weighting by time} -body {
    set table [dict create names {time i} rows {{0 0} {1 10} {3 10}}]
    signal::close_to [expr {(0.8 * 6.0 + 2.0 * 10.0) / 2.8}] [measure::mean_after $table i 0.2] 1e-12
} -result 1

test mean-1.3 {a factor of 2 in the signal is seen} -body {
    set one [dict create names {time i} rows {{0 1e-6} {1 1e-6}}]
    set two [dict create names {time i} rows {{0 2e-6} {1 2e-6}}]
    expr {[measure::mean_after $two i 0.5] / [measure::mean_after $one i 0.5]}
} -result 2.0

test mean-2.1 {start outside the table} -body {
    measure::mean_after [dict create names {time i} rows {{0 1} {1 1}}] i 1.0
} -returnCodes error -match glob -result {mean from 1.0 lies outside the table*}

test mean-2.2 {no such column} -body {
    measure::mean_after [dict create names {time i} rows {{0 1} {1 1}}] v 0.0
} -returnCodes error -match glob -result {table has no column v*}

test mean-2.3 {the scale is not a column to average} -body {
    measure::mean_after [dict create names {time i} rows {{0 1} {1 1}}] time 0.0
} -returnCodes error -match glob -result {table has no column time*}

cleanupTests
