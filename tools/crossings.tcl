# Crossings run: the cases and their signoff commands for make crossings, then the record

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl crossings.tcl]
source [file join $root tcl records.tcl]

# The crossings, as benches/crossings.toml defines them for signoff. Each case checks that
# signoff ran its crossing's process, passives, temperature and supply.
set crossings {
    {name slow_cold process ss vdd 1.62 temp 0 res typical cap typical}
    {name fast_hot_1v62 process ff vdd 1.62 temp 85 res typical cap typical}
    {name slow_rc_low process ss vdd 1.62 temp 0 res low cap low}
    {name fast_rc_high process ff vdd 1.98 temp 85 res high cap high}
}

# One line a bench. vcm "at" runs the bench at each of the VCM_REF levels through --at, "own"
# runs it once a crossing because it steps VCM_REF through the levels of sweep itself. figures
# gives the rows on each figure, corners the rows that hold at named corners only, and moved
# the rows whose at setting moves the bench off the crossing's supply or temperature. A row that
# signoff judges and this table does not list fails the case, so a new row on one of these
# benches must be added here. least is a bound of the bench's own for figures that no row holds.
set benches {
    {name buffer vcm at figures {err_pct func} corners {func_tt tt} why "The whole macro (bias, cascode bias, core and CMFB) as a unity-gain buffer. One 1.2 us transient shows it settling a 100 mV step, and it holds the func row."}
    {name cmfb vcm at figures {settle_ns cmfb_settle overshoot_pct cm_overshoot} why "The CMFB block. A 50 mV VCM_REF step in a 2 us transient gives the CM loop's settling and overshoot together, where cmerr needs 20 mismatch samples and says nothing of stability."}
    {name headroom vcm own sweep {0.9 1.0 1.1} schematic 1 least 0 figures {margin_tail_mv {} margin_x_mv {} margin_out_low_mv {} margin_out_high_mv {} margin_p_mv {} margin_ctrl_mv {} margin_sense_out_mv {} margin_sense_source_mv {}} why "The telescopic stack and the sense pairs. One operating point for each VCM_REF gives the VDS margin of every signal-path device, and nothing is shorter."}
    {name loopgain vcm at figures {dc_gain_db dc_gain ugbw_mhz ugbw pm_deg pm} corners {dc_gain_mismatch ff} moved {dc_gain_low_supply vdd dc_gain_high_supply vdd} why "The differential loop. One trim search at 27 C and 1.8 V and one AC run at the crossing give gain, UGBW and phase margin, where trimshow stays at 27 C."}
    {name startup vcm at figures {startup_us startup} why "The bias generator and its start-up branch. A 10 us ramp from zero with no nodesets, against about 10 s for each run of startup_slow on its 10 ms ramp."}
    {name cmloop vcm at figures {cm_pm_deg cm_pm cm_ugbw_mhz {}} why "The CM loop, broken at CTRL by a Tian probe on the leaf schematics. One AC run gives its phase margin and crossover, which the CMFB step shows only through its overshoot."}
    {name swing vcm at figures {swing_mv swing} why "The output range of the whole macro as a unity-gain buffer. A level sweep of 1.2 us transients shows the output CM and the settling error together, and the sense pairs' half tails lose their VDS first at a low VCM_REF."}
}

set levels {0.9 1.1}
set record_command "make crossings"
set record_generator "tools/crossings.tcl"

proc usage {} {
    puts stderr "usage: tclsh tools/crossings.tcl cases CONFIG | command CONFIG CASE OUT | record CONFIG RUNS RECORD"
    exit 2
}

proc bench_entry {name} {
    global benches
    foreach bench $benches {
        if {[dict get $bench name] eq $name} {
            return [dict merge {schematic 0 sweep {} corners {} moved {}} $bench]
        }
    }
    error "$name is not a bench of the crossings run"
}

proc crossing_entry {name} {
    global crossings
    foreach corner $crossings {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "$name is not a crossing of the crossings run"
}

# A corner added to the configuration alone would never run, so the two must list as many
proc check_config {config} {
    global root crossings
    set path [file join $root $config]
    if {![file isfile $path]} {
        error "no configuration file $config"
    }
    set count [regexp -all -line {^\s*\[\[\s*corner\s*\]\]\s*(#.*)?$} [measure::read_text $path]]
    if {$count != [llength $crossings]} {
        error "$config defines $count corners, the crossings table of tools/crossings.tcl [llength $crossings]"
    }
}

proc cases {config} {
    global benches crossings levels
    check_config $config
    set cases {}
    foreach corner $crossings {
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
    lappend words --samples 0 -j 1 --out $out
    return $words
}

proc record {config runs path} {
    global root benches crossings levels record_command record_generator

    set judged {}
    foreach case [cases $config] {
        lassign [crossings::parse_case $case] bench corner
        lappend judged [crossings::judge_case $case [bench_entry $bench] [crossing_entry $corner] \
                            [file join $runs $case]]
    }

    set run_failures {}
    if {[catch {records::commit $root doc/crossings.md} hash]} {
        lappend run_failures "the commit of the run is unknown: $hash"
        set hash unknown
    }
    if {[llength $run_failures] > 0} {
        lappend judged [dict create case "" entries {} failures $run_failures]
    }

    # Rows left out, as the bench table names them
    set named {}
    set moved {}
    foreach bench $benches {
        set bench [bench_entry [dict get $bench name]]
        dict for {row corners} [dict get $bench corners] {
            lappend named "$row (at [join $corners {, }])"
        }
        dict for {row keys} [dict get $bench moved] {
            lappend moved "$row ([join $keys {, }])"
        }
    }
    set left_text [expr {[llength $named] == 0 ? "No row of these benches is held at named corners only."
                         : "Rows that hold at named corners only are left out: [join $named {, }]."}]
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
        crossing, for example `[join [command $config $example [file join $runs $example]] { }]`.\
        VCM_REF reaches the decks as the parameter vcm_ref and the Tcl command benches as\
        SIGNOFF_VCM_REF. headroom runs with --schematic for its device probes and without --at, since it\
        steps VCM_REF through 0.9, 1.0 and 1.1 V itself. Every case runs with --samples 0, without\
        mismatch: the rows with mismatch samples hold at their named corners in the sign-off runs. Limits and verdicts are signoff's, from the rows\
        of the specification's locked limits (`signoff/weaktel.limits.toml`) and the project's rows\
        (`signoff/weaktel.toml`) on the same figure. $left_text A headroom margin is VDS - VDSAT in mV,\
        and one below zero means that the device has left saturation. The values of rows are signoff's, from\
        `spec/values.csv` in the case's run folder, and the others are the bench's own output there. All\
        are given to five significant digits, as in signoff's `spec/table.md`."

    set context [dict create \
        generator $record_generator command $record_command commit $hash \
        date [clock format [clock seconds] -gmt 1 -format "%Y-%m-%d %H:%M UTC"] \
        intro $intro method $method corners $crossings \
        benches [lmap bench $benches {bench_entry [dict get $bench name]}] \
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
