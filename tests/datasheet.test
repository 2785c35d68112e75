package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {measure trim sweep datasheet} {
    source [file join $root tcl $file.tcl]
}
set cases [file join $root tests cases]
set runs [file join $cases datasheet_run]

# read_figures

test read_figures-1.1 {echo, meas and post lines, other names ignored} -body {
    datasheet::read_figures [measure::read_text [file join $runs spec demo tt run.log]] {psrr_1k_db swing_mv}
} -result {psrr_1k_db 89.403 swing_mv 379.71}

test read_figures-2.1 {a figure printed as nan} -body {
    datasheet::read_figures [measure::read_text [file join $runs spec demo ss run.log]] {psrr_1k_db swing_mv}
} -returnCodes error -match glob -result {psrr_1k_db is printed as "nan"*}

test read_figures-2.2 {a figure printed twice} -body {
    datasheet::read_figures [measure::read_text [file join $runs spec pair tt_sample_2 run.log]] {offset_mv}
} -returnCodes error -result {offset_mv is printed twice}

test read_figures-2.3 {a figure with no value} -body {
    datasheet::read_figures "swing_mv =\n" {swing_mv}
} -returnCodes error -match glob -result {swing_mv is printed as ""*}

# collect

test collect-1.1 {run and post logs of one corner} -body {
    set result [datasheet::collect $runs demo {tt} 0 {swing_mv err_zero_pct}]
    list [dict get $result values tt] [dict get $result failures]
} -result {{swing_mv 379.71 err_zero_pct 0.06636} {}}

test collect-2.1 {a garbled corner and a missing corner fail} -body {
    dict get [datasheet::collect $runs demo {tt ss ff} 0 {swing_mv psrr_1k_db}] failures
} -match glob -result {{ss: psrr_1k_db is printed as "nan"*} {ff: no run log in *}}

test collect-2.2 {a required figure with no value fails, an optional one does not} -body {
    dict get [datasheet::collect $runs demo {tt} 0 {swing_mv vn_1k_nv_rthz} {swing_positive_error_mv}] failures
} -result {{tt: no value for vn_1k_nv_rthz}}

test collect-2.3 {samples: a missing sample and a doubled figure fail} -body {
    dict get [datasheet::collect $runs pair {tt} 3 {offset_mv}] failures
} -match glob -result {{tt sample 2: offset_mv is printed twice} {tt sample 3: no run log in *}}

# summary

test summary-1.1 {worst magnitude in both orders} -body {
    list [dict get [datasheet::summary {-1.2 1.4 0.3} magnitude] value] \
         [dict get [datasheet::summary {0.3 1.4 -1.2} magnitude] value] \
         [dict get [datasheet::summary {0.3 -1.5 1.4} magnitude] value]
} -result {1.4 1.4 -1.5}

test summary-1.2 {smallest rejection in both orders} -body {
    list [dict get [datasheet::summary {75.7 79.5 77.0} smallest] value] \
         [dict get [datasheet::summary {79.5 77.0 75.7} smallest] value]
} -result {75.7 75.7}

test summary-1.3 {mean and sigma in the text} -body {
    dict get [datasheet::summary {1.0 3.0} magnitude] text
} -result {mean 2, sigma 1.41, worst 3}

test summary-1.4 {one value and none} -body {
    list [dict get [datasheet::summary {0.06636} ""] text] [dict get [datasheet::summary {} ""] text]
} -result {0.0664 {no value}}

test number-1.1 {three significant digits, whole numbers and small values} -body {
    list [datasheet::number 379.71] [datasheet::number 0.06636] [datasheet::number -13.2705] \
         [datasheet::number 12.0] [datasheet::number 8.3e-9] [datasheet::number 0.0]
} -result {380 0.0664 -13.3 12 8.3e-09 0}

test summary-2.1 {several values with no rule for the worst} -body {
    datasheet::summary {1.0 2.0} ""
} -returnCodes error -match glob -result {*magnitude or smallest*}

cleanupTests
