package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {trim measure bench} {
    source [file join $root tcl $file.tcl]
}
source [file join $root tests signal.tcl]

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
    set env(SIGNOFF_NETLIST) [file join $root tests cases cells_extracted.spice]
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

# Header against the cells file that signoff supplies (tests/cases/cells_*.spice)

set cases [file join $root tests cases]

# The deck's .include lines, project files by their path below the root
proc with_cells {name arguments body} {
    global env cases
    set env(SIGNOFF_HEADER) header.spice
    set env(SIGNOFF_NETLIST) [file join $cases $name]
    bench::options $arguments
    try {
        uplevel 1 $body
    } finally {
        unset -nocomplain env(SIGNOFF_HEADER) env(SIGNOFF_NETLIST)
        bench::options {}
    }
}

proc includes {text} {
    global root cases
    set files {}
    foreach {line file} [regexp -all -inline -line {^\.include (.*)$} $text] {
        lappend files [string map [list $cases/ "" $root/ ""] $file]
    }
    return $files
}

test header-1.1 {extracted core in the cells file: the project's core file is left out} -body {
    with_cells cells_extracted.spice {} {includes [bench::header]}
} -result {header.spice cells_extracted.spice spice/weaktel.spice}

test header-1.2 {extracted core claimed and present: the same header, extracted nodesets} -body {
    with_cells cells_extracted.spice {--extracted weaktel_core} {
        list [includes [bench::header 27 1.62]] [includes [bench::nodesets]]
    }
} -result {{header.spice cells_extracted.spice spice/weaktel.spice} {benches/nodesets.spice benches/nodesets_extracted.spice}}

test header-1.3 {temperature and supply follow the corner header} -body {
    with_cells cells_extracted.spice {} {
        regexp -inline -all -line {^\.(?:temp|param) .*$} [bench::header 27 1.62]
    }
} -result {{.temp 27} {.param vdd=1.62}}

test header-2.1 {schematic core in the cells file: left out too, schematic nodesets} -body {
    with_cells cells_schematic.spice {} {
        list [includes [bench::header]] [includes [bench::nodesets]]
    }
} -result {{header.spice cells_schematic.spice spice/weaktel.spice} {benches/nodesets.spice benches/nodesets_schematic.spice}}

