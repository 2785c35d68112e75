package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl crossings.tcl]
set cases [file join $root tests cases]
set scratch [file join $root build tests crossings]
file delete -force $scratch
file mkdir $scratch

set buffer_bench {name buffer vcm at sweep {} figures {err_pct func} corners {func_tt tt} moved {}}
set loop_bench {name loopgain vcm at figures {dc_gain_db dc_gain ugbw_mhz ugbw pm_deg pm} corners {}
    moved {dc_gain_low_supply vdd dc_gain_high_supply vdd}}
set headroom_bench {name headroom vcm own sweep {0.9 1.0 1.1} schematic 1 least 0 figures {margin_p_mv {} margin_sense_source_mv {}}
    corners {} moved {}}
set cmloop_bench {name cmloop vcm at figures {cm_pm_deg cm_pm cm_ugbw_mhz {}} corners {} moved {}}
set slow_cold {name slow_cold process ss vdd 1.62 temp 0 res typical cap typical}
set fast_rc_high {name fast_rc_high process ff vdd 1.98 temp 85 res high cap high}

proc judge {case bench corner folder} {
    global cases
    crossings::judge_case $case $bench $corner [file join $cases $folder]
}

proc summary {result} {
    lmap entry [dict get $result entries] {
        list [dict get $entry figure] [dict get $entry values] [crossings::status $entry]
    }
}

# A copy of a case's run folder and exit status in the scratch folder, with FILE changed by MAP,
# or deleted when MAP is "delete"
proc changed {case file map} {
    global cases scratch
    set folder [file join $scratch $case]
    file delete -force $folder $folder.exit
    file copy [file join $cases $case] $folder
    file copy [file join $cases $case.exit] $folder.exit
    set path [file join $folder $file]
    if {$map eq "delete"} {
        file delete -force $path
    } else {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set channel [open $path w]
        puts -nonewline $channel [string map $map $text]
        close $channel
    }
    return $folder
}

proc buffer_failures {file map} {
    global buffer_bench slow_cold
    set result [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench $slow_cold [changed crossings_buffer $file $map]]
    list [lsort [dict get $result failures]] [crossings::status [lindex [dict get $result entries] 0]]
}

# signoff's tables

test values-1.1 {values.csv with CRLF lines, by its columns} -body {
    set values [crossings::read_values [file join $cases crossings_moved spec values.csv]]
    list [llength $values] [lindex $values 3]
} -result {5 {row dc_gain_low_supply where {fast_rc_high vcm_ref=1.1 vdd=1.62} value 54.2001 unit dB netlist schematic}}

test values-1.2 {a quoted field with a comma} -body {
    crossings::csv_fields {func,"slow_cold, ""a""",0.5}
} -result {func {slow_cold, "a"} 0.5}

test values-2.1 {a line with too few fields} -body {
    crossings::read_values [file join $cases crossings_garbled spec values.csv]
} -returnCodes error -match glob -result {*values.csv line 3 is not a line of 5 fields: func,slow_cold vcm_ref=1.1,0.39342}

test values-2.2 {a column left out} -body {
    crossings::read_values [file join [changed crossings_buffer spec/values.csv {,netlist "" ,schematic ""}] spec values.csv]
} -returnCodes error -match glob -result {*values.csv has no column netlist}

test values-2.3 {a value that is not a number} -body {
    crossings::read_values [file join [changed crossings_buffer spec/values.csv {func,slow_cold\ vcm_ref=1.1,0.39342 func,slow_cold\ vcm_ref=1.1,nan}] spec values.csv]
} -returnCodes error -match glob -result {*values.csv line 3: the value "nan" is not a number}

test values-2.4 {no file} -body {
    crossings::read_values [file join $cases no_such values.csv]
} -returnCodes error -match glob -result {no file *no_such/values.csv}

test table-1.1 {table.md rows by signoff's columns} -body {
    set row [lindex [crossings::read_table [file join $cases crossings_missed spec table.md]] 0]
    list [dict get $row line] [dict get $row limit] [dict get $row worst] [dict get $row status]
} -result {3 {at least 55} 48.498 {missed on the schematic}}

test table-1.2 {an escaped bar in a row's text} -body {
    set path [file join [changed crossings_buffer spec/table.md {"step, typical" "step \\| typical"}] spec table.md]
    dict get [lindex [crossings::read_table $path] 0] about
} -result {Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step | typical}

