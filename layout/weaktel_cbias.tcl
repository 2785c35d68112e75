# weaktel_cbias: cascode bias generator drawn on the kit's device generators

source [file join [file dirname [info script]] draw.tcl]

# Unit sizes in um, every device built from single fingers
set sizes {
    pcas    {w 6 l 1}
    sink    {w 5 l 2}
    replica {w 3 l 0.5}
    shift   {w 1 l 0.5}
}
set res_size {w 0.69 l 33.7}

# Rows, left to right, one entry per finger. MNSP is one copy of the bias cell's M1 (two 5/2
# fingers) and MNSR two copies.
set pcas_row {{DUMMY pcas} {MPCAS pcas} {MPSCAS pcas} {DUMMY pcas}}
set nmos_row {
    {DUMMY replica} {MNSH shift} {MREP replica} {DUMMY replica}
    {DUMMY sink} {MNSR sink} {MNSP sink} {MNSR sink} {MNSR sink} {MNSP sink} {MNSR sink} {DUMMY sink}
}

# Source, drain and gate of every device
set channel {
    MPCAS {NQ VB_CP} MPSCAS {NQS VB_CN}
    MNSP {VSS VB_CP} MNSR {VSS TREP} MREP {TREP VDD} MNSH {NSH VB_CN}
}
set gate {MPCAS VB_CP MPSCAS VB_CP MNSP VBQ MNSR VBQ MREP VCM_REF MNSH VB_CN}

# Resistor chains, left to right between the two end dummies: segment count, the side where both
# ends lie, first and last net, and labels on inner joints counted from the first end. All four
# resistors share one segment length, five segments making RSRCA or RSRCB and ten RTOP or RSH.
set chains {
    RSH  10 bottom NSH TREP {}
    RTOP 10 top    NQ  VDD  {}
    RSRC 10 top    NQS VDD  {5 NQS1}
}

# Drawing rules (um)
set finger_gap  0.7
set track_pitch 0.8
set track_width 0.3
set column_width 0.4
set res_pitch   1.17
set res_margin  0.4
set ring_gap    1.0
set edge_margin 0.8
set rail_end    1.5

# Floorplan, top to bottom. A band lists its metal 2 tracks from the top, and a row names its
# gate side and its supply.
set stack [list \
    {rail VDD} \
    {band gate_p {VDD VB_CP}} \
    [list row pcas pfet_01v8_lvt top VDD $pcas_row] \
    {band sd_p {VB_CP VB_CN VDD NQ NQS}} \
    {resistors} \
    {band sd_n {NSH TREP VB_CN VB_CP VDD VSS}} \
    [list row nmos nfet_01v8 bottom VSS $nmos_row] \
    {band gate_n {VB_CN VCM_REF VBQ VSS}} \
    {rail VSS}]

# Metal 3 columns joining every track of a net and its rail. VB_CN and VB_CP run on to the top
# edge and VCM_REF to the bottom edge.
set columns {VB_CP -2.0 VB_CN 2.0 VDD -11.0 VSS -8.5 VCM_REF -12.23}
set port_order {VDD VSS VBQ VCM_REF VB_CN VB_CP}

# Heights
set row_margin_gate 0.6
set row_margin_far 0.3
set res_extent [expr {[dict get $res_size l] / 2.0 + 2.08}]

proc widest_finger {fingers} {
    global sizes
    set widest 0.0
    foreach finger $fingers {
        set widest [expr {max($widest, [dict get $sizes [lindex $finger 1] w])}]
    }
    return $widest
}

proc item_height {item} {
    global track_pitch row_margin_gate row_margin_far res_extent res_margin
    switch [lindex $item 0] {
        rail {return 2.0}
        band {return [expr {[llength [lindex $item 2]] * $track_pitch + 0.2}]}
        row {return [expr {[widest_finger [lindex $item 5]] + $row_margin_gate + $row_margin_far}]}
        resistors {return [expr {2.0 * ($res_extent + $res_margin)}]}
    }
}

