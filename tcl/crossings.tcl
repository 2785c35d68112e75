# Crossings record: the run folders of signoff sim and the figures they give

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval crossings {
    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
}

# Figures are shown to five significant digits, as signoff's own table gives them
proc crossings::shown {value} {
    return [format %.5g $value]
}

# One line of a CSV file, with fields in double quotes where they hold commas or quotes
proc crossings::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char eq "\"" && [string index $line $index+1] eq "\""} {
                append field \"
                incr index
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\"" && $field eq ""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote"
    }
    lappend fields $field
    return $fields
}

# spec/values.csv: a dict for each value, by the columns row, where, value, unit and netlist
proc crossings::read_values {path} {
    set lines [split [string trimright [measure::read_text $path] \n] \n]
    set columns [csv_fields [lindex $lines 0]]
    set wanted {row where value unit netlist}
    foreach column $wanted {
        if {$column ni $columns} {
            error "$path has no column $column"
        }
    }

    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv_fields $line} fields] || [llength $fields] != [llength $columns]} {
            error "$path line $number is not a line of [llength $columns] fields: $line"
        }
        set value [dict create]
        foreach column $columns field $fields {
            if {$column in $wanted} {
                dict set value $column $field
            }
        }
        if {![measure::is_number [dict get $value value]]} {
            error "$path line $number: the value \"[dict get $value value]\" is not a number"
        }
        lappend values $value
    }
    return $values
}

# spec/table.md: a dict for each row, by the columns of signoff's header
proc crossings::read_table {path} {
    variable table_header
    set lines [split [string trimright [measure::read_text $path] \n] \n]
    if {[lindex $lines 0] ne $table_header || ![regexp {^(\|---)+\|$} [lindex $lines 1]]} {
        error "$path does not begin with signoff's header: [lindex $lines 0]"
    }

    set rows {}
    set number 2
    foreach line [lrange $lines 2 end] {
        incr number
        set cells {}
        if {[regexp {^\| (.*) \|$} $line -> body]} {
            # An escaped bar belongs to the text of its cell
            set cells [lmap cell [split [string map {\\| \x01} $body] |] {
                string map {\x01 |} [string trim $cell]
            }]
        }
        if {[llength $cells] != 8} {
            error "$path line $number is not a row of 8 cells: $line"
        }
        lappend rows [dict create line $number {*}[concat {*}[lmap key {about limit worst unit where least greatest status} cell $cells {
            list $key $cell
        }]]]
    }
    return $rows
}

# "met on the schematic (stretch)" and the like
proc crossings::parse_status {text} {
    if {![regexp {^(not measured|measured|met|missed)( on the schematic)?( \(stretch\))?$} $text -> word schematic stretch]} {
        error "the status \"$text\" is none of signoff's"
    }
    return [dict create word $word schematic [expr {$schematic ne ""}] stretch [expr {$stretch ne ""}]]
}

# Rows of one run, each with its name, limit, unit, status, netlist and values. Both files list
# the rows in the same order, and values.csv leaves out a row with no value, so each row of
# table.md that has a worst value pairs with the next row of values.csv. The pair must agree on
# the unit, the worst value with its place, and the least and greatest values.
proc crossings::join_rows {values table} {
    set groups {}
    set names {}
    foreach value $values {
        set name [dict get $value row]
        if {[llength $groups] > 0 && [dict get [lindex $groups end] name] eq $name} {
            set group [lindex $groups end]
            dict lappend group values [list [dict get $value value] [dict get $value where]]
            lset groups end $group
            continue
        }
        if {$name in $names} {
            error "values.csv lists row $name in two places"
        }
        lappend names $name
        lappend groups [dict create name $name unit [dict get $value unit] netlist [dict get $value netlist] \
                            values [list [list [dict get $value value] [dict get $value where]]]]
    }

    set rows {}
    set unmeasured {}
    set next 0
    foreach line $table {
        set status [parse_status [dict get $line status]]
        set about [dict get $line about]
        if {[dict get $line worst] eq ""} {
            if {[dict get $status word] ne "not measured"} {
                error "table.md line [dict get $line line] ($about) has no worst value but is [dict get $line status]"
            }
            lappend unmeasured $about
            continue
        }
        if {$next >= [llength $groups]} {
            error "table.md line [dict get $line line] ($about) has no row in values.csv"
        }
        set group [lindex $groups $next]
        incr next
        set name [dict get $group name]
        lassign [extremes [dict get $group values]] least greatest
        set worst [lsearch -inline -all -exact -index 1 [dict get $group values] [dict get $line where]]
        set found [list unit [dict get $group unit] \
                       worst [lsort -unique [lmap pair $worst {shown [lindex $pair 0]}]] \
                       least [shown [lindex $least 0]] greatest [shown [lindex $greatest 0]]]
        foreach {key value} $found {
            if {$key eq "worst" ? [dict get $line worst] ni $value : [dict get $line $key] ne $value} {
                error "table.md line [dict get $line line] ($about) does not match row $name of values.csv:\
                       $key [dict get $line $key] against [expr {$value eq "" ? "none" : [join $value {, }]}]"
            }
        }
        if {[dict get $status schematic] != ([dict get $group netlist] eq "schematic")} {
            error "table.md line [dict get $line line] ($about) is [dict get $line status],\
                   but values.csv gives the netlist [dict get $group netlist]"
        }
        if {[dict get $status word] eq "not measured"} {
            error "table.md line [dict get $line line] ($about) is not measured but has values"
        }
        lappend rows [dict create name $name about $about limit [dict get $line limit] unit [dict get $group unit] \
                          status [dict get $status word] stretch [dict get $status stretch] \
                          netlist [dict get $group netlist] values [dict get $group values]]
    }
    if {$next < [llength $groups]} {
        error "row [dict get [lindex $groups $next] name] of values.csv has no line in table.md"
    }
    return [dict create rows $rows unmeasured $unmeasured]
}