test header-2.2 {schematic core where the extracted one is claimed fails} -body {
    with_cells cells_schematic.spice {--extracted weaktel_core} {bench::header}
} -returnCodes error -match glob -result {--extracted weaktel_core: weaktel_core in *cells_schematic.spice is not the extracted, flat netlist (it instances weaktel_cmfb, weaktel_tele), as under signoff's --schematic}

test header-2.3 {the loop deck of a schematic core takes its nodesets} -body {
    with_cells cells_schematic.spice {} {
        lsearch -all -inline -glob [includes [bench::loop_deck t 8 "" ""]] benches/*
    }
} -result {benches/nodesets.spice benches/nodesets_schematic.spice}

test header-3.1 {no core in the cells file: the project's core file is included} -body {
    with_cells cells_nocore.spice {} {
        list [includes [bench::header]] [includes [bench::nodesets]]
    }
} -result {{header.spice cells_nocore.spice spice/weaktel_core.spice spice/weaktel.spice} {benches/nodesets.spice benches/nodesets_schematic.spice}}

test header-3.2 {no core where the extracted one is claimed fails} -body {
    with_cells cells_nocore.spice {--extracted weaktel_core} {bench::header}
} -returnCodes error -match glob -result {--extracted weaktel_core: the cells file *cells_nocore.spice defines no weaktel_core}

test header-5.1 {extracted macro claimed and present: no project file, the macro's own nodesets} -body {
    with_cells cells_macro.spice {--extracted weaktel} {
        list [includes [bench::header]] [includes [bench::nodesets]]
    }
} -result {{header.spice cells_macro.spice} benches/nodesets_macro.spice}

test header-5.2 {the ITEST deck on the extracted macro holds the pin at 0.9 V and takes its nodesets} -body {
    with_cells cells_macro.spice {--extracted weaktel} {
        set deck [bench::itest_deck 8 27 1.8]
        list [lsearch -all -inline -glob [includes $deck] benches/*] [regexp -line {^Vitest itest 0 0\.9$} $deck] \
            [regexp -line {^xdut .* itest weaktel$} $deck]
    }
} -result {benches/nodesets_macro.spice 1 1}

test header-5.3 {the macro where the core is claimed extracted fails} -body {
    with_cells cells_macro.spice {--extracted weaktel_core} {bench::header}
} -returnCodes error -match glob -result {--extracted weaktel_core: the cells file *cells_macro.spice defines no weaktel_core}

test fingers-1.1 {tail fingers of the flat macro, channel in either order, other VBN devices left out} -body {
    bench::fingers [file join $cases cells_macro.spice] weaktel xcore_xtele_tail vbn vss
} -result {x4 x5}

test fingers-1.2 {the ITEST mirror's finger by its own drain} -body {
    bench::fingers [file join $cases cells_macro.spice] weaktel itest vbn vss
} -result {x2}

test fingers-1.3 {no device on the named nets fails} -body {
    bench::fingers [file join $cases cells_macro.spice] weaktel xcore_xtele_tail inp vss
} -returnCodes error -match glob -result {*no device of weaktel from xcore_xtele_tail to vss with its gate on inp}

test fingers-1.4 {a netlist without the cell fails} -body {
    bench::fingers [file join $cases cells_extracted.spice] weaktel xcore_xtele_tail vbn vss
} -returnCodes error -match glob -result {*no .subckt weaktel}

test header-4.1 {a cells file cut off inside a subcircuit fails} -body {
    with_cells cells_truncated.spice {} {bench::header}
} -returnCodes error -match glob -result {*cells_truncated.spice: .subckt weaktel_core has no .ends}

test header-4.2 {a cells file with no subcircuit fails} -body {
    with_cells cells_log.spice {} {bench::header}
} -returnCodes error -match glob -result {*cells_log.spice: no .subckt}

test header-4.3 {a missing cells file fails} -body {
    with_cells no_such_cells.spice {} {bench::header}
} -returnCodes error -match glob -result {no netlist at *no_such_cells.spice}

test header-4.4 {a missing cells file fails the nodesets too} -body {
    with_cells no_such_cells.spice {} {bench::nodesets}
} -returnCodes error -match glob -result {no netlist at *no_such_cells.spice}

test options-1.1 {no options, no claim} -body {
    bench::options {}
} -result {}

test options-1.2 {claims in any case, each kept} -body {
    set claims [bench::options {--extracted WEAKTEL_CORE --extracted weaktel_bias}]
    bench::options {}
    set claims
} -result {weaktel_core weaktel_bias}

test options-2.1 {a claim with no cell fails} -body {
    bench::options {--extracted}
} -returnCodes error -result {--extracted needs a cell name}

test options-2.2 {an option the benches do not know fails} -body {
    bench::options {--schematic}
} -returnCodes error -result {unknown option "--schematic": a bench takes only --extracted CELL}

# Loop readout on a differential loop of transconductors with unequal halves (tests/cases)

set loop_case [file join $root tests cases loop_unequal.spice]
set loop_runs [file join $root build tests loop_readout]
set loop_fixed {rin=1meg cp=1p gcp=0 gcn=0}
file mkdir $loop_runs

# The benches' readout on the case, and the one-sided reading that it replaced
proc case_deck {name halves} {
    global loop_case loop_fixed
    set text "* Loop readout case $name\n"
    append text ".param [join [concat $loop_fixed $halves] { }]\n"
    append text ".include $loop_case\n"
    append text [bench::loop_readout $name.txt]
    append text ".end\n"
    return $text
}

proc one_sided {text} {
    set sided [string map {
        "(v(outp) - v(outn))/2" "v(outp)"
        "(i(vprobep) - i(vproben))/2" "i(vprobep)"
    } $text]
    if {$sided eq $text} {
        error "the readout no longer has the differential lines this test rewrites"
    }
    return $sided
}

proc loop_run {name text} {
    global env loop_runs
    set env(SIGNOFF_DIR) $loop_runs
    try {
        bench::run $name $text
    } finally {
        unset env(SIGNOFF_DIR)
    }
    return [measure::read_table [file join $loop_runs $name.txt]]
}

# Closed form of the case, T(f) as {re im}; a half's entry overrides the fixed one of its name
proc loop_values {halves} {
    global loop_fixed
    set values [dict create]
    foreach entry [concat $loop_fixed $halves] {
        lassign [split $entry =] name value
        dict set values $name [string map {meg e6 k e3 m e-3 p e-12} $value]
    }
    return $values
}

proc loop_gain {values frequency} {
    dict with values {}
    set omega [expr {2.0 * $signal::pi * $frequency}]
    set rp_loaded [expr {$rp * ($rin + 1) / ($rp + $rin + 1)}]
    set rn_loaded [expr {$rn * ($rin + 1) / ($rn + $rin + 1)}]
    set cn [expr {$cp * $rp_loaded / $rn_loaded}]
    set k [expr {$rin / ($rin + 1)}]

    # Yp, Yn and T = k N / D
    set yp_re [expr {1.0 / $rp_loaded}]
    set yp_im [expr {$omega * $cp}]
    set yn_re [expr {1.0 / $rn_loaded}]
    set yn_im [expr {$omega * $cn}]
    set n_re [expr {$k * ($gn * $yp_re + $gp * $yn_re + $gcp * $gn + $gcn * $gp)}]
    set n_im [expr {$k * ($gn * $yp_im + $gp * $yn_im)}]
    set d_re [expr {$yp_re * $yn_re - $yp_im * $yn_im + ($gcp * $yn_re + $gcn * $yp_re) / 2.0}]
    set d_im [expr {$yp_re * $yn_im + $yp_im * $yn_re + ($gcp * $yn_im + $gcn * $yp_im) / 2.0}]
    set scale [expr {$d_re * $d_re + $d_im * $d_im}]
    return [list [expr {($n_re * $d_re + $n_im * $d_im) / $scale}] \
                 [expr {($n_im * $d_re - $n_re * $d_im) / $scale}]]
}

proc loop_magnitude {values frequency} {
    lassign [loop_gain $values $frequency] re im
    return [expr {hypot($re, $im)}]
}

proc loop_expected {halves} {
    set values [loop_values $halves]
    set unity [signal::solve [list loop_magnitude $values] 1.0 1e3 1e11]
    lassign [loop_gain $values $unity] re im
    return [dict create \
        dc_gain_db [expr {20.0 * log10([loop_magnitude $values 1e3])}] \
        ugbw_hz $unity \
        pm_deg [expr {180.0 + atan2($im, $re) * 180.0 / $signal::pi}]]
}

# With no CM loop the closed form is one pole, both halves' gains added
test loop_closed_form-1.1 {no CM loop: one pole at rp' cp with the gains added} -body {
    set values [loop_values {gp=1m rp=1meg gn=0.9m rn=800k}]
    dict with values {}
    set rp_loaded [expr {$rp * ($rin + 1) / ($rp + $rin + 1)}]
    set rn_loaded [expr {$rn * ($rin + 1) / ($rn + $rin + 1)}]
    set t0 [expr {$rin / ($rin + 1) * ($gp * $rp_loaded + $gn * $rn_loaded)}]
    set pole [expr {1.0 / (2.0 * $signal::pi * $rp_loaded * $cp)}]
    lassign [loop_gain $values $pole] re im
    list [signal::relative $t0 [lindex [loop_gain $values 0.0] 0] 1e-9] \
        [signal::relative [expr {$t0 / 2.0}] $re 1e-9] [signal::relative [expr {-$t0 / 2.0}] $im 1e-9]
} -result {1 1 1}

proc loop_matches {expected result} {
    return [list \
        [signal::close_to [dict get $expected dc_gain_db] [dict get $result dc_gain_db] 0.01] \
        [signal::relative [dict get $expected ugbw_hz] [dict get $result ugbw_hz] 0.005] \
        [signal::close_to [dict get $expected pm_deg] [dict get $result pm_deg] 0.5]]
}

set strong_p {gp=1m rp=1meg gn=0.9m rn=800k}
set strong_n {gp=0.9m rp=800k gn=1m rn=1meg}

test loop_readout-1.1 {outp half stronger: both sides read, closed form met} -body {
    set result [measure::loop [loop_run strong_p [case_deck strong_p $strong_p]]]
    loop_matches [loop_expected $strong_p] $result
} -result {1 1 1}

test loop_readout-1.2 {outn half stronger: both sides read, closed form met} -body {
    set result [measure::loop [loop_run strong_n [case_deck strong_n $strong_n]]]
    loop_matches [loop_expected $strong_n] $result
} -result {1 1 1}

test loop_readout-1.3 {outp half stronger: outp alone gives T of the wrong sign} -body {
    set table [loop_run strong_p_one [one_sided [case_deck strong_p_one $strong_p]]]
    set first [lindex [dict get $table rows] 0]
    list [expr {[lindex $first 1] < 0.0}] [catch {measure::loop $table} message] $message
} -match glob -result {1 1 {loop gain phase is -180.0 degrees at the first frequency*}}

test loop_readout-1.4 {outn half stronger: outp alone reads far below the closed form} -body {
    set table [loop_run strong_n_one [one_sided [case_deck strong_n_one $strong_n]]]
    set result [measure::loop $table]
    set expected [loop_expected $strong_n]
    list [expr {[dict get $expected dc_gain_db] - [dict get $result dc_gain_db] > 10.0}] \
        [loop_matches $expected $result]
} -result {1 {0 0 0}}

test loop_readout-1.5 {equal halves: both readings give the same table} -body {
    set halves {gp=1m rp=1meg gn=1m rn=1meg}
    set both [dict get [loop_run equal [case_deck equal $halves]] rows]
    set one [dict get [loop_run equal_one [one_sided [case_deck equal_one $halves]]] rows]
    set worst 0.0
    foreach row $both other $one {
        foreach value [lrange $row 1 end] value_one [lrange $other 1 end] {
            set worst [expr {max($worst, abs($value - $value_one) / max(abs($value), 1e-12))}]
        }
    }
    list [llength $both] [expr {$worst < 1e-6}]
} -result {161 1}

# The same loop with its CM loop closed and unequal CM gains, so the modes couple
set cm_strong_p {gp=1m rp=1meg gn=0.9m rn=800k gcp=4m gcn=0.5m}
set cm_strong_n {gp=0.9m rp=800k gn=1m rn=1meg gcp=0.5m gcn=4m}

test loop_readout-2.1 {CM loop closed, outp half and its CM gain stronger: closed form met} -body {
    set result [measure::loop [loop_run cm_strong_p [case_deck cm_strong_p $cm_strong_p]]]
    loop_matches [loop_expected $cm_strong_p] $result
} -result {1 1 1}

test loop_readout-2.2 {CM loop closed, outn half and its CM gain stronger: closed form met} -body {
    set result [measure::loop [loop_run cm_strong_n [case_deck cm_strong_n $cm_strong_n]]]
    loop_matches [loop_expected $cm_strong_n] $result
} -result {1 1 1}

test loop_readout-2.3 {CM loop closed: its coupling moves the loop gain, so the case tells} -body {
    set without [loop_expected {gp=1m rp=1meg gn=0.9m rn=800k}]
    set with [loop_expected $cm_strong_p]
    expr {abs([dict get $with dc_gain_db] - [dict get $without dc_gain_db]) > 0.5}
} -result 1

test loop_readout-2.4 {CM loop closed: outp alone misses the closed form's gain and UGBW} -body {
    set table [loop_run cm_strong_n_one [one_sided [case_deck cm_strong_n_one $cm_strong_n]]]
    set result [measure::loop $table]
    lrange [loop_matches [loop_expected $cm_strong_n] $result] 0 1
} -result {0 0}

cleanupTests