# Vertical positions
set height [stack_positions $stack]

proc track {band net} {
    global band_size track_net
    for {set i 0} {$i < $band_size($band)} {incr i} {
        if {$track_net($band,$i) eq $net} {return $i}
    }
    error "no track for $net in band $band"
}

# Metal 1 of every stub, kept to check that stubs of different nets entering a band from both
# sides never meet
set stub_shapes {}

proc stub {band net from x y_start} {
    global track_y track_points stub_shapes
    set x [expr {round($x * 200.0) / 200.0}]
    set i [track $band $net]
    set y_track $track_y($band,$i)
    set reach [expr {$from eq "top" ? -0.26 : 0.26}]
    rect metal1 [expr {$x - 0.115}] $y_start [expr {$x + 0.115}] [expr {$y_track + $reach}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_track - 0.19}] [expr {$x + 0.13}] [expr {$y_track + 0.19}]
    square via1 $x $y_track 0.26
    lappend track_points($band,$i) $x
    set y0 [expr {min($y_start, $y_track - 0.19)}]
    set y1 [expr {max($y_start, $y_track + 0.19)}]
    foreach shape $stub_shapes {
        lassign $shape other_net a0 b0 a1 b1
        if {$other_net eq $net} continue
        if {$x - 0.13 < $a1 + 0.14 && $x + 0.13 > $a0 - 0.14 && $y0 < $b1 + 0.14 && $y1 > $b0 - 0.14} {
            error "stub of $net at x $x meets a stub of $other_net in band $band"
        }
    }
    lappend stub_shapes [list $net [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1]
}

# Rows
load weaktel_cbias -silent
set row_extent 0.0
set index 0
foreach item $stack {
    if {[lindex $item 0] ne "row"} {incr index; continue}
    lassign $item - name kind gate_side supply fingers
    set shift [expr {$kind eq "nfet_01v8" ? 0.155 : 0.18}]
    set pad [expr {$kind eq "nfet_01v8" ? 0.275 : 0.32}]
    set gate_band [lindex $stack [expr {$gate_side eq "top" ? $index - 1 : $index + 1}] 1]
    set channel_band [lindex $stack [expr {$gate_side eq "top" ? $index + 1 : $index - 1}] 1]
    set toward_gate [expr {$gate_side eq "top" ? "bottom" : "top"}]

    # Centres from the left, then the row is centred on its diffusion
    set centres {}
    set x 0.0
    set previous ""
    foreach finger $fingers {
        set l [dict get $sizes [lindex $finger 1] l]
        if {$previous ne ""} {set x [expr {$x + ($previous + $l) / 2.0 + 0.58 + $finger_gap}]}
        lappend centres $x
        set previous $l
    }
    set first_l [dict get $sizes [lindex $fingers 0 1] l]
    set left [expr {-$first_l / 2.0 - 0.29}]
    set right [expr {$x + $previous / 2.0 + 0.29}]
    set offset [expr {-($left + $right) / 2.0}]

    # Every finger keeps its gate edge on the row's gate side
    foreach finger $fingers centre $centres {
        lassign $finger device key
        set size [dict get $sizes $key]
        set w [dict get $size w]
        set l [dict get $size l]
        set x [expr {$centre + $offset}]
        set edge [expr {$l / 2.0 + 0.145}]
        lassign [diffusion $gate_side $top($index) $bottom($index) $w $shift $pad] diff_top diff_bottom origin_y pad_y channel_start
        if {$device eq "DUMMY"} {
            lassign [list $supply $supply $supply] gate_net source drain
        } else {
            set gate_net [dict get $gate $device]
            lassign [dict get $channel $device] source drain
        }
        place [unit $kind $size $gate_side] $x $origin_y
        stub $gate_band $gate_net $toward_gate $x $pad_y
        stub $channel_band $source $gate_side [expr {$x - $edge}] $channel_start
        stub $channel_band $drain $gate_side [expr {$x + $edge}] $channel_start
    }
    set row_half($name) [expr {($right - $left) / 2.0}]
    set row_index($name) $index
    set row_extent [expr {max($row_extent, $row_half($name))}]
    incr index
}

