# Output swing from the level sweep: CM moved by 10 mV or the step error doubled

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {measure trim sweep} {
    source [file join $root tcl $file.tcl]
}

set table [measure::read_table [file join $env(SIGNOFF_DIR) swing.txt]]
set result [sweep::swing $table -0.1 0.010 2.0]
puts [format "err_zero_pct = %.6g" [dict get $result error_zero_pct]]
puts [format "cm_zero_v = %.6g" [dict get $result cm_zero]]
foreach side {positive negative} {
    puts [format "swing_%s_mv = %.6g" $side [expr {1000 * [dict get $result $side]}]]
    foreach criterion {cm error} {
        set level [dict get $result ${side}_$criterion]
        if {$level ne "none"} {
            puts [format "swing_%s_%s_mv = %.6g" $side $criterion [expr {1000 * abs($level)}]]
        }
    }
}
puts [format "swing_mv = %.6g" [expr {1000 * [dict get $result swing]}]]
