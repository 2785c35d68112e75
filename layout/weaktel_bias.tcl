# weaktel_bias: beta multiplier, start-up, trim DAC, VBN diode and ITEST mirror

source [file join [file dirname [info script]] draw.tcl]

# ITEST mirror fingers, each the tail's own 2/2 unit
set test_fingers 8

# Devices: unit, drain, gate and source
set devices {
    MTEST {nfet_01v8 {w 2 l 2} ITEST VBN VSS}
    MVBN  {nfet_01v8 {w 2 l 2} VBN VBN VSS}
    M1    {nfet_01v8 {w 5 l 2} VBQ VBQ VSS}
    M2    {nfet_01v8 {w 5 l 2} D2 VBQ NR}
    MNC1  {nfet_01v8_lvt {w 5 l 1} N1C N1C VBQ}
    MNC2  {nfet_01v8_lvt {w 5 l 1} PG N1C D2}
    MS2   {nfet_01v8 {w 4 l 1} SU VBQ VSS}
    MNB   {nfet_01v8 {w 1.25 l 2} PCD VBQ VSS}
    MS3   {nfet_01v8 {w 1 l 0.5} PG SU VSS}
    MS4   {nfet_01v8 {w 1 l 0.5} PCD SU VBQ}
    MPC1  {pfet_01v8_lvt {w 4 l 1} N1C PCD X1}
    MPC2  {pfet_01v8_lvt {w 4 l 1} PG PCD X2}
    MDC   {pfet_01v8_lvt {w 4 l 1} VBN PCD XD}
    MPB   {pfet_01v8_lvt {w 0.42 l 16} PCD PCD VDD}
    MS1A  {pfet_01v8 {w 0.42 l 20} SA VSS VDD}
    MS1B  {pfet_01v8 {w 0.42 l 20} SB VSS SA}
    MS1C  {pfet_01v8 {w 0.42 l 20} SC VSS SB}
    MS1D  {pfet_01v8 {w 0.42 l 20} SD VSS SC}
    MS1E  {pfet_01v8 {w 0.42 l 20} SU VSS SD}
    MP1   {pfet_01v8_lvt {w 2 l 16} X1 PG VDD}
    MP2   {pfet_01v8_lvt {w 2 l 16} X2 PG VDD}
    MD24  {pfet_01v8_lvt {w 2 l 16} XD PG VDD}
    MD8   {pfet_01v8_lvt {w 2 l 16} XD GB3 VDD}
    MD4   {pfet_01v8_lvt {w 2 l 16} XD GB2 VDD}
    MD2   {pfet_01v8_lvt {w 2 l 16} XD GB1 VDD}
    MD1   {pfet_01v8_lvt {w 2 l 16} XD GB0 VDD}
}

# Gate switches of each trim bit
foreach bit {3 2 1 0} {
    dict set devices MI${bit}N [list nfet_01v8 {w 0.42 l 0.15} TB$bit TRIM$bit VSS]
    dict set devices MI${bit}P [list pfet_01v8 {w 0.84 l 0.15} TB$bit TRIM$bit VDD]
    dict set devices MT${bit}N [list nfet_01v8 {w 0.42 l 0.5} GB$bit TRIM$bit PG]
    dict set devices MT${bit}P [list pfet_01v8 {w 0.42 l 0.5} GB$bit TB$bit PG]
    dict set devices MO$bit [list pfet_01v8 {w 0.42 l 0.5} GB$bit TRIM$bit VDD]
}

# R1 in equal segments, with a dummy segment at each end
set r1_size {w 0.69 l 60.25}
set r1_segments 2

# Drawing rules (um)
set finger_gap   0.7
set group_gap    1.4
set kind_gap     1.0
set stand_pitch  3.2
set track_pitch  0.8
set track_width  0.3
set track_gap    0.3
set stub_spacing 0.44
set column_width 0.4
set column_pitch 1.0
set res_pitch    1.17
set res_margin   0.6
set row_margin_gate 0.6
set row_margin_far  0.3

# Bottom ports, each continued by the macro into a 1 um pin on its edge
set pin_pitch 2.0

