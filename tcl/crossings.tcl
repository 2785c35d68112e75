# Crossings record: configuration, signoff sim logs and the figures they give

namespace eval crossings {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc crossings::is_number {value} {
    variable number
    return [regexp $number $value]
}

# TOML, as far as the project's configurations use it: one key or header a line, values that
# are strings, numbers, booleans, one-line arrays of those, or inline tables (kept as text)
proc crossings::strip_comment {line} {
    set quoted 0
    for {set index 0} {$index < [string length $line]} {incr index} {
        set char [string index $line $index]
        if {$quoted && $char eq "\\"} {
            incr index
        } elseif {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {!$quoted && $char eq "#"} {
            return [string range $line 0 $index-1]
        }
    }
    if {$quoted} {
        error "unterminated string"
    }
    return $line
}

proc crossings::scalar {text} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> body]} {
        return [subst -nocommands -novariables $body]
    }
    if {$text in {true false} || [is_number $text]} {
        return $text
    }
    error "cannot read the value \"$text\""
}

proc crossings::value {text} {
    set text [string trim $text]
    if {[string index $text 0] eq "\{"} {
        if {[string index $text end] ne "\}"} {
            error "unterminated inline table \"$text\""
        }
        return $text
    }
    if {[string index $text 0] ne "\["} {
        return [scalar $text]
    }
    if {![regexp {^\[(.*)\]$} $text -> body]} {
        error "unterminated array \"$text\""
    }
    set items {}
    foreach item [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^,\s][^,]*} $body] {
        lappend items [scalar $item]
    }
    return $items
}

# A list of tables, each {header kind fields}: the top level has header "" and kind top,
# [name] has kind table and [[name]] kind array
proc crossings::read_toml {path} {
    if {![file isfile $path]} {
        error "no configuration file $path"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }

    set tables {}
    set header ""
    set kind top
    set fields [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        try {
            set line [string trim [strip_comment $line]]
        } on error message {
            error "$path line $number: $message"
        }
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.]+)\s*\]\]$} $line -> name]
                || [regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$} $line -> name]} {
            lappend tables [list $header $kind $fields]
            set header $name
            set kind [expr {[string match {\[\[*} $line] ? "array" : "table"}]
            set fields [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.+)$} $line -> key rest]} {
            error "$path line $number: cannot read \"$line\""
        }
        if {[dict exists $fields $key]} {
            error "$path line $number: $key is given twice"
        }
        try {
            dict set fields $key [value $rest]
        } on error message {
            error "$path line $number: $message"
        }
    }
    lappend tables [list $header $kind $fields]
    return $tables
}

# Corners and rows of a configuration and of everything it includes, each corner with the
# file that defines it
proc crossings::read_config {path {root .} {seen {}}} {
    if {$path in $seen} {
        error "configuration $path includes itself"
    }
    lappend seen $path
    set corners {}
    set specs {}
    foreach table [read_toml [file join $root $path]] {
        lassign $table header kind fields
        switch -- $header {
            "" {
                if {[dict exists $fields include]} {
                    foreach included [dict get $fields include] {
                        set inner [read_config $included $root $seen]
                        lappend corners {*}[dict get $inner corners]
                        lappend specs {*}[dict get $inner specs]
                    }
                }
            }
            corner {
                foreach key {name process vdd temp} {
                    if {![dict exists $fields $key]} {
                        error "$path: a corner has no $key"
                    }
                }
                lappend corners [dict merge {res "" cap ""} $fields [list file $path]]
            }
            spec {
                foreach key {name figure} {
                    if {![dict exists $fields $key]} {
                        error "$path: a spec row has no $key"
                    }
                }
                lappend specs [dict merge {stretch false} $fields]
            }
        }
    }
    return [dict create corners $corners specs $specs]
}

