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

# A list of count copies of item, for row sequences
proc repeat {count item} {
    set items {}
    for {set i 0} {$i < $count} {incr i} {lappend items $item}
    return $items
}

# Top and bottom of each item of a stack from y = 0 downward, with the metal 2 tracks of each
# band from its top (item_height is the drawing script's own); returns the stack's height
proc stack_positions {stack} {
    global top bottom track_y track_net track_points band_size track_pitch
    set y 0.0
    set index 0
    foreach item $stack {
        set height [item_height $item]
        set top($index) $y
        set bottom($index) [expr {$y - $height}]
        if {[lindex $item 0] eq "band"} {
            set name [lindex $item 1]
            set i 0
            foreach net [lindex $item 2] {
                set track_y($name,$i) [expr {$y - 0.5 - $i * $track_pitch}]
                set track_net($name,$i) $net
                set track_points($name,$i) {}
                incr i
            }
            set band_size($name) $i
        }
        set y [expr {$y - $height}]
        incr index
    }
    return [expr {-$y}]
}

# Supply rail on a cell's edge, up to its metal 1: the tap stripe on its outer side (side 1 for
# the top edge, -1 for the bottom), local interconnect and metal 1 stitched along the whole width
proc rail_stripe {net ring y_middle side} {
    set type [expr {$net eq "VDD" ? "nsubdiff" : "psubdiff"}]
    set at [list apply {{middle side u} {expr {$middle + $side * $u}}} $y_middle $side]
    tap_stripe $type -$ring [{*}$at 0.21] $ring [{*}$at 0.79]
    rect locali -$ring [{*}$at -0.3] $ring [{*}$at 0.5]
    rect viali [expr {-$ring + 0.3}] [{*}$at -0.1] [expr {$ring - 0.3}] [{*}$at 0.1]
    rect metal1 -$ring [{*}$at -0.9] $ring [{*}$at 0.79]
    rect via1 [expr {-$ring + 0.3}] [{*}$at -0.76] [expr {$ring - 0.3}] [{*}$at -0.44]
}

# Diffusion of a row of single fingers between the item's top and bottom, the gate pads on
# gate_side: diffusion top and bottom, the units' origin, the pads' line and where the channel
# stubs start
proc diffusion {gate_side top bottom w shift pad} {
    global row_margin_gate
    if {$gate_side eq "top"} {
        set diff_top [expr {$top - $row_margin_gate}]
        set diff_bottom [expr {$diff_top - $w}]
        return [list $diff_top $diff_bottom [expr {($diff_top + $diff_bottom) / 2.0 + $shift}] \
            [expr {$diff_top + $pad}] [expr {$diff_bottom + 0.1}]]
    }
    set diff_bottom [expr {$bottom + $row_margin_gate}]
    set diff_top [expr {$diff_bottom + $w}]
    return [list $diff_top $diff_bottom [expr {($diff_top + $diff_bottom) / 2.0 - $shift}] \
        [expr {$diff_bottom - $pad}] [expr {$diff_top - 0.1}]]
}

# Ring sides of one tap type at x = -ring and ring over the stripes at ys, strapped like them,
# and the N-well over the N ring down to well_bottom (default just below its lowest stripe)
proc ring_sides {type ring ys {well_bottom ""}} {
    set y0 [expr {[tcl::mathfunc::min {*}$ys]}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys]}]
    foreach x [list -$ring $ring] {
        tap_stripe $type [expr {$x - 0.29}] [expr {$y0 - 0.29}] [expr {$x + 0.29}] [expr {$y1 + 0.29}]
    }
    if {$type eq "nsubdiff"} {
        if {$well_bottom eq ""} {set well_bottom [expr {$y0 - 0.8}]}
        rect nwell [expr {-$ring - 0.8}] $well_bottom [expr {$ring + 0.8}] [expr {$y1 + 0.8}]
    }
}

# A port's label on a 0.2 um square of its metal at x, y, numbered in the schematic's order
proc port_label {net layer x y index} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c $layer
    port make $index
}
