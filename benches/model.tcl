# Real-number model against the transistors at one corner, code 1000: parameters from the loop
# gain and a CM run, then the model in the same loop in Icarus

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {trim measure bench model} {
    source [file join $root tcl $file.tcl]
}
bench::options $argv
set dir [bench::setting DIR]

# Transistor loop gain: A0 and poles for the model, and the UGBW it is judged against
set table [bench::loop_table middle 8]
set loop [measure::loop $table]
set poles [model::poles $table]

# CM error at three VCM_REF levels, CM time constant, supply and ITEST at two codes
bench::run model_cm [model::cm_deck]
set cm [model::cm_parameters [measure::read_table [file join $dir model_cm.txt]]]

set parameters [model::parameters $poles $cm]
set figures [model::run $parameters]

# Model figures
set ugbw [dict get $loop ugbw_hz]
set ugbw_model [dict get $figures ugbw_hz]
bench::print ugbw_err_pct [expr {100.0 * abs($ugbw_model - $ugbw) / $ugbw}]
bench::print cm_slope [expr {([dict get $figures vocm_1v1] - [dict get $figures vocm_0v9]) / 0.2}]
bench::print cm_err_mv [expr {1000.0 * abs([dict get $figures vocm_1v0] - 1.0)}]

# What the model was given, and what it gave
bench::print ugbw_model_mhz [expr {$ugbw_model / 1e6}]
bench::print ugbw_mhz [expr {$ugbw / 1e6}]
bench::print pm_model_deg [dict get $figures pm_deg]
bench::print pm_deg [dict get $loop pm_deg]
bench::print a0_db [expr {20.0 * log10([dict get $parameters A0])}]
bench::print fp1_khz [expr {[dict get $parameters FP1] / 1e3}]
bench::print fp2_mhz [expr {[dict get $parameters FP2] / 1e6}]
bench::print tau_cm_ns [expr {[dict get $parameters TAU_CM] * 1e9}]
bench::print dac_fixed [dict get $parameters DAC_FIXED]
bench::print idd_ua [expr {[dict get $figures idd] * 1e6}]
bench::print idd_fixed_ua [expr {[dict get $parameters IDD_FIXED] * 1e6}]
bench::print itest_ua [expr {[dict get $figures itest] * 1e6}]
