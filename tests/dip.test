package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl dip.tcl]
source [file join $root tests signal.tcl]

customMatch number signal::same_number

# Dip to 0.4 V from 5 to 6 us, held to 16 us, back to 1.8 V at 26 us: 90% at 16 + 10 * 1.22 / 1.4 us
set supply {0 1.8 5e-6 1.8 6e-6 0.4 16e-6 0.4 26e-6 1.8}
set t90 [expr {16e-6 + 10e-6 * 1.22 / 1.4}]

test recovery-1.1 {CM back in its band after VDD returns, known answer} -body {
    set table [signal::startup_table $supply {0 0.9 6e-6 0.9 8e-6 0.2 24e-6 0.2 34e-6 0.9} 0.9 50e-6]
    dip::recovery $table 1.8 0.05
} -match number -result [expr {((24e-6 + 10e-6 * 0.65 / 0.7) - $t90) * 1e6}]

test recovery-1.2 {CM in its band before VDD is back at 90%} -body {
    set table [signal::startup_table $supply {0 0.9 6e-6 0.9 8e-6 0.2 16e-6 0.2 20e-6 0.9} 0.9 50e-6]
    dip::recovery $table 1.8 0.05
} -result 0.0

test recovery-1.3 {the CM leaving its band during the dip alone does not count} -body {
    set table [signal::startup_table $supply {0 0.9 6e-6 0.9 7e-6 1.5 10e-6 1.5 12e-6 0.9} 0.9 50e-6]
    dip::recovery $table 1.8 0.05
} -result 0.0

test recovery-1.4 {CM from above, the last entry counts} -body {
    set table [signal::startup_table $supply \
                   {0 0.9 6e-6 0.9 8e-6 1.6 30e-6 1.6 32e-6 0.9 36e-6 0.9 37e-6 1.0 40e-6 1.0 41e-6 0.9} 0.9 50e-6]
    dip::recovery $table 1.8 0.05
} -match number -result [expr {((40e-6 + 1e-6 * 0.05 / 0.1) - $t90) * 1e6}]

test recovery-2.1 {no dip} -body {
    set table [signal::startup_table {0 1.8} {0 0.9} 0.9 20e-6]
    dip::recovery $table 1.8 0.05
} -returnCodes error -result {the supply never falls below half of 1.8 V}

test recovery-2.2 {supply still low at the end} -body {
    set table [signal::startup_table {0 1.8 5e-6 1.8 6e-6 0.4} {0 0.9} 0.9 20e-6]
    dip::recovery $table 1.8 0.05
} -returnCodes error -result {the supply is still below half of 1.8 V at the end of the run}

test recovery-2.3 {CM outside its band at the end} -body {
    set table [signal::startup_table $supply {0 0.9 6e-6 0.9 8e-6 0.2} 0.9 50e-6]
    dip::recovery $table 1.8 0.05
} -returnCodes error -match glob -result {output CM is -0.7 V from its target at the last point*}

test recovery-2.4 {too few columns} -body {
    dip::recovery [dict create names {time v(vdd)} rows {{0 1.8} {1e-6 0.4} {2e-6 1.8}}] 1.8 0.05
} -returnCodes error -match glob -result {supply dip table needs at least 4 columns*}

cleanupTests
