package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl records.tcl]

# One case's files in a runs folder, left out where VALUE is {}
proc case_files {runs case files} {
    file mkdir [file join $runs $case spec]
    foreach {name value} $files {
        if {$value ne {}} {
            set channel [open [file join $runs $case$name] w]
            puts $channel $value
            close $channel
        }
    }
}

set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|"

# wrap

test wrap-1.1 {words filled to the width, continuation indented} -body {
    records::wrap "one two three four five" 9 "  "
} -result "one two\n  three\n  four\n  five"

# crossings

test crossings-1.1 {a case that passed, copied as signoff wrote it} -setup {
    set runs [makeDirectory runs_passed]
    case_files $runs cmloop@slow_cold@0.9 [list .command "signoff sim X" .exit 0 .log "cmloop: cm_pm_deg=80" /spec/table.md $table]
} -body {
    records::crossings $runs {cmloop@slow_cold@0.9}
} -cleanup {
    removeDirectory runs_passed
} -result [list text "\n## slow_cold\n\n### cmloop at VCM_REF 0.9 V\n\n    signoff sim X\n\n$table\n\n```\ncmloop: cm_pm_deg=80\n```\n" failures {}]

test crossings-2.1 {a non-zero exit status, and a case that left nothing, fail} -setup {
    set runs [makeDirectory runs_failed]
    case_files $runs swing@slow_cold@1.1 [list .command "signoff sim Y" .exit 1 .log "row swing, missed" /spec/table.md $table]
    case_files $runs headroom@slow_cold@own [list .command "signoff sim Z" .exit {} .log {} /spec/table.md {}]
} -body {
    set result [records::crossings $runs {swing@slow_cold@1.1 headroom@slow_cold@own}]
    list [dict get $result failures] [regexp -all {Failed: } [dict get $result text]]
} -cleanup {
    removeDirectory runs_failed
} -result {{{swing@slow_cold@1.1 {signoff sim exited with status 1} {row swing, missed}} {headroom@slow_cold@own {no headroom@slow_cold@own.exit, no headroom@slow_cold@own.log, no headroom@slow_cold@own/spec/table.md} {}}} 2}

test crossings-2.2 {an empty exit status fails} -setup {
    set runs [makeDirectory runs_empty]
    case_files $runs startup@slow_cold@0.9 [list .command "signoff sim W" .exit " " .log "startup" /spec/table.md $table]
} -body {
    dict get [records::crossings $runs {startup@slow_cold@0.9}] failures
} -cleanup {
    removeDirectory runs_empty
} -result {{startup@slow_cold@0.9 {signoff sim exited with status unknown} startup}}

cleanupTests
