# weaktel: the macro, with the drawn core, bias and cascode bias, their routes, rails and pins

source [file join [file dirname [info script]] draw.tcl]
file delete -force ../lef/weaktel.lef

# Routing (um)
set column_width 0.5
set column_pitch 2.0
set shield_offset 1.0
set pin_size 1.0
set rail_height 3.0
set cell_gap 3.0
set edge_margin 1.5

# Cells as drawn: outline and port labels, each read once before the macro is opened
set ports {
    weaktel_core {VDD VSS INP INN OUTP OUTN VCM_REF VBN VB_CN VB_CP}
    weaktel_bias {VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VBN VBQ ITEST}
    weaktel_cbias {VDD VSS VBQ VCM_REF VB_CN VB_CP}
}
dict for {cell nets} $ports {
    load $cell -silent
}
box 0um 0um 1um 1um
set scale [expr {double([lindex [box values] 2])}]

proc in_um {values} {
    global scale
    return [lmap value $values {expr {$value / $scale}}]
}

dict for {cell nets} $ports {
    load $cell -silent
    select top cell
    set outline($cell) [in_um [box values]]
    foreach net $nets {
        box -5000um -5000um -5000um -5000um
        findlabel $net
        lassign [in_um [box values]] x0 y0 x1 y1
        if {$x0 < -4000} {
            error "$cell has no port $net"
        }
        set label($cell,$net) [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
}

# Port centre in the macro
proc port_at {cell net} {
    global label offset
    lassign $label($cell,$net) x y
    lassign $offset($cell) dx dy
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# Floorplan: the core on the origin, the bias cell under its tail end with MTEST next to the
# tail row, and the cascode bias to its left, the two cells' tops on one line below the core's
# left-side ports
set core $outline(weaktel_core)
set bias $outline(weaktel_bias)
set cbias $outline(weaktel_cbias)
set offset(weaktel_core) {0 0}
set cells_top [expr {[lindex $core 1] - $cell_gap}]

lassign $bias x0 y0 x1 y1
set offset(weaktel_bias) [list [expr {-($x0 + $x1) / 2.0}] [expr {$cells_top - $y1}]]
set bias_left [expr {$x0 - ($x0 + $x1) / 2.0}]

lassign $cbias x0 y0 x1 y1
set offset(weaktel_cbias) [list [expr {$bias_left - $cell_gap - $x1}] [expr {$cells_top - $y1}]]

# Static routes on the left, outward from the core: the cascode bias's columns at its ports,
# VCM_REF down to its pin, then VSS and VDD. The signal columns sit between the core and them.
set left_cells [expr {[lindex $cbias 0] + [lindex $offset(weaktel_cbias) 0]}]
set vcm_x [expr {$left_cells - $column_pitch}]
set vss_left [expr {$vcm_x - $column_pitch}]
set vdd_left [expr {$vss_left - $column_pitch}]
set right_cells [expr {max([lindex $core 2] + 2 * $column_pitch, [lindex $bias 2] + [lindex $offset(weaktel_bias) 0])}]
set vss_right [expr {$right_cells + $column_pitch}]
set vdd_right [expr {$vss_right + $column_pitch}]
set low_cells [expr {min([lindex $bias 1] + [lindex $offset(weaktel_bias) 1], [lindex $cbias 1] + [lindex $offset(weaktel_cbias) 1])}]

set macro_left [expr {$vdd_left - $edge_margin}]
set macro_right [expr {$vdd_right + $edge_margin}]
set macro_top [expr {[lindex $core 3] + 1.0 + $rail_height}]
set macro_bottom [expr {$low_cells - $cell_gap - $rail_height}]

load weaktel -silent
foreach cell {weaktel_core weaktel_bias weaktel_cbias} {
    place $cell {*}$offset($cell)
}

# Shapes
proc column {x y0 y1} {
    global column_width
    set half [expr {$column_width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {min($y0, $y1)}] [expr {$x + $half}] [expr {max($y0, $y1)}]
}

proc track {y x0 x1} {
    rect metal2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

proc via {x y} {
    square via2 $x $y 0.28
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
}

# An L: metal 2 from a port on a cell's side to a column, metal 3 along the column to y_end
proc route_l {port_x port_y x y_end} {
    track $port_y $port_x $x
    via $x $port_y
    column $x [expr {$port_y + ($y_end > $port_y ? -0.25 : 0.25)}] $y_end
}

# Pin square on a column's end at the boundary, inward down from the top edge or up from the bottom
proc pin {net x y inward} {
    global pin_size pins
    set half [expr {$pin_size / 2.0}]
    set y_inner [expr {$y + $inward * $pin_size}]
    rect metal3 [expr {$x - $half}] $y [expr {$x + $half}] $y_inner
    dict set pins $net [list metal3 [expr {$x - $half}] [expr {min($y, $y_inner)}] [expr {$x + $half}] [expr {max($y, $y_inner)}]]
}

# Supply rails, full width, metal 1 and 2 stitched along their inner edge. The outer part of each
# rail carries no via, so that it is one piece of metal 2 along the whole edge, which is its pin.
set pins {}
foreach {net y0 y1 via_y} [list \
        VDD [expr {$macro_top - $rail_height}] $macro_top [expr {$macro_top - $rail_height + 0.6}] \
        VSS $macro_bottom [expr {$macro_bottom + $rail_height}] [expr {$macro_bottom + $rail_height - 0.6}]] {
    rect metal1 $macro_left $y0 $macro_right $y1
    rect metal2 $macro_left $y0 $macro_right $y1
    for {set x [expr {$macro_left + 0.5}]} {$x < $macro_right - 0.5} {set x [expr {$x + 1.0}]} {
        square via1 $x $via_y 0.26
    }
    set rail_y($net) $via_y
    set pin_y0 [expr {$net eq "VDD" ? $via_y + 0.6 : $y0}]
    set pin_y1 [expr {$net eq "VDD" ? $y1 : $via_y - 0.6}]
    dict set pins $net [list metal2 $macro_left $pin_y0 $macro_right $pin_y1]
}

# The core's VDD rail meets the top rail along its width
lassign [port_at weaktel_core VDD] - core_vdd
rect metal2 [lindex $core 0] $core_vdd [lindex $core 2] $rail_y(VDD)

# Supply columns from their rail to the farthest cell rail, which meet them through metal 2
set joins {
    weaktel_core VSS {left right}
    weaktel_bias VDD right weaktel_bias VSS right
    weaktel_cbias VDD left weaktel_cbias VSS left
}
foreach {cell net sides} $joins {
    lassign [port_at $cell $net] - y
    lassign $outline($cell) x0 - x1
    lassign $offset($cell) dx
    foreach side $sides {
        set x [set [string tolower $net]_$side]
        track $y $x [expr {($side eq "left" ? $x0 : $x1) + $dx}]
        via $x $y
        lappend reach($net,$side) $y
    }
}
foreach net {VDD VSS} {
    foreach side {left right} {
        set x [set [string tolower $net]_$side]
        via $x $rail_y($net)
        column $x $rail_y($net) [expr {$net eq "VDD" ? [tcl::mathfunc::min {*}$reach($net,$side)] : [tcl::mathfunc::max {*}$reach($net,$side)]}]
    }
}

# Signal pins on the top edge, mirrored about the core's axis, outputs next to the core
foreach {net sign rank} {OUTP -1 1 INP -1 2 OUTN 1 1 INN 1 2} {
    lassign [port_at weaktel_core $net] port_x port_y
    set x [expr {$sign * ([lindex $core 2] + $rank * $column_pitch)}]
    route_l $port_x $port_y $x $macro_top
    pin $net $x $macro_top -1
}

# VB_CP and VB_CN rise from the cascode bias's top edge to the core's left side, each an L
# between two VSS shields, which the core's VSS rail meets under them. The core's tracks of
# both run across its whole width, and each gets a stub on the right that crosses the output
# and input columns there as its left side does.
lassign [port_at weaktel_core VSS] - core_vss
foreach net {VB_CP VB_CN} {
    lassign [port_at weaktel_cbias $net] x y_start
    lassign [port_at weaktel_core $net] port_x port_y
    route_l $port_x $port_y $x $y_start
    track $port_y [lindex $core 2] [expr {[lindex $core 2] + 2 * $column_pitch + 1.0}]
    foreach side {-1 1} {
        set shield [expr {$x + $side * $shield_offset}]
        column $shield [expr {min($y_start, $core_vss - 0.25)}] [expr {$port_y - 0.6}]
        via $shield $core_vss
    }
}

# VBN rises straight from the bias cell's top edge into the core's VBN track, between VSS
# shields from the bias cell's top rail to the core's
lassign [port_at weaktel_bias VBN] x y_start
lassign [port_at weaktel_core VBN] - port_y
lassign [port_at weaktel_bias VSS] - bias_vss
column $x $y_start [expr {$port_y + 0.25}]
via $x $port_y
foreach side {-1 1} {
    set shield [expr {$x + $side * $shield_offset}]
    column $shield $bias_vss $core_vss
    via $shield $bias_vss
    via $shield $core_vss
}

# VBQ as an L: metal 3 up the cascode bias's right edge from its port, where that cell has no
# metal 3, and metal 2 across the gap into the bias cell's port
lassign [port_at weaktel_cbias VBQ] x0 y0
lassign [port_at weaktel_bias VBQ] x1 y1
route_l $x1 $y1 $x0 $y0
via $x0 $y0

# Static pins on the bottom edge: VCM_REF, which also reaches the core's left side, and the
# bias cell's trim and test pins straight under it
lassign [port_at weaktel_core VCM_REF] port_x port_y
route_l $port_x $port_y $vcm_x $macro_bottom
pin VCM_REF $vcm_x $macro_bottom 1
lassign [port_at weaktel_cbias VCM_REF] x y
set y_join [expr {$low_cells - $cell_gap / 2.0}]
column $x $y $y_join
via $x $y_join
track $y_join $vcm_x $x
via $vcm_x $y_join
foreach net {TRIM3 TRIM2 TRIM1 TRIM0 ITEST} {
    lassign [port_at weaktel_bias $net] x y
    column $x $y $macro_bottom
    pin $net $x $macro_bottom 1
}

# Labels, in the schematic's port order
set n 1
foreach net {VDD VSS INP INN OUTP OUTN VCM_REF TRIM3 TRIM2 TRIM1 TRIM0 ITEST} {
    lassign [dict get $pins $net] layer x0 y0 x1 y1
    box [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    port make $n
    incr n
}

# Output: the boundary, the layout and the LEF, whose obstructions cover the whole interior on
# metals 1 to 4: the lead plates and their CTRL straps lie on metal 4, which Magic leaves open
# unless its obstruction layer, which the kit's set-up locks, is painted
tech unlock obsm4
rect obsm4 $macro_left $macro_bottom $macro_right $macro_top
select top cell
box [um $macro_left] [um $macro_bottom] [um $macro_right] [um $macro_top]
lassign [tech lambda] lambda_units internal_units
property FIXED_BBOX [lmap value [box values] {expr {$value * $lambda_units / $internal_units}}]
puts "weaktel: [format %.2f [expr {$macro_right - $macro_left}]] um wide, [format %.2f [expr {$macro_top - $macro_bottom}]] um tall"
writeall force
gds write weaktel.gds
file mkdir ../lef
lef write ../lef/weaktel.lef -hide
quit -noprompt