# Resistor array: vertical segments at one pitch, a dummy at each end, each chain a snake whose
# joints alternate between the top and bottom pads. Both ends of a chain of an even count lie on
# one side, where they drop into the band.
set index [lsearch -index 0 $stack resistors]
set above [lindex $stack [expr {$index - 1}] 1]
set below [lindex $stack [expr {$index + 1}] 1]
set res_middle [expr {($top($index) + $bottom($index)) / 2.0}]
set res_l [dict get $res_size l]
set res_cell [resistor_unit $res_size]

# Metal 1 pads of a segment lie l/2 - 0.055 to l/2 + 2.05 from its centre
set pad_offset [expr {$res_l / 2.0 + 0.9975}]
set res_pad(top) [expr {$res_middle + $pad_offset}]
set res_pad(bottom) [expr {$res_middle - $pad_offset}]

set segments 2
foreach {device count side first last labels} $chains {incr segments $count}
proc segment_x {k} {
    global segments res_pitch
    return [expr {($k - ($segments - 1) / 2.0) * $res_pitch}]
}
for {set k 0} {$k < $segments} {incr k} {
    set x [segment_x $k]
    box [um $x] [um $res_middle] [um $x] [um $res_middle]
    getcell $res_cell child 0 0 parent [um $x] [um $res_middle]
}
set array_half [expr {[segment_x [expr {$segments - 1}]] + 0.345}]
set row_extent [expr {max($row_extent, $array_half)}]

# Joints overlap both pads by their full width, since the generator's pads sit one grid unit off
# in GDS
proc joint {k side} {
    global res_pad
    set x0 [expr {[segment_x $k] - 0.2}]
    set x1 [expr {[segment_x [expr {$k + 1}]] + 0.2}]
    rect metal1 $x0 [expr {$res_pad($side) - 0.5}] $x1 [expr {$res_pad($side) + 0.5}]
}

set k 1
foreach {device count side first last labels} $chains {
    set other [expr {$side eq "top" ? "bottom" : "top"}]
    for {set j 0} {$j < $count - 1} {incr j} {
        set joint_side [expr {$j % 2 ? $side : $other}]
        joint [expr {$k + $j}] $joint_side
        if {[dict exists $labels [expr {$j + 1}]]} {
            set x [expr {([segment_x [expr {$k + $j}]] + [segment_x [expr {$k + $j + 1}]]) / 2.0}]
            box [um [expr {$x - 0.1}]] [um [expr {$res_pad($joint_side) - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$res_pad($joint_side) + 0.1}]]
            label [dict get $labels [expr {$j + 1}]] c metal1
        }
    }
    set band [expr {$side eq "top" ? $above : $below}]
    set from [expr {$side eq "top" ? "bottom" : "top"}]
    stub $band $first $from [segment_x $k] $res_pad($side)
    stub $band $last $from [segment_x [expr {$k + $count - 1}]] $res_pad($side)
    incr k $count
}

# Guard ring sides and cell edge
set ring [expr {$row_extent + $ring_gap + 0.29}]
set edge_x [expr {$ring + $edge_margin}]

# End dummies on VSS, both pads strapped to the ring side beside them
foreach {k sign} [list 0 -1 [expr {$segments - 1}] 1] {
    foreach side {top bottom} {
        set x [segment_x $k]
        rect metal1 [expr {$x - $sign * 0.2}] [expr {$res_pad($side) - 0.3}] [expr {$sign * $ring}] [expr {$res_pad($side) + 0.3}]
    }
}

