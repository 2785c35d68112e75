package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl crossings.tcl]
set cases [file join $root tests cases]

proc slurp {name} {
    global cases
    set channel [open [file join $cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc specs {} {
    global cases
    return [dict get [crossings::read_config crossings_config.toml $cases] specs]
}

set buffer_bench {name buffer vcm at figures {err_pct}}
set loop_bench {name loopgain vcm at figures {dc_gain_db ugbw_mhz pm_deg}}
set headroom_bench {name headroom vcm own least 0 figures {margin_p_mv margin_sense_source_mv}}

# Configuration

test config-1.1 {corners of the file and of its include, each with its file} -body {
    set config [crossings::read_config crossings_config.toml $cases]
    lmap corner [dict get $config corners] {
        list [dict get $corner name] [dict get $corner file] [dict get $corner res]
    }
} -result {{tt crossings_limits.toml {}} {slow_cold crossings_config.toml {}} {fast_rc_high crossings_config.toml high}}

test config-1.2 {rows with their figures, corners and inline tables} -body {
    lmap spec [specs] {
        list [dict get $spec name] [dict get $spec figure] \
            [expr {[dict exists $spec corners] ? [dict get $spec corners] : "-"}] \
            [expr {[dict exists $spec at] ? [dict get $spec at] : "-"}]
    }
} -result {{func_tt buffer.err_pct tt -} {func buffer.err_pct - -} {dc_gain loopgain.dc_gain_db - -} {dc_gain_low_supply loopgain.dc_gain_db - {{ vdd = 1.62, vcm_ref = [0.9, 1.1] }}} {spread trimshow.ugbw_trim_mhz - {{ temp = 27 }}}}

test config-1.3 {arrays and comments after a value} -body {
    foreach table [crossings::read_toml [file join $cases crossings_config.toml]] {
        lassign $table header kind fields
        if {$header eq "library"} {
            return [list $kind [dict get $fields cells]]
        }
    }
} -result {table {weaktel_bias weaktel_cbias}}

test config-2.1 {a line that is no key, header or comment} -body {
    crossings::read_config crossings_garbled.toml $cases
} -returnCodes error -match glob -result {*crossings_garbled.toml line 5: cannot read "process ss"}

test config-2.2 {missing file} -body {
    crossings::read_config no_such.toml $cases
} -returnCodes error -match glob -result {no configuration file *no_such.toml}

test config-2.3 {a file that includes itself} -body {
    crossings::read_config crossings_loop.toml $cases
} -returnCodes error -result {configuration crossings_loop.toml includes itself}

test config-2.4 {unterminated string} -body {
    crossings::value {"ss}
} -returnCodes error -result {cannot read the value ""ss"}

# Logs

test log-1.1 {figures, rows, source and exit of one run} -body {
    set log [crossings::parse_log [slurp crossings_buffer.log]]
    list [dict get $log exit] [dict get $log source] [dict get $log unparsed] \
        [dict get [lindex [dict get $log runs] 0] where] \
        [dict get [lindex [dict get $log runs] 0] figures] \
        [lmap row [dict get $log rows] {list [dict get $row name] [dict get $row status] [dict get $row limit]}]
} -result {0 {Schematic of weaktel_bias, weaktel_cbias, weaktel_tele, weaktel_cmfb} {} {slow_cold vcm_ref=1.1} {vd_before 4.13e-15 vd_after -0.099607 err_pct 0.39342} {{func_tt met {at most 0.5}} {func met {at most 0.5}}}}

test log-1.2 {an error in place of figures} -body {
    set run [lindex [dict get [crossings::parse_log [slurp crossings_error.log]] runs] 0]
    list [dict get $run figures] [string range [dict get $run error] 0 34]
} -result {{} {ngspice: Error: timestep too small;}}

test log-2.1 {a line that is none of signoff's} -body {
    dict get [crossings::parse_log [slurp crossings_unparsed.log]] unparsed
} -result {{Traceback (most recent call last):}}

test log-2.2 {a row line with no value} -body {
    dict get [crossings::parse_log "row func, met on the schematic: (at most 0.5) at tt"] unparsed
} -result {{row func, met on the schematic: (at most 0.5) at tt}}

# Cases

test case-1.1 {case names} -body {
    list [crossings::parse_case [crossings::case_name buffer slow_cold 0.9]] \
        [crossings::where slow_cold 0.9] [crossings::where slow_cold own]
} -result {{buffer slow_cold 0.9} {slow_cold vcm_ref=0.9} slow_cold}

test case-2.1 {a case with no VCM_REF} -body {
    crossings::parse_case buffer@slow_cold
} -returnCodes error -result {case "buffer@slow_cold" is not BENCH@CORNER@VCM_REF}

test case-2.2 {a case with a garbled VCM_REF} -body {
    crossings::parse_case buffer@slow_cold@high
} -returnCodes error -result {case "buffer@slow_cold@high" has no VCM_REF value}

# Judging one case

test judge-1.1 {met at the crossing, the tt-only row left out} -body {
    set result [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench [specs] [slurp crossings_buffer.log]]
    set entry [lindex [dict get $result entries] 0]
    list [dict get $result failures] [dict get $entry values] [crossings::status $entry] \
        [crossings::limit_text $entry] [crossings::source_text $entry]
} -result {{} {1.1 0.39342} met {at most 0.5 % (func)} schematic}

test judge-1.2 {a missed row is a miss, and its exit status of 1 no failure} -body {
    set result [crossings::judge_case loopgain@slow_cold@1.1 $loop_bench [specs] [slurp crossings_missed.log]]
    list [dict get $result failures] \
        [lmap entry [dict get $result entries] {list [dict get $entry figure] [crossings::status $entry]}]
} -result {{} {{dc_gain_db MISSED} {ugbw_mhz {no row}} {pm_deg {no row}}}}

test judge-1.3 {a sweep of VCM_REF inside the bench, one margin below its bound} -body {
    set result [crossings::judge_case headroom@slow_cold@own $headroom_bench [specs] [slurp crossings_headroom.log]]
    list [dict get $result failures] \
        [lmap entry [dict get $result entries] {list [dict get $entry values] [crossings::status $entry]}]
} -result {{} {{{0.9 75.616 1.0 71.313 1.1 67.382} {no row}} {{0.9 -10.266 1.0 70.013 1.1 151.38} {BELOW 0 (0.9 V)}}}}

test judge-1.4 {a row that moves the supply adds a run, which is left out with the row} -body {
    set result [crossings::judge_case loopgain@fast_rc_high@1.1 $loop_bench [specs] [slurp crossings_moved.log]]
    set entry [lindex [dict get $result entries] 0]
    list [dict get $result failures] [dict get $entry values] [crossings::status $entry] \
        [lmap row [dict get $entry rows] {dict get $row name}] \
        [lmap spec [dict get $entry specs] {dict get $spec name}]
} -result {{} {1.1 63.451} met dc_gain dc_gain}

test judge-1.5 {settings of moved rows, the crossing's own VCM_REF left alone} -body {
    list [crossings::moved_keys {name a at "{ vdd = 1.62, vcm_ref = [0.9, 1.1] }"}] \
        [crossings::moved_keys {name b at "{ vcm_ref = [0.9, 1.1] }"}] \
        [crossings::moved_keys {name c at "{ temp = [0, 85], vdd = 1.98 }"}] \
        [crossings::moved_keys {name d}]
} -result {vdd {} {temp vdd} {}}

test judge-2.8 {an extra run with a setting that no row moves} -body {
    set text [string map {"vcm_ref=1.1 vdd=1.62:" "vcm_ref=1.1 temp=27:"} [slurp crossings_moved.log]]
    dict get [crossings::judge_case loopgain@fast_rc_high@1.1 $loop_bench [specs] $text] failures
} -result {{loopgain at fast_rc_high, VCM_REF 1.1 V: unexpected run of loopgain at fast_rc_high vcm_ref=1.1 temp=27}}

test judge-2.9 {a moved run at another crossing is still unexpected} -body {
    set text [string map {"fast_rc_high vcm_ref=1.1 vdd=1.62:" "slow_cold vcm_ref=1.1 vdd=1.62:"} [slurp crossings_moved.log]]
    dict get [crossings::judge_case loopgain@fast_rc_high@1.1 $loop_bench [specs] $text] failures
} -result {{loopgain at fast_rc_high, VCM_REF 1.1 V: unexpected run of loopgain at slow_cold vcm_ref=1.1 vdd=1.62}}

test judge-2.10 {an at setting that is no inline table} -body {
    crossings::moved_keys {name e at "vdd = 1.62"}
} -returnCodes error -result {row e: at is not an inline table: vdd = 1.62}

test judge-2.1 {a bench that crashed} -body {
    set result [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench [specs] [slurp crossings_error.log]]
    list [llength [dict get $result failures]] [crossings::status [lindex [dict get $result entries] 0]]
} -result {3 FAILED}

test judge-2.2 {a bench that gave no value for its figure} -body {
    set result [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench [specs] [slurp crossings_novalue.log]]
    list [lsort [dict get $result failures]] [crossings::status [lindex [dict get $result entries] 0]]
} -result {{{buffer at slow_cold, VCM_REF 1.1 V: no value for err_pct} {buffer at slow_cold, VCM_REF 1.1 V: row func not measured: 1 of 1 runs gave no value: at slow_cold vcm_ref=1.1, no line 'err_pct = number' was printed (only: vd_before, vd_after); see build/crossings/buffer@slow_cold@1.1/spec/buffer/slow_cold_vcm_ref_1.1/run.log} {buffer at slow_cold, VCM_REF 1.1 V: signoff sim exited with status 1}} FAILED}

test judge-2.3 {a line that is not understood} -body {
    dict get [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench [specs] [slurp crossings_unparsed.log]] failures
} -result {{buffer at slow_cold, VCM_REF 1.1 V: signoff printed a line that is not understood: Traceback (most recent call last):}}

test judge-2.4 {a log cut short} -body {
    lsort [dict get [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench [specs] [slurp crossings_truncated.log]] failures]
} -result {{buffer at slow_cold, VCM_REF 1.1 V: signoff gave no verdict on row func} {buffer at slow_cold, VCM_REF 1.1 V: the log has no exit} {buffer at slow_cold, VCM_REF 1.1 V: the log has no source}}

test judge-2.5 {no log} -body {
    set result [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench [specs] ""]
    list [dict get $result failures] [crossings::status [lindex [dict get $result entries] 0]]
} -result {{{buffer at slow_cold, VCM_REF 1.1 V: no log, so the bench did not run}} FAILED}

test judge-2.6 {signoff refused the configuration} -body {
    lsort [dict get [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench [specs] [slurp crossings_error_exit.log]] failures]
} -result {{buffer at slow_cold, VCM_REF 1.1 V: signoff printed a line that is not understood: SIGNOFF ERROR: the deck of bench buffer never uses {vcm_ref}, which this row or its corners set} {buffer at slow_cold, VCM_REF 1.1 V: signoff printed no result for the bench} {buffer at slow_cold, VCM_REF 1.1 V: signoff sim exited with status 2} {buffer at slow_cold, VCM_REF 1.1 V: the log has no source}}

test judge-2.7 {a figure that is not a number} -body {
    set text [string map {err_pct=0.39342 err_pct=nan} [slurp crossings_buffer.log]]
    set result [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench [specs] $text]
    list [dict get $result failures] [crossings::status [lindex [dict get $result entries] 0]]
} -result {{{buffer at slow_cold, VCM_REF 1.1 V: err_pct is not a number (nan)}} FAILED}

# Least and greatest

test extremes-1.1 {rising order} -body {
    crossings::extremes {{1.5 a} {2.5 b} {3.5 c}}
} -result {{1.5 a} {3.5 c}}

test extremes-1.2 {falling order} -body {
    crossings::extremes {{3.5 c} {2.5 b} {1.5 a}}
} -result {{1.5 a} {3.5 c}}

test extremes-1.3 {negative values} -body {
    crossings::extremes {{-10.266 a} {70.013 b} {-37.46 c}}
} -result {{-37.46 c} {70.013 b}}

test extremes-2.1 {nothing to compare} -body {
    crossings::extremes {}
} -returnCodes error -result {no values to compare}

test extremes-2.2 {a value that is not a number} -body {
    crossings::extremes {{1.5 a} {none b}}
} -returnCodes error -result {"none" is not a number}

# Record

test record-1.1 {misses and failures are marked, the generator named} -body {
    set judged [list \
        [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench [specs] [slurp crossings_buffer.log]] \
        [crossings::judge_case loopgain@slow_cold@1.1 $loop_bench [specs] [slurp crossings_missed.log]] \
        [crossings::judge_case buffer@slow_cold@0.9 $buffer_bench [specs] ""]]
    set corners [lrange [dict get [crossings::read_config crossings_config.toml $cases] corners] 1 1]
    set context [dict create generator tools/crossings.tcl command "make crossings" commit abc1234 \
        date "2026-12-25 06:00 UTC" intro "Intro." method "Method." corners $corners levels {0.9 1.1} \
        benches [list [dict merge $buffer_bench {why "Why."}] [dict merge $loop_bench {why "Why."}]]]
    set text [crossings::record $context $judged]
    list [regexp {Generated by `tools/crossings.tcl` from the run `make crossings` on commit abc1234} $text] \
        [regexp -line {^- loopgain dc_gain_db at slow_cold: 48.498 at 1.1 V. MISSED, limit at least 55 dB \(dc_gain\).$} $text] \
        [regexp -line {^- FAILED: buffer at slow_cold, VCM_REF 0.9 V: no log, so the bench did not run$} $text] \
        [regexp -line {^\| buffer \| err_pct \| at most 0.5 % \(func\) \| 0.39342 \(slow_cold, 1.1 V\) \| 0.39342 \(slow_cold, 1.1 V\) \| FAILED at slow_cold, 0.9 V \|$} $text] \
        [regexp -line {^\| buffer \| err_pct \| at most 0.5 % \(func\) \|  \|  \| 0.39342 \| schematic \| FAILED at 0.9 V; met at 1.1 V \|$} $text]
} -result {1 1 1 1 1}

cleanupTests