test table-1.3 {statuses} -body {
    lmap text {"met on the schematic" "missed (stretch)" "not measured" "measured on the schematic"} {
        dict values [crossings::parse_status $text]
    }
} -result {{met 1 0} {missed 0 1} {{not measured} 0 0} {measured 1 0}}

test table-2.1 {a row of seven cells} -body {
    crossings::read_table [file join [changed crossings_buffer spec/table.md {" | % | " " | "}] spec table.md]
} -returnCodes error -match glob -result {*table.md line 3 is not a row of 8 cells: *}

test table-2.2 {a header that is not signoff's} -body {
    crossings::read_table [file join [changed crossings_buffer spec/table.md {"| Worst |" "| Value |"}] spec table.md]
} -returnCodes error -match glob -result {*table.md does not begin with signoff's header: *}

test table-2.3 {a status that is none of signoff's} -body {
    crossings::parse_status "passed"
} -returnCodes error -result {the status "passed" is none of signoff's}

# Rows of both tables

# Two values of one row, as a row with an at setting gives them, in either order
set low_values {
    {row dc_gain_low_supply where {ff vcm_ref=0.9 vdd=1.62} value 58.8634 unit dB netlist schematic}
    {row dc_gain_low_supply where {ff vcm_ref=1.1 vdd=1.62} value 56.8021 unit dB netlist schematic}
}
set low_line {line 3 about Low limit {at least 55} worst 56.802 unit dB where {ff vcm_ref=1.1 vdd=1.62}
    least 56.802 greatest 58.863 status {met on the schematic}}

test join-1.1 {known rows, their limits and the rows that were not measured} -body {
    set joined [crossings::join_rows [crossings::read_values [file join $cases crossings_missed spec values.csv]] \
                    [crossings::read_table [file join $cases crossings_missed spec table.md]]]
    list [lmap row [dict get $joined rows] {list [dict get $row name] [dict get $row limit] [dict get $row status]}] \
        [dict get $joined unmeasured]
} -result {{{dc_gain {at least 55} missed} {ugbw {at least 60} met} {pm {at least 60} met}} {}}

test join-1.2 {least and greatest with the values in rising order} -body {
    set row [lindex [dict get [crossings::join_rows [lreverse $low_values] [list $low_line]] rows] 0]
    list [dict get $row name] [dict get $row values]
} -result {dc_gain_low_supply {{56.8021 {ff vcm_ref=1.1 vdd=1.62}} {58.8634 {ff vcm_ref=0.9 vdd=1.62}}}}

test join-1.3 {least and greatest with the values in falling order} -body {
    set row [lindex [dict get [crossings::join_rows $low_values [list $low_line]] rows] 0]
    list [dict get $row name] [dict get $row values]
} -result {dc_gain_low_supply {{58.8634 {ff vcm_ref=0.9 vdd=1.62}} {56.8021 {ff vcm_ref=1.1 vdd=1.62}}}}

test join-2.10 {least and greatest swapped, values in rising order} -body {
    crossings::join_rows [lreverse $low_values] [list [dict merge $low_line {least 58.863 greatest 56.802}]]
} -returnCodes error -result {table.md line 3 (Low) does not match row dc_gain_low_supply of values.csv: least 58.863 against 56.802}

test join-2.1 {least and greatest swapped} -body {
    crossings::join_rows $low_values [list [dict merge $low_line {least 58.863 greatest 56.802}]]
} -returnCodes error -result {table.md line 3 (Low) does not match row dc_gain_low_supply of values.csv: least 58.863 against 56.802}

test join-2.2 {a worst value at a place with no value} -body {
    crossings::join_rows $low_values [list [dict merge $low_line {where {ff vcm_ref=1.0 vdd=1.62}}]]
} -returnCodes error -result {table.md line 3 (Low) does not match row dc_gain_low_supply of values.csv: worst 56.802 against none}

test join-2.3 {a worst value that is not the value at its place} -body {
    crossings::join_rows $low_values [list [dict merge $low_line {worst 58.863}]]
} -returnCodes error -result {table.md line 3 (Low) does not match row dc_gain_low_supply of values.csv: worst 58.863 against 56.802}

test join-2.4 {a unit that differs} -body {
    crossings::join_rows $low_values [list [dict merge $low_line {unit V}]]
} -returnCodes error -result {table.md line 3 (Low) does not match row dc_gain_low_supply of values.csv: unit V against dB}

test join-2.5 {a line of table.md with no row in values.csv} -body {
    crossings::join_rows {} [list $low_line]
} -returnCodes error -result {table.md line 3 (Low) has no row in values.csv}

test join-2.6 {a row of values.csv with no line in table.md} -body {
    crossings::join_rows $low_values {}
} -returnCodes error -result {row dc_gain_low_supply of values.csv has no line in table.md}

test join-2.7 {a row on the schematic that values.csv puts on the layout} -body {
    crossings::join_rows [lmap value $low_values {dict set value netlist layout}] [list $low_line]
} -returnCodes error -result {table.md line 3 (Low) is met on the schematic, but values.csv gives the netlist layout}

test join-2.11 {a row on the layout that values.csv puts on the schematic} -body {
    crossings::join_rows $low_values [list [dict merge $low_line {status met}]]
} -returnCodes error -result {table.md line 3 (Low) is met, but values.csv gives the netlist schematic}

test join-2.8 {one row in two places} -body {
    crossings::join_rows [list {*}$low_values {row pm where x value 80 unit deg netlist schematic} [lindex $low_values 0]] {}
} -returnCodes error -result {values.csv lists row dc_gain_low_supply in two places}

test join-2.9 {a row with no worst value that is not "not measured"} -body {
    crossings::join_rows {} [list [dict merge $low_line {worst {}}]]
} -returnCodes error -result {table.md line 3 (Low) has no worst value but is met on the schematic}

# The bench's own output and its deck

test figures-1.1 {run.log and post.log of a deck, lines of ngspice's own left alone} -body {
    crossings::read_figures [file join $cases crossings_cmloop spec cmloop slow_cold_vcm_ref_0.9]
} -result {out_cm_v 0.895721 cm_dc_gain_db 28.2155 cm_ugbw_mhz 21.0449 cm_pm_deg 82.6898}

test figures-2.1 {a figure printed twice with two values} -body {
    set folder [changed crossings_cmloop spec/cmloop/slow_cold_vcm_ref_0.9/run.log {out_cm_v cm_ugbw_mhz}]
    crossings::read_figures [file join $folder spec cmloop slow_cold_vcm_ref_0.9]
} -returnCodes error -match glob -result {cm_ugbw_mhz is printed as 0.895721 and as 21.0449 in *}

test figures-1.2 {a sweep's repeated measures that the bench table does not name are left alone} -body {
    set folder [changed crossings_cmloop spec/cmloop/slow_cold_vcm_ref_0.9/run.log {out_cm_v cm_ugbw_mhz}]
    crossings::read_figures [file join $folder spec cmloop slow_cold_vcm_ref_0.9] {cm_pm_deg cm_dc_gain_db}
} -result {cm_dc_gain_db 28.2155 cm_pm_deg 82.6898}

test figures-2.3 {a named figure printed twice with two values} -body {
    set folder [changed crossings_cmloop spec/cmloop/slow_cold_vcm_ref_0.9/run.log {out_cm_v cm_ugbw_mhz}]
    crossings::read_figures [file join $folder spec cmloop slow_cold_vcm_ref_0.9] {cm_ugbw_mhz cm_pm_deg}
} -returnCodes error -match glob -result {cm_ugbw_mhz is printed as 0.895721 and as 21.0449 in *}

test figures-2.2 {no output at all} -body {
    crossings::read_figures [file join $cases crossings_cmloop spec]
} -returnCodes error -match glob -result {no command.log, run.log or post.log in *}

test corner-1.1 {a command bench's header and a deck, the last .param holding} -body {
    crossings::check_corner [file join $cases crossings_moved spec loopgain fast_rc_high_vcm_ref_1.1] $fast_rc_high
    crossings::check_corner [file join $cases crossings_headroom spec headroom slow_cold] $slow_cold
} -result {}

test corner-2.1 {a deck at another supply} -body {
    crossings::check_corner [file join $cases crossings_moved spec loopgain fast_rc_high_vcm_ref_1.1] \
        [dict merge $fast_rc_high {vdd 1.62}]
} -returnCodes error -match glob -result {*header.spice ran vdd 1.98, where fast_rc_high has 1.62}

test corner-2.2 {a deck at other passives} -body {
    crossings::check_corner [file join $cases crossings_moved spec loopgain fast_rc_high_vcm_ref_1.1] \
        [dict merge $fast_rc_high {cap low}]
} -returnCodes error -match glob -result {*header.spice ran cap high, where fast_rc_high has low}

test corner-2.3 {a deck with no temperature} -body {
    set folder [changed crossings_buffer spec/buffer/slow_cold_vcm_ref_1.1/run.sp {".temp 0" ""}]
    crossings::check_corner [file join $folder spec buffer slow_cold_vcm_ref_1.1] $slow_cold
} -returnCodes error -match glob -result {*run.sp gives no temperature}

test corner-2.4 {no deck} -body {
    crossings::check_corner [file join $cases crossings_cmloop spec] $slow_cold
} -returnCodes error -match glob -result {no file *spec/run.sp}

# Cases

test case-1.1 {case names and run folders} -body {
    list [crossings::parse_case [crossings::case_name buffer slow_cold 0.9]] \
        [crossings::where slow_cold 0.9] [crossings::where slow_cold own] \
        [crossings::run_folder build/x buffer "slow_cold vcm_ref=0.9"]
} -result {{buffer slow_cold 0.9} {slow_cold vcm_ref=0.9} slow_cold build/x/spec/buffer/slow_cold_vcm_ref_0.9}

test case-2.1 {a case with no VCM_REF} -body {
    crossings::parse_case buffer@slow_cold
} -returnCodes error -result {case "buffer@slow_cold" is not BENCH@CORNER@VCM_REF}

test case-2.2 {a case with a garbled VCM_REF} -body {
    crossings::parse_case buffer@slow_cold@high
} -returnCodes error -result {case "buffer@slow_cold@high" has no VCM_REF value}

# Judging one case

test judge-1.1 {met at the crossing, the tt-only row left out} -body {
    set result [judge buffer@slow_cold@1.1 $buffer_bench $slow_cold crossings_buffer]
    set entry [lindex [dict get $result entries] 0]
    list [dict get $result failures] [dict get $entry values] [crossings::status $entry] \
        [crossings::limit_text $entry {func}] [dict get $entry source]
} -result {{} {1.1 0.39342} met {at most 0.5 % (func)} schematic}

test judge-1.2 {a missed row is a miss, and its exit status of 1 no failure} -body {
    set result [judge loopgain@slow_cold@1.1 $loop_bench $slow_cold crossings_missed]
    list [dict get $result failures] [summary $result]
} -result {{} {{dc_gain_db {1.1 48.498} MISSED} {ugbw_mhz {1.1 71.681} met} {pm_deg {1.1 81.186} met}}}

test judge-1.3 {a sweep of VCM_REF inside the bench, one margin below its bound} -body {
    set result [judge headroom@slow_cold@own $headroom_bench $slow_cold crossings_headroom]
    list [dict get $result failures] [summary $result] [dict get [lindex [dict get $result entries] 0] source]
} -result {{} {{margin_p_mv {0.9 75.616 1.0 71.313 1.1 67.382} {no row}} {margin_sense_source_mv {0.9 -10.266 1.0 70.013 1.1 151.38} {BELOW 0 (0.9 V)}}} schematic}

test judge-1.4 {rows that move the supply add runs, which are left out with the rows} -body {
    set result [judge loopgain@fast_rc_high@1.1 $loop_bench $fast_rc_high crossings_moved]
    set entry [lindex [dict get $result entries] 0]
    list [dict get $result failures] [dict get $entry values] [crossings::status $entry] \
        [lmap row [dict get $entry rows] {dict get $row name}]
} -result {{} {1.1 63.451} met dc_gain}

test judge-1.5 {a row's figure from values.csv, another from the post script} -body {
    set result [judge cmloop@slow_cold@0.9 $cmloop_bench $slow_cold crossings_cmloop]
    list [dict get $result failures] [summary $result] \
        [lmap entry [dict get $result entries] {dict get $entry source}]
} -result {{} {{cm_pm_deg {0.9 82.69} met} {cm_ugbw_mhz {0.9 21.045} {no row}}} {schematic schematic}}

test judge-2.1 {signoff refused the configuration and left no run folder} -body {
    set result [judge buffer@slow_cold@1.1 $buffer_bench $slow_cold crossings_refused]
    list [dict get $result failures] [crossings::status [lindex [dict get $result entries] 0]]
} -result {{{buffer at slow_cold, VCM_REF 1.1 V: no run folder, so the bench did not run} {buffer at slow_cold, VCM_REF 1.1 V: signoff sim exited with status 2}} FAILED}

test judge-2.2 {a bench that gave no value for its figure} -body {
    set result [judge buffer@slow_cold@1.1 $buffer_bench $slow_cold crossings_novalue]
    list [lsort [dict get $result failures]] [crossings::status [lindex [dict get $result entries] 0]]
} -result {{{buffer at slow_cold, VCM_REF 1.1 V: signoff gave no value for row func} {buffer at slow_cold, VCM_REF 1.1 V: signoff measured no value for the row "Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step"} {buffer at slow_cold, VCM_REF 1.1 V: signoff measured no value for the row "Whole circuit as a unity-gain buffer: error 100 ns after a 100 mV differential step, typical"} {buffer at slow_cold, VCM_REF 1.1 V: signoff sim exited with status 1}} FAILED}

test judge-2.3 {a garbled values.csv} -body {
    set result [judge buffer@slow_cold@1.1 $buffer_bench $slow_cold crossings_garbled]
    list [llength [dict get $result failures]] [string match {*values.csv line 3 is not a line of 5 fields*} [dict get $result failures]] \
        [crossings::status [lindex [dict get $result entries] 0]]
} -result {1 1 FAILED}

test judge-2.4 {no run folder and no exit status} -body {
    dict get [judge buffer@slow_cold@1.1 $buffer_bench $slow_cold crossings_absent] failures
} -result {{buffer at slow_cold, VCM_REF 1.1 V: no run folder, so the bench did not run} {buffer at slow_cold, VCM_REF 1.1 V: no exit status, so signoff sim did not finish}}

test judge-2.5 {no values.csv} -body {
    buffer_failures spec/values.csv delete
} -match glob -result {{{buffer at slow_cold, VCM_REF 1.1 V: no file */spec/values.csv}} FAILED}

test judge-2.6 {no table.md} -body {
    buffer_failures spec/table.md delete
} -match glob -result {{{buffer at slow_cold, VCM_REF 1.1 V: no file */spec/table.md}} FAILED}

test judge-2.7 {no folder for the bench's run at the crossing} -body {
    buffer_failures spec/buffer delete
} -match glob -result {{{buffer at slow_cold, VCM_REF 1.1 V: no file */spec/buffer/slow_cold_vcm_ref_1.1/run.sp}} FAILED}

test judge-2.8 {a run at another supply than the crossing's} -body {
    buffer_failures spec/buffer/slow_cold_vcm_ref_1.1/run.sp {vdd=1.62 vdd=1.8}
} -match glob -result {{{buffer at slow_cold, VCM_REF 1.1 V: */run.sp ran vdd 1.8, where slow_cold has 1.62}} FAILED}

test judge-2.9 {a row that the bench table does not list} -body {
    buffer_failures spec/values.csv {func, func_new,}
} -result {{{buffer at slow_cold, VCM_REF 1.1 V: signoff gave no value for row func} {buffer at slow_cold, VCM_REF 1.1 V: signoff judged row func_new, which the bench table does not list}} FAILED}

test judge-2.10 {a row's value at another place than the crossing} -body {
    buffer_failures spec/values.csv {"func,slow_cold vcm_ref=1.1" "func,slow_cold vcm_ref=1.1 temp=27"}
} -match glob -result {{{*table.md line 4 (*) does not match row func of values.csv: worst 0.39342 against none}} FAILED}

test judge-2.11 {a row's value at another place, in both tables} -body {
    set folder [changed crossings_buffer spec/values.csv {"func,slow_cold vcm_ref=1.1" "func,slow_cold vcm_ref=1.1 temp=27"}]
    set path [file join $folder spec table.md]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [split $text \n]
    lset lines 3 [string map {"vcm_ref=1.1 |" "vcm_ref=1.1 temp=27 |"} [lindex $lines 3]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    set result [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench $slow_cold $folder]
    list [lsort [dict get $result failures]] [crossings::status [lindex [dict get $result entries] 0]]
} -result {{{buffer at slow_cold, VCM_REF 1.1 V: row func has values at slow_cold vcm_ref=1.1 temp=27, not once at slow_cold vcm_ref=1.1} {buffer at slow_cold, VCM_REF 1.1 V: signoff gave no value for row func}} FAILED}

test judge-2.12 {exit status 1 with no row missed} -body {
    set folder [changed crossings_buffer spec/table.md {}]
    set channel [open $folder.exit w]
    puts $channel 1
    close $channel
    set result [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench $slow_cold $folder]
    list [dict get $result failures] [crossings::status [lindex [dict get $result entries] 0]]
} -result {{{buffer at slow_cold, VCM_REF 1.1 V: signoff sim exited with status 1}} met}

test judge-2.13 {a garbled exit status} -body {
    set folder [changed crossings_buffer spec/table.md {}]
    set channel [open $folder.exit w]
    puts $channel "exit: 0"
    close $channel
    dict get [crossings::judge_case buffer@slow_cold@1.1 $buffer_bench $slow_cold $folder] failures
} -result {{buffer at slow_cold, VCM_REF 1.1 V: the exit status of signoff sim is garbled: exit: 0}}

test judge-2.14 {a figure that no row holds and the bench did not print} -body {
    set folder [changed crossings_cmloop spec/cmloop/slow_cold_vcm_ref_0.9/post.log {cm_ugbw_mhz cm_ugbw_hz}]
    set result [crossings::judge_case cmloop@slow_cold@0.9 $cmloop_bench $slow_cold $folder]
    list [dict get $result failures] [summary $result]
} -result {{{cmloop at slow_cold, VCM_REF 0.9 V: no value for cm_ugbw_mhz}} {{cm_pm_deg {0.9 82.69} met} {cm_ugbw_mhz {} FAILED}}}

test judge-2.15 {a headroom margin that is not a number, at one VCM_REF} -body {
    set folder [changed crossings_headroom spec/headroom/slow_cold/run.log {"margin_p_mv_vcm10 = 71.3127" "margin_p_mv_vcm10 = 71.3.127"}]
    set result [crossings::judge_case headroom@slow_cold@own $headroom_bench $slow_cold $folder]
    list [dict get $result failures] [lindex [summary $result] 0]
} -result {{{headroom at slow_cold: no value for margin_p_mv at VCM_REF 1.0 V}} {margin_p_mv {0.9 75.616 1.1 67.382} FAILED}}

test judge-2.16 {a headroom margin at a VCM_REF that the bench does not sweep} -body {
    set folder [changed crossings_headroom spec/headroom/slow_cold/run.log {margin_min_mv margin_p_mv_vcm12}]
    dict get [crossings::judge_case headroom@slow_cold@own $headroom_bench $slow_cold $folder] failures
} -result {{headroom at slow_cold: margin_p_mv has a value at VCM_REF 1.2 V, which the bench does not sweep}}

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
        [judge buffer@slow_cold@1.1 $buffer_bench $slow_cold crossings_buffer] \
        [judge loopgain@slow_cold@1.1 $loop_bench $slow_cold crossings_missed] \
        [judge buffer@slow_cold@0.9 $buffer_bench $slow_cold crossings_absent]]
    set context [dict create generator tools/crossings.tcl command "make crossings" commit abc1234 \
        date "2026-12-25 06:00 UTC" intro "Intro." method "Method." corners [list $slow_cold] levels {0.9 1.1} \
        benches [list [dict merge $buffer_bench {why "Why."}] [dict merge $loop_bench {why "Why."}]]]
    set text [crossings::record $context $judged]
    list [regexp {Generated by `tools/crossings.tcl` from the run `make crossings` on commit abc1234} $text] \
        [regexp -line {^- loopgain dc_gain_db at slow_cold: 48.498 at 1.1 V. MISSED, limit at least 55 dB \(dc_gain\).$} $text] \
        [regexp -line {^- FAILED: buffer at slow_cold, VCM_REF 0.9 V: no run folder, so the bench did not run$} $text] \
        [regexp -line {^\| buffer \| err_pct \| at most 0.5 % \(func\) \| 0.39342 \(slow_cold, 1.1 V\) \| 0.39342 \(slow_cold, 1.1 V\) \| FAILED at slow_cold, 0.9 V \|$} $text] \
        [regexp -line {^\| buffer \| err_pct \| at most 0.5 % \(func\) \|  \|  \| 0.39342 \| schematic \| FAILED at 0.9 V; met at 1.1 V \|$} $text] \
        [regexp -line {^\| slow_cold \| ss \| 1.62 \| 0 \| typical \|$} $text]
} -result {1 1 1 1 1 1}

test record-1.2 {least and greatest over the cases in both orders} -body {
    set moved [judge loopgain@fast_rc_high@1.1 $loop_bench $fast_rc_high crossings_moved]
    set missed [judge loopgain@slow_cold@1.1 $loop_bench $slow_cold crossings_missed]
    set context [dict create generator g command c commit abc1234 date d intro . method . \
        corners [list $slow_cold $fast_rc_high] levels {0.9 1.1} benches [list [dict merge $loop_bench {why .}]]]
    set line {^\| loopgain \| dc_gain_db \| at least 55 dB \(dc_gain\) \| 48.498 \(slow_cold, 1.1 V\) \| 63.451 \(fast_rc_high, 1.1 V\) \| MISSED at slow_cold, 1.1 V \|$}
    list [regexp -line $line [crossings::record $context [list $moved $missed]]] \
        [regexp -line $line [crossings::record $context [list $missed $moved]]]
} -result {1 1}

test record-1.3 {passives of a crossing} -body {
    lmap corner [list $slow_cold $fast_rc_high {res low cap high}] {crossings::passives $corner}
} -result {typical high {resistors low, capacitors high}}

test record-2.1 {an entry of a figure that the bench table lacks} -body {
    set result [judge buffer@slow_cold@1.1 $buffer_bench $slow_cold crossings_buffer]
    set context [dict create generator g command c commit abc1234 date d intro . method . \
        corners [list $slow_cold] levels {0.9 1.1} benches [list [dict merge $loop_bench {why .}]]]
    crossings::record $context [list $result]
} -returnCodes error -result {buffer err_pct is no figure of the bench table}

# The cases and commands of the crossings run

proc tool {args} {
    global root
    exec [info nameofexecutable] [file join $root tools crossings.tcl] {*}$args
}

test tool-1.1 {every bench at every crossing, VCM_REF by signoff or by the bench} -body {
    set all [tool cases benches/crossings.toml]
    list [llength $all] [lindex $all 0] [lsearch -all -inline $all headroom@*] [llength [lsearch -all $all *@0.9]]
} -result {52 buffer@slow_cold@0.9 {headroom@slow_cold@own headroom@fast_hot_1v62@own headroom@slow_rc_low@own headroom@fast_rc_high@own} 24}

test tool-1.2 {commands of a bench at one VCM_REF and of one that sweeps it} -body {
    list [tool command benches/crossings.toml cmloop@fast_rc_high@1.1 build/crossings/x] \
        [tool command benches/crossings.toml headroom@slow_rc_low@own build/crossings/y]
} -result {{signoff sim benches/crossings.toml cmloop --corner fast_rc_high --at vcm_ref=1.1 --samples 0 -j 1 --out build/crossings/x} {signoff sim benches/crossings.toml headroom --corner slow_rc_low --schematic --samples 0 -j 1 --out build/crossings/y}}

test tool-2.1 {a case that is not in the run} -body {
    tool command benches/crossings.toml buffer@slow_cold@1.0 build/crossings/x
} -returnCodes error -result {crossings: buffer@slow_cold@1.0 is not a case of the crossings run}

test tool-2.2 {a configuration with another number of corners than the crossings table} -body {
    tool cases tests/cases/crossings_config.toml
} -returnCodes error -result {crossings: tests/cases/crossings_config.toml defines 2 corners, the crossings table of tools/crossings.tcl 4}

test tool-2.3 {a crossing that is not in the table} -body {
    tool command benches/crossings.toml buffer@tt@0.9 build/crossings/x
} -returnCodes error -result {crossings: buffer@tt@0.9 is not a case of the crossings run}

file delete -force $scratch
cleanupTests
