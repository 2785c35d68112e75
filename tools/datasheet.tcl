# Datasheet sweeps: one signoff sim run a sweep at tt, ss and ff, then its record in doc/records/

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {measure trim sweep datasheet records} {
    source [file join $root tcl $file.tcl]
}

set corners {tt ss ff}
set jobs 4

# One entry a sweep. samples runs the mismatch samples, worst says how a sampled figure is
# summed up (magnitude: mean, sigma and the largest magnitude; smallest: the smallest value),
# optional figures may be missing without failing the run.
set sweeps {
    {name swing samples 0 title "Output swing"
     figures {swing_mv swing_positive_mv swing_negative_mv swing_positive_cm_mv swing_negative_cm_mv err_zero_pct cm_zero_v}
     optional {swing_positive_error_mv swing_negative_error_mv}
     how "The unity-gain buffer of the buffer bench (each output onto the opposite input through 1 kohm, 0.5 pF per side, code 1000) with a DC source in series with each feedback path that holds the differential output at a level from -0.8 to +0.8 V in 25 mV steps. At each level the buffer bench's 100 mV differential step (1 ns edge) takes the output from 50 mV above the level to 50 mV below it, and the level is the middle of the step. The settling error is the buffer bench's err_pct 100 ns after the step, and the output CM is the mean of its values before the step and 150 to 200 ns after it. On each side the swing ends at the level where the CM has moved by 10 mV from its value at zero level, or where the error has doubled against its value at zero level, whichever comes first (swing_positive_cm_mv and swing_positive_error_mv give both, the error one only where it is reached within the sweep). swing_mv is the smaller side. Levels are differential (v(outp) - v(outn)), so each output moves by half of it."}
    {name slew samples 0 title "Slew rate"
     figures {slew_v_us slew_rise_v_us slew_fall_v_us}
     optional {}
     how "The same unity-gain buffer at code 1000, with a 0.6 V differential step (1 ns edges) in series with the feedback paths: v(outp) - v(outn) goes from -0.3 V to +0.3 V at 1 us and back at 1.5 us. The rate of each edge is 60% of its swing over the time from its 20% to its 80% point, with the swing taken from the value just before the edge to the value 490 ns after it. slew_v_us is the slower edge."}
    {name offset samples 20 worst magnitude title "Input offset"
     figures {offset_mv output_offset_mv}
     optional {}
     how "The unity-feedback loop of the cmerr bench (code 1000, VCM_REF 1.0 V through 1 kohm) at zero input, with 20 fixed-seed mismatch samples at each corner. The offset is v(inp) - v(inn) averaged from 1.5 to 2 us of a transient. The loop holds the inputs where the pair balances, so this is the input-referred offset. output_offset_mv is v(outp) - v(outn), which is minus the input offset within 1/T."}
    {name rejection samples 20 worst smallest title "Supply and common-mode rejection"
     figures {psrr_1k_db psrr_1meg_db cmrr_1k_db cmrr_1meg_db psrr_cm_1k_db psrr_cm_1meg_db}
     optional {}
     how "AC runs of the unity-feedback loop (code 1000, VCM_REF 1.0 V through 1 kohm) with 20 fixed-seed mismatch samples at each corner, since without mismatch the differential responses are zero. PSRR is a unit AC source on VDD over the differential output it causes, and CMRR a unit AC source in phase in series with both feedback paths (an input CM signal) over the differential output. The closed-loop gain is 1, so these output-referred ratios equal the input-referred ones (supply or input CM over the equivalent differential input), which are the open-loop ratios A_dm/A_supply and A_dm/A_cm within 1/T. psrr_cm is VDD over the output CM. Each figure is given as the worst (smallest) of the 20 samples, in dB."}
    {name noisespec samples 0 title "Input-referred noise"
     figures {vn_1k_nv_rthz vn_10k_nv_rthz vn_100k_nv_rthz vn_1meg_nv_rthz vn_10meg_nv_rthz}
     optional {}
     how "The set-up of the noise bench: the open loop at code 1000, its operating point held by a 1 H low-pass from each output to the opposite input (corner near 0.2 Hz), driven differentially through noiseless 1 kohm source resistors. A .noise run from 1 kHz to 100 MHz at 20 points a decade gives the input-referred spectrum (noise.txt in each run folder), and the values here are read from it in log-log interpolation."}
    {name startup samples 0 title "Start-up"
     figures {startup_us supply_mismatch_pct}
     optional {}
     how "The startup bench of the sign-off: the macro on a supply ramped from zero to the corner's VDD in 10 us with no nodesets, beside a copy started from its nodesets. startup_us is the time from 90% of VDD to the output CM's last entry into a 50 mV band around VCM_REF, and supply_mismatch_pct the ramped copy's supply current against the reference copy's over the last 2 us. The transient is startup.txt in each run folder."}
    {name trimsweep samples 0 title "Trim range and step"
     figures {itest_0000_ua itest_0001_ua itest_0010_ua itest_0011_ua itest_0100_ua itest_0101_ua itest_0110_ua itest_0111_ua itest_1000_ua itest_1001_ua itest_1010_ua itest_1011_ua itest_1100_ua itest_1101_ua itest_1110_ua itest_1111_ua target_ua range_low_pct range_high_pct range_step_mean_pct range_step_min_pct range_step_max_pct code in_range}
     optional {}
     how "The whole macro in unity feedback at trim conditions (27 C and 1.8 V with the corner's process and resistors), ITEST held at 0.9 V, one transient a code as the trim procedure runs it. The range is the ITEST of codes 0000 and 1111 against the ITEST target, and the steps between neighbouring codes are in percent of the target. code is the code that the trim procedure picks from these currents (as a decimal number)."}
    {name loopgain samples 0 title "Loop gain"
     figures {dc_gain_db ugbw_mhz pm_deg code itest_ua}
     optional {}
     how "The loopgain bench of the sign-off: the trim search at 27 C and 1.8 V, then the differential loop gain at the corner through a Tian probe, each output onto the opposite input with 0.5 pF per side. The table loop_trimmed.txt in each run folder holds the Bode plot."}
    {name cmfb samples 0 title "CMFB step"
     figures {settle_ns overshoot_pct}
     optional {}
     how "The cmfb bench of the sign-off: a 50 mV VCM_REF step with a 1 ns edge through 1 kohm at 1 us, code 1000, in the unity-feedback loop. The output CM is cmfb.txt in each run folder."}
}