# One signoff sim log as the crossings target writes it: a command line, signoff's own
# output, and the exit status. Every line must be one of these.
proc crossings::parse_log {text} {
    set result [dict create command "" exit "" source "" runs {} rows {} unparsed {}]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        } elseif {[regexp {^command: (.+)$} $line -> command]} {
            dict set result command $command
        } elseif {[regexp {^exit: (-?[0-9]+)$} $line -> status]} {
            dict set result exit $status
        } elseif {[regexp {^Not a sign-off\. (.+); runs in \S+$} $line -> source]} {
            dict set result source $source
        } elseif {[regexp {^row (\S+), (.*)$} $line -> name rest]} {
            set row [parse_row $name $rest]
            if {$row eq ""} {
                dict lappend result unparsed $line
            } else {
                dict lappend result rows $row
            }
        } elseif {[regexp {^([a-z][a-z0-9_]*) ([A-Za-z0-9_]+(?: [a-z0-9_]+=[^\s:]+)*): (.*)$} $line -> bench where rest]} {
            dict lappend result runs [parse_run $bench $where $rest]
        } else {
            dict lappend result unparsed $line
        }
    }
    return $result
}

# "met on the schematic: 0.0734 % (at most 0.5) at tt", or "not measured: why"
proc crossings::parse_row {name rest} {
    if {[regexp {^not measured: (.+)$} $rest -> why]} {
        return [dict create name $name status "not measured" why $why]
    }
    if {![regexp {^(met|missed|measured)(?: on the ([^:]+))?: (.+)$} $rest -> status source rest]} {
        return ""
    }
    if {![regexp {^(\S+)(?: (\S+))? \(([^()]+)\) at ([^;]+)(?:; .*)?$} $rest -> value unit limit where]} {
        return ""
    }
    if {![is_number $value]} {
        return ""
    }
    return [dict create name $name status $status source $source value $value unit $unit \
                limit $limit where [string trim $where]]
}

# Figures "a=1, b=2", or an error that signoff gave in their place
proc crossings::parse_run {bench where rest} {
    set run [dict create bench $bench where $where figures {} error ""]
    set items [split $rest ,]
    set figures {}
    foreach item $items {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S+)\s*$} $item -> name value]} {
            dict set run error $rest
            return $run
        }
        lappend figures $name $value
    }
    dict set run figures $figures
    return $run
}

# Settings of a row's at table, other than VCM_REF, which the crossings run sets itself. A row
# with any of them runs its bench away from the crossing's own supply or temperature.
proc crossings::moved_keys {spec} {
    if {![dict exists $spec at]} {
        return {}
    }
    set text [string trim [dict get $spec at]]
    if {![regexp {^\{(.*)\}$} $text -> body]} {
        error "row [dict get $spec name]: at is not an inline table: $text"
    }
    set keys {}
    foreach {match key} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=} $body] {
        if {$key ne "vcm_ref" && $key ni $keys} {
            lappend keys $key
        }
    }
    return $keys
}

# A run at the crossing with more settings, each of them a key that a moved row adds
proc crossings::is_moved_run {where wanted keys} {
    set extra [lrange $where 0 end]
    foreach token $wanted {
        set index [lsearch -exact $extra $token]
        if {$index < 0} {
            return 0
        }
        set extra [lreplace $extra $index $index]
    }
    if {[llength $extra] == 0} {
        return 0
    }
    foreach token $extra {
        if {![regexp {^([a-z0-9_]+)=} $token -> key] || $key ni $keys} {
            return 0
        }
    }
    return 1
}

# Case names are BENCH@CORNER@VCM_REF, with VCM_REF "own" for a bench that sets it itself
proc crossings::case_name {bench corner vcm} {
    return $bench@$corner@$vcm
}

proc crossings::parse_case {case} {
    set parts [split $case @]
    if {[llength $parts] != 3 || "" in $parts} {
        error "case \"$case\" is not BENCH@CORNER@VCM_REF"
    }
    lassign $parts bench corner vcm
    if {$vcm ne "own" && ![is_number $vcm]} {
        error "case \"$case\" has no VCM_REF value"
    }
    return $parts
}

proc crossings::where {corner vcm} {
    return [expr {$vcm eq "own" ? $corner : "$corner vcm_ref=$vcm"}]
}