# Row sequences
set test_half [repeat [expr {$test_fingers / 2}] MTEST]
set test_row  [concat DUMMY $test_half MVBN MVBN $test_half DUMMY]
set beta_half [concat [repeat 4 M2] M1 [repeat 4 M2]]
set beta_row  [concat DUMMY $beta_half $beta_half DUMMY]
set nmisc_row {DUMMY MNC1 MNC2 MNC2 MNC1 | MS2 MNB MS3 MS4 | MI3N MT3N MI2N MT2N MI1N MT1N MI0N MT0N DUMMY}
set pmisc_row {DUMMY MPC1 MDC MDC MDC MDC MPC2 DUMMY | MI3P MO3 MT3P MI2P MO2 MT2P MI1P MO1 MT1P MI0P MO0 MT0P}
set startup_row1 {MS1A MS1B MS1C}
set startup_row2 {MS1D MS1E | MPB}

# DAC and reference mirror: 55 units of 2/16 on three rows of 19, point-symmetric about MD1 in
# the middle. Pairs of slots are handed out from the middle outwards, each to the device that
# is furthest behind its share, so every device spreads alike. The spare pair takes the corners.
proc dac_grid {rows columns row_pitch column_pitch needs} {
    set middle_row [expr {$rows / 2}]
    set middle_column [expr {$columns / 2}]
    set slots {}
    for {set r 0} {$r <= $middle_row} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            if {$r == $middle_row && $c >= $middle_column} continue
            set d [expr {hypot(($c - $middle_column) * $column_pitch, ($r - $middle_row) * $row_pitch)}]
            lappend slots [list $r $c $d]
        }
    }
    set slots [lsort -real -index 2 $slots]
    set total 0
    foreach {device count} $needs {incr total $count}
    if {$total != [llength $slots] - 1} {error "DAC grid has [llength $slots] pairs for $total"}
    foreach {device count} $needs {set given($device) 0}
    set k 0
    foreach slot [lrange $slots 0 end-1] {
        incr k
        set best ""
        foreach {device count} $needs {
            set behind [expr {double($count) * $k / $total - $given($device)}]
            if {$best eq "" || $behind > $best_behind + 1e-9} {
                set best $device
                set best_behind $behind
            }
        }
        incr given($best)
        lassign $slot r c
        set grid($r,$c) $best
    }
    lassign [lindex $slots end] r c
    set grid($r,$c) DUMMY
    foreach key [array names grid] {
        lassign [split $key ,] r c
        set grid([expr {$rows - 1 - $r}],[expr {$columns - 1 - $c}]) $grid($key)
    }
    set grid($middle_row,$middle_column) MD1
    set result {}
    for {set r 0} {$r < $rows} {incr r} {
        set row DUMMY
        for {set c 0} {$c < $columns} {incr c} {lappend row $grid($r,$c)}
        lappend row DUMMY
        lappend result $row
    }
    return $result
}

set dac_rows [dac_grid 3 19 20.0 $stand_pitch {MD24 12 MP1 4 MP2 4 MD8 4 MD4 2 MD2 1}]

# Floorplan, top to bottom. A row gives its gate side. A stand turns the long DAC units upright,
# source on top, drain and gate leaving at the bottom. P diffusion must lie within 15 um of an
# n-well tap (LU.3), so each DAC row has a tap on either side.
set stack [list \
    {rail VSS} \
    {band test_sd} \
    [list row test bottom $test_row mirror] \
    {band test_gate} \
    {tap psubdiff} \
    {band beta_gate} \
    [list row beta top $beta_row mirror] \
    {band beta_sd} \
    {tap psubdiff} \
    [list resistor r1 $r1_size $r1_segments NR] \
    {band r1} \
    {tap psubdiff} \
    {band nmisc_gate} \
    [list row nmisc top $nmisc_row plain] \
    {band nmisc_sd} \
    {tap psubdiff} \
    {gap} \
    {tap nsubdiff} \
    {band pmisc_gate} \
    [list row pmisc top $pmisc_row plain] \
    {band pmisc_sd} \
    {tap nsubdiff} \
    {band startup_gate1} \
    [list row startup1 top $startup_row1 plain] \
    {band startup_sd1} \
    {tap nsubdiff} \
    {band startup_sd2} \
    [list row startup2 bottom $startup_row2 plain] \
    {band startup_gate2} \
    {tap nsubdiff} \
    {band dac_a_source} \
    [list stand dac_a [lindex $dac_rows 0]] \
    {band dac_a} \
    {tap nsubdiff} \
    {band dac_b_source} \
    [list stand dac_b [lindex $dac_rows 1]] \
    {band dac_b} \
    {tap nsubdiff} \
    {band dac_c_source} \
    [list stand dac_c [lindex $dac_rows 2]] \
    {band dac_c} \
    {rail VDD}]

