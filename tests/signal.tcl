# Signals with known answers for the measurement tests

namespace eval signal {
    variable pi [expr {acos(-1.0)}]

    proc close_to {expected actual tolerance} {
        return [expr {abs($actual - $expected) <= $tolerance}]
    }

    proc relative {expected actual tolerance} {
        return [expr {abs($actual - $expected) <= $tolerance * abs($expected)}]
    }

    proc same_number {expected actual} {
        return [relative $expected $actual 1e-9]
    }

    # T = a0 / prod(1 + j f/fp) as {re im}, with a0 of either sign
    proc poles {a0 poles frequency} {
        set re $a0
        set im 0.0
        foreach pole $poles {
            set x [expr {$frequency / $pole}]
            set scale [expr {1.0 + $x * $x}]
            set re2 [expr {($re + $im * $x) / $scale}]
            set im [expr {($im - $re * $x) / $scale}]
            set re $re2
        }
        return [list $re $im]
    }

    proc magnitude {a0 poles frequency} {
        set value [expr {abs($a0)}]
        foreach pole $poles {
            set value [expr {$value / hypot(1.0, $frequency / $pole)}]
        }
        return $value
    }

    proc phase {poles frequency} {
        variable pi
        set value 0.0
        foreach pole $poles {
            set value [expr {$value - atan($frequency / $pole) * 180.0 / $pi}]
        }
        return $value
    }

    # Bisection in log f on a falling function, for the exact answers
    proc solve {command level low high} {
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            if {[{*}$command $middle] > $level} {
                set low $middle
            } else {
                set high $middle
            }
        }
        return [expr {sqrt($low * $high)}]
    }

    # Loop gain table at 20 points per decade from 100 Hz to 10 GHz
    proc loop_table {a0 poles} {
        set rows {}
        for {set point 0} {$point <= 160} {incr point} {
            set frequency [expr {100.0 * 10.0 ** ($point / 20.0)}]
            lappend rows [list $frequency {*}[poles $a0 $poles $frequency]]
        }
        return [dict create names {frequency real(t) imag(t)} rows $rows]
    }

    proc expected_loop {a0 poles} {
        set unity [solve [list magnitude $a0 $poles] 1.0 100.0 1e10]
        return [dict create \
            ugbw_hz $unity \
            pm_deg [expr {180.0 + [phase $poles $unity]}] \
            f135_hz [solve [list phase $poles] -135.0 100.0 1e10] \
            f150_hz [solve [list phase $poles] -150.0 100.0 1e10]]
    }

    # Piecewise-linear waveform through {t v ...} breakpoints
    proc pwl {points time} {
        if {$time <= [lindex $points 0]} {
            return [lindex $points 1]
        }
        foreach {t0 v0} $points {t1 v1} [lrange $points 2 end] {
            if {$t1 eq ""} {
                break
            }
            if {$time <= $t1} {
                return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            }
        }
        return [lindex $points end]
    }

    # Start-up table with columns time v(vdd) v(vcm) v(ref), every 0.1 us to stop
    proc startup_table {vdd_points cm_points ref stop} {
        set rows {}
        for {set point 0} {$point * 0.1e-6 <= $stop * (1.0 + 1e-12)} {incr point} {
            set time [expr {$point * 0.1e-6}]
            lappend rows [list $time [pwl $vdd_points $time] [pwl $cm_points $time] $ref]
        }
        return [dict create names {time v(vdd) v(vcm) v(ref)} rows $rows]
    }

    proc step_table {function t0 stop points} {
        set rows {}
        for {set point 0} {$point <= $points} {incr point} {
            set time [expr {$stop * $point / double($points)}]
            set age [expr {$time - $t0}]
            lappend rows [list $time [{*}$function [expr {max(0.0, $age)}]]]
        }
        return [dict create names {time v(x)} rows $rows]
    }

    proc first_order {start step tau age} {
        return [expr {$start + $step * (1.0 - exp(-$age / $tau))}]
    }

    proc second_order {start step zeta wn age} {
        set wd [expr {$wn * sqrt(1.0 - $zeta * $zeta)}]
        set envelope [expr {exp(-$zeta * $wn * $age) / sqrt(1.0 - $zeta * $zeta)}]
        return [expr {$start + $step * (1.0 - $envelope * sin($wd * $age + acos($zeta)))}]
    }
}