# Values of one figure in one run, by VCM_REF. A run at one VCM_REF gives the figure itself,
# and a bench that sweeps VCM_REF prints FIGURE_vcm09 and so on.
proc crossings::figure_values {figures name vcm} {
    set values [dict create]
    dict for {printed value} $figures {
        if {$printed eq $name && $vcm ne "own"} {
            dict set values [format %.1f $vcm] $value
        } elseif {[regexp "^[string map {. \\.} $name]_vcm(\[0-9\])(\[0-9\])\$" $printed -> whole tenth]} {
            dict set values $whole.$tenth $value
        }
    }
    return $values
}

# Least and greatest of a list of {value where} pairs
proc crossings::extremes {pairs} {
    if {[llength $pairs] == 0} {
        error "no values to compare"
    }
    set least [lindex $pairs 0]
    set greatest $least
    foreach pair $pairs {
        lassign $pair value
        if {![is_number $value]} {
            error "\"$value\" is not a number"
        }
        if {$value < [lindex $least 0]} {
            set least $pair
        }
        if {$value > [lindex $greatest 0]} {
            set greatest $pair
        }
    }
    return [list $least $greatest]
}

# Everything the record says about one case: an entry for each figure shown and a list of
# failures. A missing log, a line that is not understood, a non-zero exit, an error in place
# of figures and a figure with no value are all failures.
proc crossings::judge_case {case bench_entry specs text} {
    lassign [parse_case $case] bench corner vcm
    set label [expr {$vcm eq "own" ? $corner : "$corner, VCM_REF $vcm V"}]
    set failures {}
    set figures {}
    set rows [dict create]
    set source ""
    set run_ok 0
    set unmeasured {}

    # Keys that this bench's moved rows add to a run
    set moved {}
    foreach spec $specs {
        if {[lindex [split [dict get $spec figure] .] 0] eq $bench} {
            foreach key [moved_keys $spec] {
                if {$key ni $moved} {
                    lappend moved $key
                }
            }
        }
    }

    if {[string trim $text] eq ""} {
        lappend failures "$bench at $label: no log, so the bench did not run"
    } else {
        set log [parse_log $text]
        set source [dict get $log source]
        foreach line [dict get $log unparsed] {
            lappend failures "$bench at $label: signoff printed a line that is not understood: $line"
        }
        foreach key {command exit source} {
            if {[dict get $log $key] eq ""} {
                lappend failures "$bench at $label: the log has no $key"
            }
        }

        # signoff sim exits with 1 on a missed binding row, which is a miss and not a failure
        set missed 0
        foreach row [dict get $log rows] {
            if {[dict get $row status] eq "missed"} {
                set missed 1
            }
        }
        if {[dict get $log exit] ni {"" 0} && !([dict get $log exit] == 1 && $missed)} {
            lappend failures "$bench at $label: signoff sim exited with status [dict get $log exit]"
        }

        # This bench's run at this case. Rows that move the supply or temperature add runs of
        # their own, which are not the crossing's.
        set wanted [where $corner $vcm]
        set found 0
        foreach run [dict get $log runs] {
            if {[dict get $run bench] eq $bench && [is_moved_run [dict get $run where] $wanted $moved]} {
                continue
            }
            if {[dict get $run bench] ne $bench || [dict get $run where] ne $wanted} {
                lappend failures "$bench at $label: unexpected run of [dict get $run bench] at [dict get $run where]"
                continue
            }
            incr found
            if {[dict get $run error] ne ""} {
                lappend failures "$bench at $label: no figures, signoff printed: [dict get $run error]"
            } else {
                set figures [dict get $run figures]
            }
        }
        if {$found == 0} {
            lappend failures "$bench at $label: signoff printed no result for the bench"
        } elseif {$found > 1} {
            lappend failures "$bench at $label: signoff printed $found results for the bench"
        } elseif {[llength $figures] > 0} {
            set run_ok 1
        }

        # Rows on this bench's figures, as signoff judged them. Rows that hold at named corners
        # only, or away from the crossing's supply or temperature, are not rows of the crossings.
        foreach row [dict get $log rows] {
            set spec ""
            foreach candidate $specs {
                if {[dict get $candidate name] eq [dict get $row name]} {
                    set spec $candidate
                }
            }
            if {$spec eq ""} {
                lappend failures "$bench at $label: signoff judged a row that the configuration does not have: [dict get $row name]"
                continue
            }
            if {[dict exists $spec corners] || [llength [moved_keys $spec]] > 0} {
                continue
            }
            lassign [split [dict get $spec figure] .] row_bench row_figure
            if {$row_bench ne $bench} {
                continue
            }
            if {[dict get $row status] eq "not measured"} {
                lappend failures "$bench at $label: row [dict get $row name] not measured: [dict get $row why]"
                lappend unmeasured [dict get $row name]
                continue
            }
            dict lappend rows $row_figure [dict merge $row [list stretch [dict get $spec stretch]]]
        }
    }

    # Rows of the configuration that hold at every corner, on this bench's figures
    set limits [dict create]
    foreach spec $specs {
        lassign [split [dict get $spec figure] .] spec_bench spec_figure
        if {$spec_bench eq $bench && ![dict exists $spec corners] && [llength [moved_keys $spec]] == 0} {
            dict lappend limits $spec_figure $spec
        }
    }

    set shown [dict get $bench_entry figures]
    foreach name [concat [dict keys $rows] [dict keys $limits]] {
        if {$name ni $shown} {
            lappend shown $name
        }
    }
    set entries {}
    foreach name $shown {
        set values [figure_values $figures $name $vcm]
        set entry [dict create bench $bench corner $corner vcm $vcm figure $name values $values \
                       rows [expr {[dict exists $rows $name] ? [dict get $rows $name] : {}}] \
                       specs [expr {[dict exists $limits $name] ? [dict get $limits $name] : {}}] \
                       failed [expr {!$run_ok}] below {} source $source]
        if {$run_ok} {
            foreach spec [dict get $entry specs] {
                set judged 0
                foreach row [dict get $entry rows] {
                    if {[dict get $row name] eq [dict get $spec name]} {
                        set judged 1
                    }
                }
                if {!$judged && [dict get $spec name] ni $unmeasured} {
                    lappend failures "$bench at $label: signoff gave no verdict on row [dict get $spec name]"
                    dict set entry failed 1
                }
            }
        }
        if {[dict exists $bench_entry least]} {
            dict set entry least [dict get $bench_entry least]
        }
        if {$run_ok && [dict size $values] == 0} {
            lappend failures "$bench at $label: no value for $name"
            dict set entry failed 1
        }
        dict for {level value} $values {
            if {![is_number $value]} {
                lappend failures "$bench at $label: $name is not a number ($value)"
                dict set entry failed 1
            } elseif {[dict exists $entry least] && $value < [dict get $entry least]} {
                dict lappend entry below $level
            }
        }
        lappend entries $entry
    }
    return [dict create case $case entries $entries failures $failures]
}