# Ports in the schematic's order, and the edge that each leaves by (VBQ on the band named)
set port_order {VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 VBN VBQ ITEST}
set ports_top {VBN}
set ports_bottom {TRIM3 TRIM2 TRIM1 TRIM0 ITEST}
set port_left {VBQ beta_gate}

# Unit geometry: gate pad beyond the diffusion edge, and diffusion centre to unit origin
proc is_n {kind} {string match nfet* $kind}
proc pad_offset {kind} {expr {[is_n $kind] ? 0.275 : 0.32}}
proc origin_shift {kind} {expr {[is_n $kind] ? 0.155 : 0.18}}

# Fingers of a row, each with its unit and its gap to the previous one
proc row_fingers {fingers} {
    global devices finger_gap group_gap kind_gap
    set entries {}
    set gap $finger_gap
    foreach finger $fingers {
        if {$finger eq "|"} {
            set gap $group_gap
            continue
        }
        lappend entries [list $finger $gap]
        set gap $finger_gap
    }
    set count [llength $entries]
    set result {}
    set last_kind ""
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $entries $i] device gap
        set source $device
        for {set d 1} {$source eq "DUMMY" && $d < $count} {incr d} {
            foreach j [list [expr {$i - $d}] [expr {$i + $d}]] {
                if {$j >= 0 && $j < $count && [lindex $entries $j 0] ne "DUMMY"} {
                    set source [lindex $entries $j 0]
                    break
                }
            }
        }
        lassign [dict get $devices $source] kind size
        if {$last_kind ne "" && $kind ne $last_kind} {set gap [expr {max($gap, $kind_gap)}]}
        set last_kind $kind
        lappend result [list $device $kind $size $gap]
    }
    return $result
}

# Terminals of a device, or the supply for a dummy
proc terminals {device kind} {
    global devices
    if {$device eq "DUMMY"} {
        set supply [expr {[is_n $kind] ? "VSS" : "VDD"}]
        return [list $supply $supply $supply]
    }
    return [lrange [dict get $devices $device] 2 4]
}

# Pass 1 across: fingers, stubs, and the points that each band's tracks must reach. A stub's y
# counts from the top of its own item.
proc add_point {band net x} {
    global points
    set xs {}
    if {[dict exists $points $band $net]} {set xs [dict get $points $band $net]}
    dict set points $band $net [concat $xs $x]
}

# A supply stub ends on the tap or rail beyond its band when that carries its supply
proc add_stub {index band net x y} {
    global stubs stack
    set far [expr {2 * $band - $index}]
    set target [lindex $stack $far]
    set on_supply 0
    switch [lindex $target 0] {
        tap {set on_supply [expr {$net eq [dict get {psubdiff VSS nsubdiff VDD} [lindex $target 1]]}]}
        rail {set on_supply [expr {$net eq [lindex $target 1]}]}
    }
    if {$on_supply} {
        lappend stubs($index) [list $band $net $x $y $far]
        return
    }
    lappend stubs($index) [list $band $net $x $y ""]
    add_point $band $net $x
}

proc check_band {index} {
    global stack
    if {[lindex $stack $index 0] ne "band"} {error "item $index ([lindex $stack $index 1]) needs a band on each side"}
}

