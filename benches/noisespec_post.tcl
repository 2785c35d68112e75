# Input-referred noise at the datasheet's frequencies, from the spectrum

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {measure trim sweep} {
    source [file join $root tcl $file.tcl]
}

set table [measure::read_table [file join $env(SIGNOFF_DIR) noise.txt]]
foreach {label frequency} {1k 1e3 10k 1e4 100k 1e5 1meg 1e6 10meg 1e7} {
    puts [format "vn_%s_nv_rthz = %.6g" $label [expr {1e9 * [sweep::at_frequency $table $frequency]}]]
}
