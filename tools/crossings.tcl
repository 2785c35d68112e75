# Crossings run: the cases and their signoff commands for make crossings, then the record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl crossings.tcl]
source [file join $root tcl records.tcl]

# One line a bench. vcm "at" runs the bench at each of the VCM_REF levels through --at, "own"
# runs it once a crossing because it sets VCM_REF itself. least is a bound of the bench's own
# for figures that no row holds.
set benches {
    {name buffer vcm at figures {err_pct} why "The whole macro (bias, cascode bias, core and CMFB) as a unity-gain buffer. One 1.2 us transient shows it settling a 100 mV step, and it holds the func row."}
    {name cmfb vcm at figures {settle_ns overshoot_pct} why "The CMFB block. A 50 mV VCM_REF step in a 2 us transient gives the CM loop's settling and overshoot together, where cmerr needs 20 mismatch samples and says nothing of stability."}
    {name headroom vcm own schematic 1 least 0 figures {margin_tail_mv margin_x_mv margin_out_low_mv margin_out_high_mv margin_p_mv margin_ctrl_mv margin_sense_out_mv margin_sense_source_mv} why "The telescopic stack and the sense pairs. One operating point for each VCM_REF gives the VDS margin of every signal-path device, and nothing is shorter."}
    {name loopgain vcm at figures {dc_gain_db ugbw_mhz pm_deg} why "The differential loop. One trim search at 27 C and 1.8 V and one AC run at the crossing give gain, UGBW and phase margin, where trimshow stays at 27 C."}
    {name startup vcm at figures {startup_us} why "The bias generator and its start-up branch. A 10 us ramp from zero with no nodesets, against about 10 s for each run of startup_slow on its 10 ms ramp."}
    {name cmloop vcm at figures {cm_pm_deg cm_ugbw_mhz} why "The CM loop, broken at CTRL by a Tian probe on the leaf schematics. One AC run gives its phase margin and crossover, which the CMFB step shows only through its overshoot."}
}

set levels {0.9 1.1}
set record_command "make crossings"
set record_generator "tools/crossings.tcl"

proc usage {} {
    puts stderr "usage: tclsh tools/crossings.tcl cases CONFIG | command CONFIG CASE OUT | record CONFIG LOGS RECORD"
    exit 2
}

proc bench_entry {name} {
    global benches
    foreach bench $benches {
        if {[dict get $bench name] eq $name} {
            return [dict merge {schematic 0} $bench]
        }
    }
    error "$name is not a bench of the crossings run"
}

# Corners that the crossings configuration itself defines, not those it includes
proc crossing_corners {config} {
    global root
    set corners {}
    foreach corner [dict get [crossings::read_config $config $root] corners] {
        if {[dict get $corner file] eq $config} {
            lappend corners $corner
        }
    }
    if {[llength $corners] == 0} {
        error "$config defines no corner of its own"
    }
    return $corners
}

proc cases {config} {
    global benches levels
    set cases {}
    foreach corner [crossing_corners $config] {
        foreach bench $benches {
            if {[dict get $bench vcm] eq "at"} {
                foreach level $levels {
                    lappend cases [crossings::case_name [dict get $bench name] [dict get $corner name] $level]
                }
            } else {
                lappend cases [crossings::case_name [dict get $bench name] [dict get $corner name] own]
            }
        }
    }
    return $cases
}

proc command {config case out} {
    lassign [crossings::parse_case $case] name corner vcm
    if {$case ni [cases $config]} {
        error "$case is not a case of the crossings run"
    }
    set bench [bench_entry $name]
    set words [list signoff sim $config $name --corner $corner]
    if {$vcm ne "own"} {
        lappend words --at vcm_ref=$vcm
    }
    if {[dict get $bench schematic]} {
        lappend words --schematic
    }
    lappend words -j 1 --out $out
    return $words
}