set points {}
set row_extent 0.0
set index 0
foreach item $stack {
    set kind_of_item [lindex $item 0]
    set below [expr {$index + 1}]
    set above [expr {$index - 1}]
    switch $kind_of_item {
        rail - tap {set height($index) [expr {$kind_of_item eq "rail" ? 2.0 : 1.0}]}
        gap {set height($index) 1.6}
        band {set band_name([lindex $item 1]) $index}
        row {
            check_band $above
            check_band $below
            lassign $item - name gate_side fingers style
            set fingers [row_fingers $fingers]
            set w_max 0.0
            set x 0.0
            set previous_half ""
            set placed {}
            foreach finger $fingers {
                lassign $finger device kind size gap
                set half [expr {[dict get $size l] / 2.0 + 0.29}]
                if {$previous_half ne ""} {set x [expr {$x + $previous_half + $gap + $half}]}
                set previous_half $half
                lappend placed [concat $finger $x]
                set w_max [expr {max($w_max, [dict get $size w])}]
            }
            set first_half [expr {[dict get [lindex $fingers 0 2] l] / 2.0 + 0.29}]
            set centre [expr {($x + $previous_half - $first_half) / 2.0}]
            set height($index) [expr {$w_max + $row_margin_gate + $row_margin_far}]
            set row_extent [expr {max($row_extent, ($x + $previous_half + $first_half) / 2.0)}]

            set gate_band [expr {$gate_side eq "top" ? $above : $below}]
            set channel_band [expr {$gate_side eq "top" ? $below : $above}]
            set placed_fingers($index) {}
            foreach finger $placed {
                lassign $finger device kind size gap x
                set x [expr {round(($x - $centre) * 200.0) / 200.0}]
                set w [dict get $size w]
                set l [dict get $size l]
                set edge [expr {$l / 2.0 + 0.145}]
                if {$gate_side eq "top"} {
                    set diff_top [expr {-$row_margin_gate}]
                    set diff_bottom [expr {$diff_top - $w}]
                    set origin_y [expr {($diff_top + $diff_bottom) / 2.0 + [origin_shift $kind]}]
                    set pad_y [expr {$diff_top + [pad_offset $kind]}]
                    set channel_y [expr {$diff_bottom + 0.1}]
                } else {
                    set diff_bottom [expr {$row_margin_gate - $height($index)}]
                    set diff_top [expr {$diff_bottom + $w}]
                    set origin_y [expr {($diff_top + $diff_bottom) / 2.0 - [origin_shift $kind]}]
                    set pad_y [expr {$diff_bottom - [pad_offset $kind]}]
                    set channel_y [expr {$diff_top - 0.1}]
                }
                lassign [terminals $device $kind] drain gate source
                set left $source
                set right $drain
                if {$style eq "mirror" && $x > 0} {lassign [list $drain $source] left right}
                lappend placed_fingers($index) [list $kind $size $gate_side $x $origin_y 0]
                add_stub $index $gate_band $gate $x $pad_y
                add_stub $index $channel_band $left [expr {$x - $edge}] $channel_y
                add_stub $index $channel_band $right [expr {$x + $edge}] $channel_y
            }
        }
        stand {
            check_band $above
            check_band $below
            # Turned by 90 degrees, a unit has its contact strips across its ends, centred
            # 0.18 um left of its origin, and its gate strip down its right side
            lassign $item - name fingers
            set fingers [row_fingers $fingers]
            set size [lindex $fingers 0 2]
            set l [dict get $size l]
            set height($index) [expr {$l + 0.58 + 2 * $row_margin_far}]
            set middle [expr {-$height($index) / 2.0}]
            set strip [expr {$l / 2.0 + 0.145}]
            set count [llength $fingers]
            set placed_fingers($index) {}
            for {set k 0} {$k < $count} {incr k} {
                lassign [lindex $fingers $k] device kind
                set x [expr {($k - ($count - 1) / 2.0) * $stand_pitch}]
                lassign [terminals $device $kind] drain gate source
                lappend placed_fingers($index) [list $kind $size top $x $middle 90]
                add_stub $index $above $source [expr {$x - 0.18}] [expr {$middle + $strip}]
                add_stub $index $below $drain [expr {$x - 0.18}] [expr {$middle - $strip}]
                add_stub $index $below $gate [expr {$x + 1.14}] [expr {$middle - $l / 2.0 + 0.2}]
            }
            set row_extent [expr {max($row_extent, ($count - 1) / 2.0 * $stand_pitch + 1.31)}]
        }
        resistor {
            # The chain starts on the top dummy's pad, which sits on the tap above, so its first
            # end is VSS. Its other end leaves sideways past the bottom dummy.
            lassign $item - name size segments end
            set l [dict get $size l]
            set height($index) [expr {($segments + 2) * $res_pitch + 2 * $res_margin}]
            set pad_centre [expr {$l / 2.0 + 0.9975}]
            set pad_half 1.0525
            set escape [expr {-($pad_centre + $pad_half + 0.5)}]
            for {set k 0} {$k < $segments + 2} {incr k} {
                set segment_y($index,$k) [expr {-$res_margin - ($k + 0.5) * $res_pitch}]
            }
            set last [expr {$segments + 1}]
            foreach x [list -$pad_centre $pad_centre] {
                add_stub $index $below VSS $x $segment_y($index,$last)
            }
            set end_x [expr {$segments % 2 ? $pad_centre : -$pad_centre}]
            if {$end_x > 0} {set escape [expr {-$escape}]}
            add_stub $index $below $end $escape $segment_y($index,$segments)
            set resistor_geometry($index) [list $size $segments $pad_centre $pad_half $end_x $escape]
            set row_extent [expr {max($row_extent, abs($escape) + 0.5)}]
        }
    }
    incr index
}
set last_index [expr {[llength $stack] - 1}]