# Status of one entry: FAILED, the row verdicts, and BELOW for a bound of the bench's own
proc crossings::status {entry} {
    if {[dict get $entry failed]} {
        return "FAILED"
    }
    set words {}
    foreach row [dict get $entry rows] {
        set word [dict get $row status]
        if {$word eq "missed"} {
            set word [expr {[dict get $row stretch] ? "MISSED (stretch)" : "MISSED"}]
        }
        if {$word ni $words} {
            lappend words $word
        }
    }
    if {[llength [dict get $entry below]] > 0} {
        lappend words "BELOW [dict get $entry least] ([join [dict get $entry below] {, }] V)"
    }
    if {[llength $words] == 0} {
        lappend words "no row"
    }
    return [join $words ", "]
}

proc crossings::limit_text {entry} {
    set limits {}
    foreach spec [dict get $entry specs] {
        if {[dict exists $spec min] && [dict exists $spec max]} {
            set text "[dict get $spec min] to [dict get $spec max]"
        } elseif {[dict exists $spec min]} {
            set text "at least [dict get $spec min]"
        } elseif {[dict exists $spec max]} {
            set text "at most [dict get $spec max]"
        } else {
            set text "none"
        }
        if {[dict exists $spec unit]} {
            append text " [dict get $spec unit]"
        }
        set name [dict get $spec name]
        if {[dict get $spec stretch]} {
            append name ", stretch"
        }
        lappend limits "$text ($name)"
    }
    if {[llength $limits] > 0} {
        return [join $limits "; "]
    }
    if {[dict exists $entry least]} {
        return "at least [dict get $entry least] (no row)"
    }
    return "no row"
}

