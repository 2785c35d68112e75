# Drawing procedures shared by the layout scripts: painting in um on the 5 nm grid, device
# units from the kit's generators, and strapped tap stripes

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

# The centre goes on the grid first, so that a cut keeps its full size whatever the rounding
proc square {layer x y size} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One generator call for each size, then copies placed by their origin
proc unit {kind size gate_side} {
    global units
    set key [list $kind $size $gate_side]
    if {![info exists units($key)]} {
        box 0um -200um 0um -200um
        set top [expr {$gate_side eq "top"}]
        magic::gencell sky130::sky130_fd_pr__$kind scratch {*}$size nf 1 guard 0 topc $top botc [expr {!$top}]
        select cell scratch
        set units($key) [lindex [lindex [what -list] 2] 0 1]
        delete
    }
    return $units($key)
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0 parent [um $x] [um $y]
}

proc resistor_unit {size} {
    box 0um -400um 0um -400um
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 scratch {*}$size nx 1 guard 0
    select cell scratch
    set cell [lindex [lindex [what -list] 2] 0 1]
    delete
    return $cell
}

proc tap_stripe {type x0 y0 x1 y1} {
    set contact [expr {$type eq "nsubdiff" ? "nsubdiffcont" : "psubdiffcont"}]
    set xm [expr {($x0 + $x1) / 2.0}]
    set ym [expr {($y0 + $y1) / 2.0}]
    rect $type $x0 $y0 $x1 $y1

    # Metal 1 runs the full length of every stripe and ring side and meets the rail's, since
    # local interconnect alone leaves a long stripe a kilohm from its supply. A stripe's contacts
    # stop short of the ring sides, whose contacts run the full length, so that no corner gets an
    # L-shaped contact (licon.2).
    if {$x1 - $x0 > $y1 - $y0} {
        rect locali $x0 [expr {$ym - 0.18}] $x1 [expr {$ym + 0.18}]
        rect $contact [expr {$x0 + 0.5}] [expr {$ym - 0.1}] [expr {$x1 - 0.5}] [expr {$ym + 0.1}]
        rect viali [expr {$x0 + 0.5}] [expr {$ym - 0.1}] [expr {$x1 - 0.5}] [expr {$ym + 0.1}]
        rect metal1 $x0 [expr {$ym - 0.17}] $x1 [expr {$ym + 0.17}]
    } else {
        rect locali [expr {$xm - 0.18}] $y0 [expr {$xm + 0.18}] $y1
        rect $contact [expr {$xm - 0.1}] [expr {$y0 + 0.2}] [expr {$xm + 0.1}] [expr {$y1 - 0.2}]
        rect viali [expr {$xm - 0.1}] [expr {$y0 + 0.2}] [expr {$xm + 0.1}] [expr {$y1 - 0.2}]
        rect metal1 [expr {$xm - 0.17}] $y0 [expr {$xm + 0.17}] $y1
    }
}