# Outline. Metal 3 keeps 1.5 um and its spacing clear of each side edge, where the macro drops
# its supply columns onto the rails.
set ring [expr {ceil(($row_extent + 1.0) * 10.0) / 10.0}]
set edge_x [expr {$ring + 1.0}]
set column_limit [expr {$edge_x - 1.5 - 0.3 - $column_width / 2.0 - 0.3}]

# Stubs in one band must keep apart
foreach i [array names stubs] {
    foreach stub $stubs($i) {
        lassign $stub band net x
        lappend band_stubs($band) [list $x $net]
    }
}
foreach band [array names band_stubs] {
    set all [lsort -real -index 0 $band_stubs($band)]
    foreach a [lrange $all 0 end-1] b [lrange $all 1 end] {
        set dx [expr {[lindex $b 0] - [lindex $a 0]}]
        if {$dx > 1e-6 && $dx < $stub_spacing - 1e-6} {
            error "stubs of [lindex $a 1] and [lindex $b 1] in band [lindex $stack $band 1] are [format %.3f $dx] um apart at x = [lindex $a 0]"
        }
    }
}

# Metal 3 columns, for nets on two bands or more, on a rail, or with a port on the top or bottom
# edge. A top port goes first, on the axis, then the longest columns, each as near its points'
# median as the others allow.
set supply_rail [dict create VSS 0 VDD $last_index]
dict for {band nets_of_band} $points {
    dict for {net xs} $nets_of_band {
        dict lappend net_bands $net $band
        dict lappend net_points $net {*}$xs
    }
}
set wanted {}
dict for {net bands} $net_bands {
    set span $bands
    if {[dict exists $supply_rail $net]} {lappend span [dict get $supply_rail $net]}
    if {$net in $ports_top} {lappend span 0}
    if {$net in $ports_bottom} {lappend span $last_index}
    set span [lsort -integer -unique $span]
    if {[llength $span] < 2} continue
    set low [lindex $span 0]
    set high [lindex $span end]
    set xs [lsort -real [dict get $net_points $net]]
    set median [lindex $xs [expr {[llength $xs] / 2}]]
    if {$net in $ports_top} {set median 0.0}
    set priority [expr {$net in $ports_top ? 1000 : $high - $low}]
    lappend wanted [list $net $low $high $median $priority]
}

set columns {}
foreach want [lsort -integer -decreasing -index 4 [lsort -index 0 $wanted]] {
    lassign $want net low high median
    set start [expr {round($median * 2.0) / 2.0}]
    set start [expr {max(-$column_limit, min($column_limit, $start))}]
    set found ""
    for {set step 0} {$step < 400 && $found eq ""} {incr step} {
        set x [expr {$start + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.5}]
        if {abs($x) > $column_limit} continue
        set free 1
        foreach column $columns {
            lassign $column other other_low other_high other_x
            set pitch $column_pitch
            if {$net in $ports_bottom && $other in $ports_bottom} {set pitch $pin_pitch}
            if {$other_high >= $low && $other_low <= $high && abs($other_x - $x) < $pitch - 1e-6} {
                set free 0
                break
            }
        }
        if {$free} {set found $x}
    }
    if {$found eq ""} {error "no room for the column of $net"}
    lappend columns [list $net $low $high $found]
    foreach band [dict get $net_bands $net] {add_point $band $net $found}
}

