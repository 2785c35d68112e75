package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {trim measure bench} {
    source [file join $root tcl $file.tcl]
}

# VCM_REF from signoff's environment

proc with_vcm_ref {value body} {
    global env
    if {$value eq "unset"} {
        unset -nocomplain env(SIGNOFF_VCM_REF)
    } else {
        set env(SIGNOFF_VCM_REF) $value
    }
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain env(SIGNOFF_VCM_REF)
    }
}

test vcm_ref-1.1 {1.0 V when signoff sets none} -body {
    with_vcm_ref unset {bench::vcm_ref}
} -result 1.0

test vcm_ref-1.2 {an empty setting also reads as 1.0 V} -body {
    with_vcm_ref "" {bench::vcm_ref}
} -result 1.0

test vcm_ref-1.3 {both ends of the range} -body {
    list [with_vcm_ref 0.9 {bench::vcm_ref}] [with_vcm_ref 1.1 {bench::vcm_ref}]
} -result {0.9 1.1}

test vcm_ref-1.4 {the loop deck drives Vref from it} -body {
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) cells.spice
    with_vcm_ref 1.1 {
        regexp -line -all {^\.param vcm_ref=1\.1$|^Vref ref 0 \{vcm_ref\}$} [bench::loop_deck t 8 "" ""]
    }
} -cleanup {
    unset -nocomplain env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
} -result 2

test vcm_ref-2.1 {garbled setting} -body {
    with_vcm_ref 0.9V {bench::vcm_ref}
} -returnCodes error -result {SIGNOFF_VCM_REF must be a voltage between 0 and 2 V, got "0.9V"}

test vcm_ref-2.2 {a setting in millivolts} -body {
    with_vcm_ref 900 {bench::vcm_ref}
} -returnCodes error -result {SIGNOFF_VCM_REF must be a voltage between 0 and 2 V, got "900"}

cleanupTests