# Rails, as in the core
set index 0
set rail_y {}
foreach item $stack {
    if {[lindex $item 0] eq "rail"} {
        set ym [expr {($top($index) + $bottom($index)) / 2.0}]
        set net [lindex $item 1]
        set side [expr {$net eq "VDD" ? 1 : -1}]
        set at [list apply {{middle side u} {expr {$middle + $side * $u}}} $ym $side]
        rail_stripe $net $ring $ym $side
        rect metal2 -$edge_x [{*}$at -0.95] $edge_x [{*}$at 0.95]
        dict set rail_y $net $ym
        dict set rail_tap $net [{*}$at 0.5]
        dict set rail_metal2 $net [list [{*}$at -0.95] [{*}$at 0.95]]
    }
    incr index
}

# N-well over the VDD rail and around the PMOS row, open at its bottom
set well_x [expr {$row_half(pcas) + 1.0}]
set well_bottom [expr {[dict get $rail_tap VDD] - 0.8}]
rect nwell [expr {-$ring - 0.4}] $well_bottom [expr {$ring + 0.4}] 0.0
rect nwell -$well_x [expr {$bottom($row_index(pcas)) - 0.2}] $well_x 0.0

# P-tap ring sides from the VSS rail up to just below the N-well
set ring_top [expr {$well_bottom - 0.9}]
foreach x [list -$ring $ring] {
    tap_stripe psubdiff [expr {$x - 0.29}] [expr {[dict get $rail_tap VSS] - 0.29}] [expr {$x + 0.29}] $ring_top
}

# Metal 3 columns, clear of the rails' ends
proc tracks_of {net} {
    global band_size track_net
    set found {}
    foreach band [array names band_size] {
        for {set i 0} {$i < $band_size($band)} {incr i} {
            if {$track_net($band,$i) eq $net} {lappend found [list $band $i]}
        }
    }
    return $found
}

set column_limit [expr {$edge_x - $rail_end - $column_width / 2.0}]
foreach {net x} $columns {
    if {abs($x) > $column_limit} {error "column $net at $x um reaches the end of a rail"}
    set ys {}
    foreach found [tracks_of $net] {
        lassign $found band i
        lappend track_points($band,$i) $x
        lappend ys $track_y($band,$i)
    }
    if {[dict exists $rail_y $net]} {lappend ys [dict get $rail_y $net]}
    foreach y $ys {square via2 $x $y 0.28}
    set low [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set high [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    switch $net {
        VB_CN - VB_CP {set high 0.0; set port_at($net) [list $x -0.1 metal3]}
        VCM_REF {set low -$height; set port_at($net) [list $x [expr {-$height + 0.1}] metal3]}
    }
    set half [expr {$column_width / 2.0}]
    rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# VBQ leaves on its gate track at the right edge
set i [track gate_n VBQ]
lappend track_points(gate_n,$i) [expr {$edge_x - 0.3}]
set port_at(VBQ) [list [expr {$edge_x - 0.1}] $track_y(gate_n,$i) metal2]

# Metal 2 tracks
set half [expr {$track_width / 2.0}]
foreach key [array names track_points] {
    if {$track_points($key) eq ""} {error "track $key ($track_net($key)) is not used"}
    set low [expr {[tcl::mathfunc::min {*}$track_points($key)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$track_points($key)] + 0.3}]
    rect metal2 $low [expr {$track_y($key) - $half}] $high [expr {$track_y($key) + $half}]
}

# Labels, the supplies over their whole rails
set n 1
foreach net $port_order {
    if {[dict exists $rail_metal2 $net]} {
        lassign [dict get $rail_metal2 $net] y0 y1
        box [um -$edge_x] [um [expr {min($y0, $y1)}]] [um $edge_x] [um [expr {max($y0, $y1)}]]
        label $net c metal2
        port make $n
    } else {
        lassign $port_at($net) x y layer
        port_label $net $layer $x $y $n
    }
    incr n
}

# Output
select top cell
puts "weaktel_cbias: [format %.2f [expr {2 * $edge_x}]] um wide, [format %.2f $height] um tall"
writeall force
gds write weaktel_cbias.gds
quit -noprompt