# Pass 2: tracks of each band, packed from the nets' spans (left-edge rule)
proc span {band net} {
    global points port_left band_name edge_x
    set xs [dict get $points $band $net]
    set low [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {$net eq [lindex $port_left 0] && $band == $band_name([lindex $port_left 1])} {set low -$edge_x}
    return [list $low $high]
}

set index 0
foreach item $stack {
    if {[lindex $item 0] eq "band"} {
        set spans {}
        if {[dict exists $points $index]} {
            dict for {net xs} [dict get $points $index] {
                lappend spans [concat $net [span $index $net]]
            }
        }
        set ends {}
        foreach entry [lsort -real -index 1 $spans] {
            lassign $entry net low high
            set t 0
            while {$t < [llength $ends] && [lindex $ends $t] + $track_gap > $low} {incr t}
            if {$t == [llength $ends]} {lappend ends $high} else {lset ends $t $high}
            set track($index,$net) $t
        }
        set height($index) [expr {max(0.6, [llength $ends] * $track_pitch + 0.2)}]
    }
    incr index
}

# Vertical positions, the origin on the middle of the top edge
set y 0.0
for {set i 0} {$i <= $last_index} {incr i} {
    set top($i) $y
    set y [expr {$y - $height($i)}]
    set bottom($i) $y
}
set cell_height [expr {-$y}]

proc track_y {band net} {
    global top track track_pitch
    return [expr {$top($band) - 0.5 - $track($band,$net) * $track_pitch}]
}

# Stub from a terminal to its track, with the via
proc stub {band net x y_start} {
    set y_track [track_y $band $net]
    set reach [expr {$y_start > $y_track ? -0.26 : 0.26}]
    rect metal1 [expr {$x - 0.115}] $y_start [expr {$x + 0.115}] [expr {$y_track + $reach}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_track - 0.19}] [expr {$x + 0.13}] [expr {$y_track + 0.19}]
    square via1 $x $y_track 0.26
}

# Pass 3: drawing
load weaktel_bias -silent

# Devices and their stubs
for {set i 0} {$i <= $last_index} {incr i} {
    if {![info exists placed_fingers($i)]} continue
    foreach finger $placed_fingers($i) {
        lassign $finger kind size gate_side x origin_y orientation
        set cell [unit $kind $size $gate_side]
        set y [expr {$top($i) + $origin_y}]
        if {$orientation == 0} {
            place $cell $x $y
        } else {
            box [um $x] [um $y] [um $x] [um $y]
            getcell $cell $orientation child 0 0 parent [um $x] [um $y]
        }
    }
}
foreach i [array names stubs] {
    foreach entry $stubs($i) {
        lassign $entry band net x y far
        set y [expr {$top($i) + $y}]
        if {$far eq ""} {
            stub $band $net $x $y
        } else {
            rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {($top($far) + $bottom($far)) / 2.0}]
        }
    }
}

# Resistor segments and their metal 1
foreach i [array names resistor_geometry] {
    lassign $resistor_geometry($i) size segments pad_centre pad_half end_x escape
    set cell [resistor_unit $size]
    set tap_y [expr {($top([expr {$i - 1}]) + $bottom([expr {$i - 1}])) / 2.0}]
    for {set k 0} {$k < $segments + 2} {incr k} {
        set at_y($k) [expr {$top($i) + $segment_y($i,$k)}]
        box 0um [um $at_y($k)] 0um [um $at_y($k)]
        getcell $cell 90 child 0 0 parent 0um [um $at_y($k)]
    }

    # Top dummy and the chain's start on the tap
    foreach x [list -$pad_centre $pad_centre] {
        rect metal1 [expr {$x - 0.3}] $at_y(0) [expr {$x + 0.3}] $tap_y
    }
    rect metal1 [expr {-$pad_centre - 0.3}] $at_y(1) [expr {-$pad_centre + 0.3}] $at_y(0)

    # Snake
    for {set k 1} {$k < $segments} {incr k} {
        set x [expr {$k % 2 ? $pad_centre : -$pad_centre}]
        rect metal1 [expr {$x - 0.3}] $at_y($k) [expr {$x + 0.3}] $at_y([expr {$k + 1}])
    }

    # The chain's end leaves sideways
    set y_end $at_y($segments)
    rect metal1 $end_x [expr {$y_end - 0.15}] [expr {$escape + ($escape > 0 ? 0.115 : -0.115)}] [expr {$y_end + 0.15}]
}