# A printed figure that is one of NAMES or its _vcm09 form, or any figure when NAMES is empty
proc crossings::named {printed names} {
    if {[llength $names] == 0} {
        return 1
    }
    return [expr {$printed in $names || [regsub {_vcm[0-9][0-9]$} $printed ""] in $names}]
}

# Figures that a bench printed as "name = number" in its own output: command.log for a command
# bench, run.log and post.log for a deck. A name printed twice with two values is an error. With
# NAMES only those figures are read, since a sweep deck's own measures repeat once a point.
proc crossings::read_figures {folder {names {}}} {
    set logs {}
    foreach name {command.log run.log post.log} {
        if {[file isfile [file join $folder $name]]} {
            lappend logs [file join $folder $name]
        }
    }
    if {[llength $logs] == 0} {
        error "no command.log, run.log or post.log in $folder"
    }
    set figures [dict create]
    foreach path $logs {
        foreach {line name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} [measure::read_text $path]] {
            if {![measure::is_number $value] || ![named $name $names]} {
                continue
            }
            if {[dict exists $figures $name] && [dict get $figures $name] != $value} {
                error "$name is printed as [dict get $figures $name] and as $value in $folder"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Process, passives, temperature and supply of the deck that signoff wrote for one run, against
# the crossing's own line. The header of a command bench holds them, and the deck of a deck bench.
proc crossings::check_corner {folder corner} {
    set path [file join $folder header.spice]
    if {![file isfile $path]} {
        set path [file join $folder run.sp]
    }
    set text [measure::read_text $path]

    set processes [lsort -unique [lmap {match process} [regexp -all -inline -line {^\.include \S*/corners/(\w+)\.spice$} $text] {set process}]]
    set passives [lsort -unique [lmap {match res cap} [regexp -all -inline -line {^\.include \S*/rescap/res_(\w+)__cap_([a-z]+)\.spice$} $text] {list $res $cap}]]
    set temps [lmap {match temp} [regexp -all -inline -line {^\.temp\s+(\S+)\s*$} $text] {set temp}]
    set supplies [lmap {match vdd} [regexp -all -inline -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text] {set vdd}]
    foreach {what found} [list "process corner" $processes "resistor and capacitor corner" $passives \
                              temperature $temps supply $supplies] {
        if {[llength $found] == 0} {
            error "$path gives no $what"
        }
    }
    if {[llength $processes] > 1 || [llength $passives] > 1} {
        error "$path gives more than one process or passive corner"
    }

    # The last .param and .temp hold, as in ngspice
    set ran [dict create process [lindex $processes 0] res [lindex $passives 0 0] cap [lindex $passives 0 1] \
                 temp [lindex $temps end] vdd [lindex $supplies end]]
    foreach key {process res cap temp vdd} {
        set want [dict get $corner $key]
        set got [dict get $ran $key]
        if {$key in {temp vdd} ? !([measure::is_number $got] && $got == $want) : $got ne $want} {
            error "$path ran $key $got, where [dict get $corner name] has $want"
        }
    }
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
    if {$vcm ne "own" && ![measure::is_number $vcm]} {
        error "case \"$case\" has no VCM_REF value"
    }
    return $parts
}

proc crossings::where {corner vcm} {
    return [expr {$vcm eq "own" ? $corner : "$corner vcm_ref=$vcm"}]
}

# signoff names a run's folder after its place, with spaces and equals signs as underscores
proc crossings::run_folder {folder bench where} {
    return [file join $folder spec $bench [string map {" " _ = _} $where]]
}

# Values of one figure from a bench's own output, by VCM_REF. A run at one VCM_REF gives the
# figure itself, and a bench that sweeps VCM_REF prints FIGURE_vcm09 and so on.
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
        if {![measure::is_number $value]} {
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

# Everything the record says about one case: an entry for each figure of the bench and a list
# of failures. BENCH is the bench's line of the bench table and CORNER the crossing's line.
# FOLDER is the case's run folder, and FOLDER.exit holds the exit status of signoff sim. A
# missing or garbled file, a row that the two tables or the bench table do not agree on, a
# failed exit and a figure with no value are all failures.
proc crossings::judge_case {case bench corner folder} {
    lassign [parse_case $case] name corner_name vcm
    set label [expr {$vcm eq "own" ? $corner_name : "$corner_name, VCM_REF $vcm V"}]
    set wanted [where $corner_name $vcm]
    set failures {}
    set rows {}
    set figures {}
    set read_ok 0

    set figure_rows [dict get $bench figures]
    set left_out [concat [dict keys [dict get $bench corners]] [dict keys [dict get $bench moved]]]
    set listed [concat {*}[dict values $figure_rows]]

    if {![file isdirectory $folder]} {
        lappend failures "no run folder, so the bench did not run"
    } else {
        set read_ok 1
        try {
            set joined [join_rows [read_values [file join $folder spec values.csv]] \
                            [read_table [file join $folder spec table.md]]]
            set rows [dict get $joined rows]
            foreach about [dict get $joined unmeasured] {
                lappend failures "signoff measured no value for the row \"$about\""
            }
        } on error message {
            lappend failures $message
            set read_ok 0
        }
        set run [run_folder $folder $name $wanted]
        try {
            check_corner $run $corner
            set figures [read_figures $run [dict keys $figure_rows]]
        } on error message {
            lappend failures $message
            set read_ok 0
        }
    }

    # signoff sim exits with 1 on a missed row, which is a miss and not a failure
    set missed [expr {"missed" in [lmap row $rows {dict get $row status}]}]
    if {[catch {string trim [measure::read_text $folder.exit]} status]} {
        lappend failures "no exit status, so signoff sim did not finish"
    } elseif {![string is integer -strict $status]} {
        lappend failures "the exit status of signoff sim is garbled: $status"
    } elseif {$status != 0 && !($status == 1 && $missed)} {
        lappend failures "signoff sim exited with status $status"
    }

    # Rows against the bench table. Rows at named corners only, or away from the crossing's
    # supply or temperature, are not rows of the crossings.
    set by_name [dict create]
    foreach row $rows {
        set row_name [dict get $row name]
        if {$row_name in $left_out} {
            continue
        }
        if {$row_name ni $listed} {
            lappend failures "signoff judged row $row_name, which the bench table does not list"
            continue
        }
        set places [lsort -unique [lmap pair [dict get $row values] {lindex $pair 1}]]
        if {$places ne [list $wanted] || [llength [dict get $row values]] != 1} {
            lappend failures "row $row_name has values at [join $places {, }], not once at $wanted"
            continue
        }
        dict set by_name $row_name $row
    }
    set netlists [lsort -unique [lmap row [dict values $by_name] {dict get $row netlist}]]
    if {[dict exists $bench schematic] && [dict get $bench schematic]} {
        set netlists [lsort -unique [concat $netlists schematic]]
    }

    set entries {}
    dict for {figure names} $figure_rows {
        set entry [dict create bench $name corner $corner_name vcm $vcm figure $figure values {} \
                       rows {} failed [expr {!$read_ok}] below {} \
                       source [expr {[llength $netlists] == 1 ? [lindex $netlists 0] : ""}]]
        if {[dict exists $bench least]} {
            dict set entry least [dict get $bench least]
        }
        foreach row_name $names {
            if {[dict exists $by_name $row_name]} {
                dict lappend entry rows [dict get $by_name $row_name]
            } elseif {$read_ok} {
                lappend failures "signoff gave no value for row $row_name"
                dict set entry failed 1
            }
        }
        if {[llength [dict get $entry rows]] > 0} {
            dict set entry source [dict get [lindex [dict get $entry rows] 0] netlist]
        }

        # Values of a row's figure are signoff's, the others the bench's own
        if {$vcm ne "own" && [llength $names] > 0} {
            set printed [lsort -unique [lmap row [dict get $entry rows] {lindex [dict get $row values] 0 0}]]
            if {[llength $printed] > 1} {
                lappend failures "the rows of $figure give different values: [join $printed {, }]"
                dict set entry failed 1
            } elseif {[llength $printed] == 1} {
                dict set entry values [dict create [format %.1f $vcm] [lindex $printed 0]]
            }
        } else {
            dict set entry values [figure_values $figures $figure $vcm]
        }
        if {$read_ok && $vcm eq "own"} {
            set levels [lmap level [dict get $bench sweep] {format %.1f $level}]
            foreach level $levels {
                if {![dict exists $entry values $level]} {
                    lappend failures "no value for $figure at VCM_REF $level V"
                    dict set entry failed 1
                }
            }
            foreach level [dict keys [dict get $entry values]] {
                if {$level ni $levels} {
                    lappend failures "$figure has a value at VCM_REF $level V, which the bench does not sweep"
                    dict set entry failed 1
                }
            }
        }
        if {$read_ok && ![dict get $entry failed] && [dict size [dict get $entry values]] == 0} {
            lappend failures "no value for $figure"
            dict set entry failed 1
        }
        dict for {level value} [dict get $entry values] {
            if {![measure::is_number $value]} {
                lappend failures "$figure is not a number ($value)"
                dict set entry failed 1
                continue
            }
            dict set entry values $level [shown $value]
            if {[dict exists $entry least] && $value < [dict get $entry least]} {
                dict lappend entry below $level
            }
        }
        lappend entries $entry
    }
    return [dict create case $case entries $entries failures [lmap failure $failures {
        string cat "$name at $label: " $failure
    }]]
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

# Limits as signoff's table gives them, each with its row. "" when a row of the figure gave no
# line, as for a case that failed.
proc crossings::limit_text {entry figure_rows} {
    if {[llength $figure_rows] == 0} {
        if {[dict exists $entry least]} {
            return "at least [dict get $entry least] (no row)"
        }
        return "no row"
    }
    set limits {}
    foreach name $figure_rows {
        set row [lsearch -inline -exact -index 1 [lmap row [dict get $entry rows] {list $row [dict get $row name]}] $name]
        if {$row eq ""} {
            return ""
        }
        set row [lindex $row 0]
        set text [string trim "[dict get $row limit] [dict get $row unit]"]
        lappend limits "$text ($name[expr {[dict get $row stretch] ? ", stretch" : ""}])"
    }
    return [join $limits "; "]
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
    if {$res eq $cap} {
        return $res
    }
    return "resistors $res, capacitors $cap"
}

# The record in Markdown. CONTEXT holds the run (generator, command, commit, date), the
# crossing corners, the bench table, the VCM_REF levels, and the introduction and method
# paragraphs. JUDGED is a list of judge_case results.
proc crossings::record {context judged} {
    set levels [lsort -real -unique [concat [dict get $context levels] 1.0]]
    set corners [dict get $context corners]

    # Rows of each figure, and the entries by bench and figure in the bench table's order
    set order {}
    set figure_rows [dict create]
    foreach bench [dict get $context benches] {
        dict for {figure names} [dict get $bench figures] {
            set key [list [dict get $bench name] $figure]
            lappend order $key
            dict set figure_rows $key $names
            dict set by_figure $key {}
        }
    }
    set failures {}
    foreach result $judged {
        lappend failures {*}[dict get $result failures]
        foreach entry [dict get $result entries] {
            set key [list [dict get $entry bench] [dict get $entry figure]]
            if {$key ni $order} {
                error "[lindex $key 0] [lindex $key 1] is no figure of the bench table"
            }
            dict lappend by_figure $key $entry
        }
    }

    # One limit text for each figure, from whichever case gave its rows
    set limits [dict create]
    foreach key $order {
        set texts {}
        foreach entry [dict get $by_figure $key] {
            set text [limit_text $entry [dict get $figure_rows $key]]
            if {$text ne "" && $text ni $texts} {
                lappend texts $text
            }
        }
        dict set limits $key [expr {[llength $texts] == 0 ? "unknown" : [join $texts "; "]}]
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
        append text "| [dict get $bench name] | $how | [join [dict keys [dict get $bench figures]] {, }]\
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
        foreach entry [dict get $by_figure $key] {
            dict for {level value} [dict get $entry values] {
                lappend pairs [list $value "[dict get $entry corner], $level V"]
            }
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
        if {[llength $found] > 0} {
            set verdict [join $found "; "]
        } elseif {[llength [dict get $by_figure $key]] == 0} {
            set verdict "not run"
        } elseif {[llength [dict get $figure_rows $key]] == 0} {
            set verdict "no row"
        } else {
            set verdict "met at every crossing"
        }
        append text "| $bench | $figure | [dict get $limits $key] | $least_text | $greatest_text | $verdict |\n"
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
                              [join $values {, }]. [status $entry], limit [dict get $limits $key]."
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
                set source [dict get $entry source]
                if {$source ne "" && $source ni $sources} {
                    lappend sources $source
                }
            }
            if {[llength $statuses] == 0} {
                continue
            }
            append text "| $bench | $figure | [dict get $limits $key] |"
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