proc read_log {path} {
    if {![file isfile $path]} {
        return ""
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc record {config logs path} {
    global root benches levels record_command record_generator
    set configuration [crossings::read_config $config $root]
    set specs [dict get $configuration specs]

    set judged {}
    foreach case [cases $config] {
        set bench [bench_entry [lindex [crossings::parse_case $case] 0]]
        lappend judged [crossings::judge_case $case $bench $specs [read_log [file join $logs $case.log]]]
    }

    set run_failures {}
    if {[catch {records::commit $root doc/crossings.md} hash]} {
        lappend run_failures "the commit of the run is unknown: $hash"
        set hash unknown
    }
    if {[llength $run_failures] > 0} {
        lappend judged [dict create case "" entries {} failures $run_failures]
    }

    # Rows that hold at named corners only, on benches of this run
    set left_out {}
    foreach spec $specs {
        set bench [lindex [split [dict get $spec figure] .] 0]
        if {[dict exists $spec corners] && ![catch {bench_entry $bench}]} {
            lappend left_out "[dict get $spec name] (at [join [dict get $spec corners] {, }])"
        }
    }
    set left_text [expr {[llength $left_out] == 0 ? "No row of these benches is held at named corners only."
                         : "Rows that hold at named corners only are left out: [join $left_out {, }]."}]

    # Rows whose at setting moves the bench off the crossing's own supply or temperature
    set moved {}
    foreach spec $specs {
        set bench [lindex [split [dict get $spec figure] .] 0]
        set keys [crossings::moved_keys $spec]
        if {[llength $keys] > 0 && ![dict exists $spec corners] && ![catch {bench_entry $bench}]} {
            lappend moved "[dict get $spec name] ([join $keys {, }])"
        }
    }
    if {[llength $moved] > 0} {
        append left_text " Rows whose at setting moves the bench off the crossing's own supply or\
            temperature are left out too, with the runs that they add: [join $moved {, }]."
    }

    set example [lindex [cases $config] 0]
    set intro "WEAKTEL is signed off at tt and at two corners that tie the process to the supply, the\
        temperature and the passives: ss at 1.62 V and 0 C with resistors and capacitors high, and ff at\
        1.98 V and 85 C with them low. The crossings are the other combinations that the ranges of the\
        specification allow (supply 1.62 to 1.98 V, 0 to 85 C, VCM_REF 0.9 to 1.1 V), where a block can\
        stop working although every corner passes. Before the corners count as closed, each block's\
        shortest bench runs once at each crossing, outside CI. A block that stops working or misses a row\
        here must be mended and the case kept as a row, or the case listed with its figure."
    set method "The crossings are corners of `$config`, which includes `signoff/weaktel.toml` and so uses\
        its cells, benches and rows unchanged. Each case is one `signoff sim` run of one bench at one\
        crossing, for example `[join [command $config $example [file join $logs $example]] { }]`.\
        VCM_REF reaches the decks as the parameter vcm_ref and the Tcl command benches as\
        SIGNOFF_VCM_REF. headroom runs with --schematic for its device probes and without --at, since it\
        steps VCM_REF through 0.9, 1.0 and 1.1 V itself. Limits and verdicts are signoff's, from the rows\
        of the specification's locked limits (`signoff/weaktel.limits.toml`) and the project's rows\
        (`signoff/weaktel.toml`) on the same figure. $left_text A headroom margin is VDS - VDSAT in mV,\
        and one below zero means that the device has left saturation. Values are as signoff printed them."

    set context [dict create \
        generator $record_generator command $record_command commit $hash \
        date [clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M UTC"] \
        intro $intro method $method corners [crossing_corners $config] benches $benches \
        levels $levels]
    set text [crossings::record $context $judged]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel

    set failures 0
    foreach result $judged {
        foreach failure [dict get $result failures] {
            puts stderr "crossings: $failure"
            incr failures
        }
    }
    puts "crossings: wrote $path, $failures failures"
    return [expr {$failures > 0}]
}

if {[llength $argv] < 1} {
    usage
}
set argv [lassign $argv action]
try {
    switch -- $action {
        cases {
            if {[llength $argv] != 1} usage
            puts [join [cases {*}$argv] \n]
        }
        command {
            if {[llength $argv] != 3} usage
            puts [command {*}$argv]
        }
        record {
            if {[llength $argv] != 3} usage
            exit [record {*}$argv]
        }
        default usage
    }
} on error message {
    puts stderr "crossings: $message"
    exit 1
}
