# Datasheet records: figures from the run folders of a signoff sim run, per corner and sample

namespace eval datasheet {}

# Values of the named figures in a run's output, as "name = value" lines (echo, print and meas
# alike; meas adds "from= ... to= ..." after the value). A named figure printed with a value
# that is not a finite number, or printed twice, is an error.
proc datasheet::read_figures {text names} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S*)} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {![measure::is_number $value]} {
            error "$name is printed as \"$value\", not a number: [string trim $line]"
        }
        if {[dict exists $figures $name]} {
            error "$name is printed twice"
        }
        dict set figures $name [expr {double($value)}]
    }
    return $figures
}

# Run folders that signoff sim leaves under OUT for BENCH: one a corner, or one a sample
proc datasheet::runs {out bench corners samples} {
    set runs {}
    foreach corner $corners {
        if {$samples > 0} {
            for {set sample 1} {$sample <= $samples} {incr sample} {
                lappend runs [list $corner $sample [file join $out spec $bench ${corner}_sample_$sample]]
            }
        } else {
            lappend runs [list $corner 0 [file join $out spec $bench $corner]]
        }
    }
    return $runs
}

# Figures of every run (deck, post script or command bench log), as a dict corner -> figure ->
# list of values in sample order, and the failures: a missing run folder or log, a garbled
# figure, a required figure with no value
proc datasheet::collect {out bench corners samples required {optional {}}} {
    set values [dict create]
    set failures {}
    foreach corner $corners {
        dict set values $corner [dict create]
    }
    foreach run [runs $out $bench $corners $samples] {
        lassign $run corner sample folder
        set where [expr {$sample > 0 ? "$corner sample $sample" : $corner}]
        set text ""
        set logs 0
        foreach log {run.log post.log command.log} {
            set path [file join $folder $log]
            if {[file isfile $path]} {
                append text [measure::read_text $path] \n
                incr logs
            }
        }
        if {$logs == 0} {
            lappend failures "$where: no run log in $folder"
            continue
        }
        if {[catch {read_figures $text [concat $required $optional]} figures]} {
            lappend failures "$where: $figures"
            continue
        }
        foreach name $required {
            if {![dict exists $figures $name]} {
                lappend failures "$where: no value for $name"
            }
        }
        dict for {name value} $figures {
            dict update values $corner entry {
                dict lappend entry $name $value
            }
        }
    }
    return [dict create values $values failures $failures]
}

# One corner's values of one figure as the record shows them: the value itself, or for a
# sampled figure its mean, sample sigma and worst sample (largest magnitude or smallest value)
proc datasheet::summary {values worst} {
    if {[llength $values] == 0} {
        return [dict create text "no value"]
    }
    if {[llength $values] == 1} {
        return [dict create text [number [lindex $values 0]] value [lindex $values 0]]
    }
    switch -- $worst {
        magnitude {
            set statistics [sweep::statistics $values]
            set text "mean [number [dict get $statistics mean]], sigma [number [dict get $statistics sigma]],\
                      worst [number [dict get $statistics worst]]"
            return [dict create text $text value [dict get $statistics worst] count [llength $values]]
        }
        smallest {
            set value [measure::worst $values min]
            return [dict create text "worst [number $value] of [llength $values]" value $value \
                        count [llength $values]]
        }
        default {
            error "summary of several values takes magnitude or smallest, got \"$worst\""
        }
    }
}

proc datasheet::number {value} {
    if {$value == round($value) && abs($value) < 1e6} {
        return [expr {int(round($value))}]
    }
    if {abs($value) < 1e-3} {
        return [format "%.3g" $value]
    }
    set digits [expr {max(0, 3 - int(floor(log10(abs($value)))) - 1)}]
    return [format "%.${digits}f" $value]
}