proc crossings::source_text {entry} {
    foreach row [dict get $entry rows] {
        if {[dict get $row source] ne ""} {
            return [dict get $row source]
        }
    }
    set source [dict get $entry source]
    if {[regexp {^Schematic of } $source]} {
        return schematic
    }
    return $source
}

# A missed row, a failure, or a value below the bench's own bound
proc crossings::is_finding {entry} {
    return [regexp {FAILED|MISSED|BELOW} [status $entry]]
}

# Paragraph filled to WIDTH columns, continuation lines after INDENT
proc crossings::wrap {text {width 100} {indent ""}} {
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

proc crossings::passives {corner} {
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res eq "" && $cap eq ""} {
        return typical
    }
    if {$res eq $cap} {
        return $res
    }
    return "resistors [expr {$res eq "" ? "typical" : $res}], capacitors [expr {$cap eq "" ? "typical" : $cap}]"
}

proc crossings::level_text {level} {
    return [expr {$level eq "own" ? "" : "$level V"}]
}

# The record in Markdown. CONTEXT holds the run (generator, command, commit, date), the
# crossing corners, the bench table, the VCM_REF levels, the rows left out and an example of
# the signoff command. JUDGED is a list of judge_case results.
proc crossings::record {context judged} {
    set levels [lsort -real -unique [concat [dict get $context levels] 1.0]]
    set corners [dict get $context corners]

    # Entries by bench and figure, in the bench table's order
    set order {}
    set failures {}
    foreach result $judged {
        lappend failures {*}[dict get $result failures]
        foreach entry [dict get $result entries] {
            set key [list [dict get $entry bench] [dict get $entry figure]]
            if {$key ni $order} {
                lappend order $key
            }
            dict lappend by_figure $key $entry
        }
    }

    set text "# WEAKTEL crossings\n\n"
    append text [wrap "Generated by `[dict get $context generator]` from the run\
        `[dict get $context command]` on commit [dict get $context commit],\
        [dict get $context date]. Rerun the target to renew this file rather than editing it."]\n\n
    append text [wrap [dict get $context intro]]\n\n

    append text "## Crossings\n\n"
    append text "| Crossing | Process | VDD (V) | Temperature (C) | Resistors and capacitors |\n"
    append text "|---|---|---|---|---|\n"
    foreach corner $corners {
        append text "| [dict get $corner name] | [dict get $corner process] | [dict get $corner vdd]\
                     | [dict get $corner temp] | [passives $corner] |\n"
    }

    append text "\n## Benches\n\n"
    append text "| Bench | VCM_REF | Figures | Why this bench |\n|---|---|---|---|\n"
    foreach bench [dict get $context benches] {
        if {[dict get $bench vcm] eq "at"} {
            set how "[join [lmap level [dict get $context levels] {format "%s V" $level}] " and "], set by signoff"
        } else {
            set how "swept by the bench"
        }
        append text "| [dict get $bench name] | $how | [join [dict get $bench figures] {, }]\
                     | [dict get $bench why] |\n"
    }
    append text "\n[wrap [dict get $context method]]\n"

    # Summary over every crossing and VCM_REF
    append text "\n## Summary\n\n"
    append text "| Bench | Figure | Limit | Least | Greatest | Status |\n|---|---|---|---|---|---|\n"
    foreach key $order {
        lassign $key bench figure
        set pairs {}
        set found {}
        set limit ""
        foreach entry [dict get $by_figure $key] {
            dict for {level value} [dict get $entry values] {
                if {[is_number $value]} {
                    lappend pairs [list $value "[dict get $entry corner], $level V"]
                }
            }
            set limit [limit_text $entry]
            set where [dict get $entry corner]
            if {[dict get $entry vcm] ne "own"} {
                append where ", [dict get $entry vcm] V"
            }
            if {[is_finding $entry]} {
                lappend found "[status $entry] at $where"
            }
        }
        if {[llength $pairs] > 0} {
            lassign [extremes $pairs] least greatest
            set least_text "[lindex $least 0] ([lindex $least 1])"
            set greatest_text "[lindex $greatest 0] ([lindex $greatest 1])"
        } else {
            set least_text none
            set greatest_text none
        }
        if {[llength $found] == 0} {
            set verdict [expr {[regexp {no row} $limit] ? "no row" : "met at every crossing"}]
        } else {
            set verdict [join $found "; "]
        }
        append text "| $bench | $figure | $limit | $least_text | $greatest_text | $verdict |\n"
    }

    # Findings
    append text "\n## Misses and failures\n\n"
    set findings {}
    foreach key $order {
        foreach entry [dict get $by_figure $key] {
            if {[dict get $entry failed] || ![is_finding $entry]} {
                continue
            }
            set values {}
            dict for {level value} [dict get $entry values] {
                lappend values "$value at $level V"
            }
            lappend findings "- [dict get $entry bench] [dict get $entry figure] at [dict get $entry corner]:\
                              [join $values {, }]. [status $entry], limit [limit_text $entry]."
        }
    }
    foreach failure $failures {
        lappend findings "- FAILED: $failure"
    }
    if {[llength $findings] == 0} {
        append text "No figure missed its row and every bench gave its figures.\n"
    } else {
        append text "[join [lmap finding $findings {wrap $finding 100 "  "}] \n]\n"
    }

    # Every value, one table for each crossing
    append text "\n## Results by crossing\n"
    foreach corner $corners {
        set name [dict get $corner name]
        append text "\n### $name\n\n"
        append text "Process [dict get $corner process], [dict get $corner vdd] V,\
                     [dict get $corner temp] C, resistors and capacitors [passives $corner].\n\n"
        append text "| Bench | Figure | Limit |"
        foreach level $levels {
            append text " VCM_REF $level V |"
        }
        append text " Source | Status |\n|---|---|---|[string repeat ---| [llength $levels]]---|---|\n"
        foreach key $order {
            lassign $key bench figure
            set cells [dict create]
            set statuses {}
            set sources {}
            set limit ""
            foreach entry [dict get $by_figure $key] {
                if {[dict get $entry corner] ne $name} {
                    continue
                }
                dict for {level value} [dict get $entry values] {
                    dict set cells $level $value
                }
                set word [status $entry]
                if {[dict get $entry vcm] ne "own"} {
                    set word "$word at [dict get $entry vcm] V"
                }
                lappend statuses [list [dict get $entry vcm] $word]
                set source [source_text $entry]
                if {$source ne "" && $source ni $sources} {
                    lappend sources $source
                }
                set limit [limit_text $entry]
            }
            if {[llength $statuses] == 0} {
                continue
            }
            append text "| $bench | $figure | $limit |"
            foreach level $levels {
                set level [format %.1f $level]
                append text " [expr {[dict exists $cells $level] ? [dict get $cells $level] : ""}] |"
            }
            set statuses [lmap pair [lsort -dictionary -index 0 $statuses] {lindex $pair 1}]
            append text " [join $sources {, }] | [merge_status $statuses] |\n"
        }
    }
    return $text
}

# "met at 0.9 V" and "met at 1.1 V" read as "met"
proc crossings::merge_status {statuses} {
    if {[llength $statuses] == 1} {
        return [lindex $statuses 0]
    }
    set words [lsort -unique [lmap status $statuses {regsub { at [0-9.]+ V$} $status ""}]]
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    return [join $statuses "; "]
}
