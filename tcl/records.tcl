# Steps shared by the generators of the committed records

namespace eval records {}

# Short hash of HEAD in ROOT, marked when the tree has changes outside the record itself
proc records::commit {root record} {
    set here [pwd]
    cd $root
    try {
        set hash [exec git rev-parse --short HEAD]
        set changes [exec git status --porcelain -- . ":(exclude)$record"]
    } finally {
        cd $here
    }
    if {[string trim $changes] ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}

# Paragraph filled to WIDTH columns, continuation lines after INDENT
proc records::wrap {text {width 100} {indent ""}} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line "$indent$word"
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    if {$line ne ""} {
        lappend lines $line
    }
    return [join $lines \n]
}

# Sections of the crossings record, one a case BENCH@CROSSING@VCM_REF in the order given, each
# with the command, exit status, table and console that the case left in RUNS. A case fails on a
# non-zero exit status or a missing file, and each failure is returned with its console output.
proc records::crossings {runs cases} {
    set text ""
    set failures {}
    set crossing ""
    foreach case $cases {
        lassign [split $case @] bench corner level
        if {$corner ne $crossing} {
            set crossing $corner
            append text "\n## $crossing\n"
        }
        append text "\n### $bench [expr {$level eq "own" ? "over its own VCM_REF sweep" : "at VCM_REF $level V"}]\n\n"

        set problems {}
        foreach {key name} {command .command status .exit console .log table /spec/table.md} {
            set $key ""
            if {[catch {open [file join $runs $case$name]} channel]} {
                lappend problems "no $case$name"
                continue
            }
            set $key [string trim [read $channel]]
            close $channel
        }
        if {$status ne "0" && "no $case.exit" ni $problems} {
            set problems [linsert $problems 0 "signoff sim exited with status [expr {$status eq "" ? "unknown" : $status}]"]
        }

        set parts [list "    $command"]
        if {[llength $problems] > 0} {
            lappend failures [list $case [join $problems ", "] $console]
            lappend parts "Failed: [join $problems ", "]."
        }
        lappend parts $table [expr {$console eq "" ? "" : "```\n$console\n```"}]
        append text [join [lsearch -all -inline -not -regexp $parts {^\s*$}] \n\n]\n
    }
    return [dict create text $text failures $failures]
}