proc usage {} {
    puts stderr "usage: tclsh tools/datasheet.tcl names | run CONFIG SWEEP RUNS RECORDS"
    exit 2
}

proc sweep_entry {name} {
    global sweeps
    foreach entry $sweeps {
        if {[dict get $entry name] eq $name} {
            return [dict merge {worst ""} $entry]
        }
    }
    error "$name is not a datasheet sweep"
}

proc command_words {config entry out} {
    global corners jobs
    set words [list signoff sim $config [dict get $entry name] --corner [join $corners ,]]
    if {[dict get $entry samples] > 0} {
        lappend words --samples [dict get $entry samples]
    }
    lappend words -j $jobs --out $out
    return $words
}

proc run {config name runs records} {
    global root corners
    set entry [sweep_entry $name]
    set out [file join $runs $name]
    set words [command_words $config $entry $out]
    set log [file join $runs $name.log]
    file mkdir $runs

    # signoff sim prints the failure of a run and may still exit 0, so its exit status is only
    # one of the checks
    puts [join $words " "]
    set status [catch {exec -ignorestderr {*}$words 2>@1} output options]
    set exit_code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    set channel [open $log w]
    puts $channel "command: [join $words { }]"
    puts $channel $output
    puts $channel "exit: $exit_code"
    close $channel
    puts $output

    set failures {}
    if {$exit_code ne "0"} {
        lappend failures "signoff sim exited with status $exit_code"
    }
    foreach line [split $output \n] {
        if {[regexp {^\S+ \S+( mismatch)?: (ngspice:|no line|.*=none\M)} $line]} {
            lappend failures "signoff sim: [string trim $line]"
        }
    }
    set collected [datasheet::collect $out $name $corners [dict get $entry samples] \
                       [dict get $entry figures] [dict get $entry optional]]
    lappend failures {*}[dict get $collected failures]

    if {[catch {records::commit $root doc/records} hash]} {
        lappend failures "the commit of the run is unknown: $hash"
        set hash unknown
    }
    set rows [lsearch -all -inline -regexp [split $output \n] {^row }]
    set path [file join $records $name.md]
    file mkdir $records
    set channel [open $path w]
    puts -nonewline $channel [record_text $entry $words $hash [dict get $collected values] $rows $failures]
    close $channel

    foreach failure $failures {
        puts stderr "datasheet $name: $failure"
    }
    puts "datasheet $name: wrote $path, [llength $failures] failures"
    return [expr {[llength $failures] > 0}]
}

proc record_text {entry words hash values rows failures} {
    global corners
    set name [dict get $entry name]
    set text "# WEAKTEL datasheet record: [dict get $entry title]\n\n"
    append text [records::wrap "Generated by `tools/datasheet.tcl` from the run `make datasheet-$name`\
        on commit $hash, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]. Rerun\
        the target to renew this file rather than editing it."]\n\n
    append text "Command:\n\n    [join $words { }]\n\n"
    append text [records::wrap "The whole macro is simulated from its layout, extracted as one cell\
        (capacitance only), bias routes included. The corners are\
        those of the sign-off: tt (1.8 V, 27 C), ss (1.62 V, 0 C, resistors and capacitors high)\
        and ff (1.98 V, 85 C, resistors and capacitors low)."]\n\n
    append text [records::wrap [dict get $entry how]]\n\n

    append text "| Figure | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
    foreach figure [concat [dict get $entry figures] [dict get $entry optional]] {
        set cells {}
        foreach corner $corners {
            set list {}
            if {[dict exists $values $corner $figure]} {
                set list [dict get $values $corner $figure]
            }
            if {[llength $list] == 0 && $figure in [dict get $entry optional]} {
                lappend cells "not reached"
            } elseif {[catch {datasheet::summary $list [dict get $entry worst]} summary]} {
                lappend cells "error: $summary"
            } else {
                set cell [dict get $summary text]
                if {[dict exists $summary count] && [dict get $summary count] != [dict get $entry samples]} {
                    append cell " ([dict get $summary count] of [dict get $entry samples] samples)"
                }
                lappend cells $cell
            }
        }
        append text "| $figure | [join $cells { | }] |\n"
    }

    if {[llength $rows] > 0} {
        append text "\nThe bench holds rows of the sign-off, and signoff sim judged them so:\n\n"
        foreach row $rows {
            append text "- [string trim $row]\n"
        }
    }

    append text "\n## Failures\n\n"
    if {[llength $failures] == 0} {
        append text "None: every run gave every figure.\n"
    } else {
        foreach failure $failures {
            append text "- $failure\n"
        }
    }
    return $text
}

if {[llength $argv] < 1} {
    usage
}
set argv [lassign $argv action]
try {
    switch -- $action {
        names {
            if {[llength $argv] != 0} usage
            puts [join [lmap entry $sweeps {dict get $entry name}] " "]
        }
        run {
            if {[llength $argv] != 4} usage
            exit [run {*}$argv]
        }
        default usage
    }
} on error message {
    puts stderr "datasheet: $message"
    exit 1
}