# Guard rings and wells
set rail_y {}
for {set i 0} {$i <= $last_index} {incr i} {
    set item [lindex $stack $i]
    set ym [expr {($top($i) + $bottom($i)) / 2.0}]
    switch [lindex $item 0] {
        rail {
            set net [lindex $item 1]
            set side [expr {$i == 0 ? 1 : -1}]
            set at [list apply {{middle side u} {expr {$middle + $side * $u}}} $ym $side]
            rail_stripe $net $ring $ym $side
            rect metal2 -$edge_x $bottom($i) $edge_x $top($i)
            dict set rail_y $net $ym
            dict set rail_tap $net [{*}$at 0.5]
        }
        tap {
            set type [lindex $item 1]
            tap_stripe $type -$ring [expr {$ym - 0.29}] $ring [expr {$ym + 0.29}]
            lappend tap_ys($type) $ym
        }
    }
}

# Ring sides from each rail to the last stripe of its region
foreach {type net} {nsubdiff VDD psubdiff VSS} {
    ring_sides $type $ring [concat [dict get $rail_tap $net] $tap_ys($type)] -$cell_height
}

# Metal 3 columns, with a via on each of the net's tracks and on its rail
set half [expr {$column_width / 2.0}]
foreach column $columns {
    lassign $column net low high x
    set ys {}
    foreach band [dict get $net_bands $net] {lappend ys [track_y $band $net]}
    if {[dict exists $rail_y $net]} {lappend ys [dict get $rail_y $net]}
    foreach y $ys {square via2 $x $y 0.28}
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
    if {$net in $ports_top} {set y1 0.0}
    if {$net in $ports_bottom} {set y0 -$cell_height}
    rect metal3 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    set column_x($net) $x
}

# Metal 2 tracks
dict for {band nets_of_band} $points {
    foreach net [dict keys $nets_of_band] {
        lassign [span $band $net] low high
        set y [track_y $band $net]
        rect metal2 $low [expr {$y - $track_width / 2.0}] $high [expr {$y + $track_width / 2.0}]
    }
}

# Labels
set n 1
foreach net $port_order {
    if {$net in {VDD VSS}} {
        lassign [list [expr {-$edge_x + 0.15}] [dict get $rail_y $net] metal2] x y layer
    } elseif {$net in $ports_top} {
        lassign [list $column_x($net) -0.15 metal3] x y layer
    } elseif {$net in $ports_bottom} {
        lassign [list $column_x($net) [expr {-$cell_height + 0.15}] metal3] x y layer
    } else {
        lassign [list [expr {-$edge_x + 0.15}] [track_y $band_name([lindex $port_left 1]) $net] metal2] x y layer
    }
    port_label $net $layer $x $y $n
    incr n
    set port_at($net) [list $x $y $layer]
}

# Floorplan and ports in the log
for {set i 0} {$i <= $last_index} {incr i} {
    set item [lindex $stack $i]
    puts [format "item %-9s %-15s top %8.2f height %6.2f" [lindex $item 0] [lindex $item 1] $top($i) $height($i)]
}
foreach net $port_order {
    lassign $port_at($net) x y layer
    puts [format "port %-6s %-7s x %8.3f y %8.3f" $net $layer $x $y]
}

# Output
select top cell
puts "weaktel_bias: [format %.2f [expr {2 * $edge_x}]] um wide, [format %.2f $cell_height] um tall"
writeall force
gds write weaktel_bias.gds
quit -noprompt
