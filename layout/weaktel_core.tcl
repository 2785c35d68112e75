# weaktel_core: telescopic stage and CMFB drawn on the kit's device generators

source [file join [file dirname [info script]] draw.tcl]

# Device sizes in um, each row built from single-finger units
set load_size     {w 8 l 1}
set load_fingers  8
set diode_fingers 2
set dummy_fingers 2
set pcas_size     {w 12 l 1}
set pcas_fingers  8
set dcas_size     {w 12 l 1}
set dcas_fingers  2
set ncas_size     {w 6 l 0.5}
set ncas_fingers  2
set pair_size     {w 7.5 l 0.5}
set sense_size    {w 12 l 1}
set tail_size     {w 2 l 2}
set res_size      {w 0.69 l 25}
set res_segments  8

# Lead capacitors CLP and CLN
set lead_caps 1
set lead_size {w 4.25 l 4.25}

# Tail row from its end dummy to the axis: 8 of the 16 tail fingers and the two half tails of the
# OUTP sense pair. The other half is its swapped mirror.
set tail_half {MTAIL MTAIL MTAIL MTAO MTAIL MTAIL MTAIL MTAIL MTAR MTAIL}

# Input pair, common centroid: one entry per finger, device and gate
set pair_top    {{MINP INP} {MINN INN} {MINN INN} {MINP INP} {MINP INP} {MINN INN} {MINN INN} {MINP INP}}
set pair_bottom {{MINN INN} {MINP INP} {MINP INP} {MINN INN} {MINN INN} {MINP INP} {MINP INP} {MINN INN}}

# Source and drain of every device
set channel {
    MLP {VDD PP} MLN {VDD PN} MDIO {VDD PD} MDUM {VDD PDUM}
    MCPP {PP OUTP} MCPN {PN OUTN} MDCAS {PD CTRL} MDUMCAS {PDUM DSUM}
    MCNP {XP OUTP} MCNN {XN OUTN}
    MINP {TAIL XN} MINN {TAIL XP}
    MSAO {SAO DSUM} MSAR {SAR CTRL} MSBO {SBO DSUM} MSBR {SBR CTRL}
    MTAIL {VSS TAIL} MTAO {VSS SAO} MTAR {VSS SAR} MTBO {VSS SBO} MTBR {VSS SBR}
}
set gate {
    MLP CTRL MLN CTRL MDIO CTRL MDUM DSUM
    MCPP VB_CP MCPN VB_CP MDCAS VB_CP MDUMCAS VB_CP
    MCNP VB_CN MCNN VB_CN
    MSAO OUTP MSAR VCM_REF MSBO OUTN MSBR VCM_REF
    MTAIL VBN MTAO VBN MTAR VBN MTBO VBN MTBR VBN
}

# Drawing rules (um)
set finger_gap  0.7
set track_pitch 0.8
set track_width 0.3
set column_width 0.4
set column_pitch 1.0
set res_pitch   1.17
set res_margin  0.6

# Row sequences
proc interleave {first second count} {
    set items {}
    for {set i 0} {$i < $count} {incr i} {lappend items $first $second}
    return $items
}

# Inner device in the very middle with the outer one around it, odd counts on the axis
proc middle {inner inner_count outer outer_count} {
    set half [concat [repeat [expr {$outer_count / 2}] $outer] [repeat [expr {$inner_count / 2}] $inner]]
    set odd {}
    if {$outer_count % 2} {lappend odd $outer}
    if {$inner_count % 2} {lappend odd $inner}
    return [concat $half $odd [lreverse $half]]
}

# Devices of one half and their twins in the other
set twins {MLP MLN MCPP MCPN MCNP MCNN MINP MINN MSAO MSBO MSAR MSBR MTAO MTBO MTAR MTBR}

proc twin {device} {
    global twins
    foreach {first second} $twins {
        if {$device eq $first} {return $second}
        if {$device eq $second} {return $first}
    }
    return $device
}

# The right half mirrors the left with every device swapped for its twin, so each half meets one
# end dummy and one centre device
proc swapped {half centre} {
    return [concat DUMMY $half $centre [lmap device [lreverse $half] {twin $device}] DUMMY]
}

set load_half [interleave MLP MLN [expr {$load_fingers / 2}]]
set pcas_half [interleave MCPP MCPN [expr {$pcas_fingers / 2}]]

set load_row  [swapped $load_half [middle MDIO $diode_fingers MDUM $dummy_fingers]]
set pcas_row  [swapped $pcas_half [middle MDCAS $dcas_fingers MDUMCAS $dcas_fingers]]
set ncas_row  [concat DUMMY [repeat $ncas_fingers MCNP] [repeat $ncas_fingers MCNN] DUMMY]
set pair_row1 [concat DUMMY $pair_top DUMMY]
set pair_row2 [concat DUMMY $pair_bottom DUMMY]
set sense_row {DUMMY MSAO MSAR MSBR MSBO DUMMY}
set tail_row  [swapped $tail_half {}]

# Floorplan, top to bottom. A row names its gate side and its supply. A band lists its metal 2
# tracks from the top, and a row takes the first track of a net counted from its own side. The
# two halves of a split track (SAO|SBO) lie on one line on either side of the axis, so that twin
# nets meet the same neighbours. A resistors item gives the segment size and count, then one
# chain for each side: its device, its two ends and the prefix of its inner nets.
set stack [list \
    {rail VDD} \
    {band gate_load {VDD DSUM CTRL}} \
    [list row load pfet_01v8_lvt $load_size top VDD $load_row] \
    {band sd_load {VDD PP PN VDD PD PDUM}} \
    {tap nsubdiff} \
    {band sd_pcas {CTRL DSUM PD PDUM VDD PP OUTP OUTN PN VDD}} \
    [list row pcas pfet_01v8_lvt $pcas_size bottom VDD $pcas_row] \
    {band gate_pcas {VB_CP VDD}} \
    {tap nsubdiff} \
    {gap} \
    {tap psubdiff} \
    {band sd_ncas {VSS OUTP|OUTN XP|XN VSS}} \
    [list row ncas nfet_01v8 $ncas_size bottom VSS $ncas_row] \
    {band gate_ncas {VB_CN VSS}} \
    {tap psubdiff} \
    {band gate_pair1 {VSS INN INP VSS}} \
    [list row pair1 nfet_01v8 $pair_size top VSS $pair_row1] \
    {band sd_pair {VSS XN XP TAIL XN XP VSS}} \
    [list row pair2 nfet_01v8 $pair_size bottom VSS $pair_row2] \
    {band gate_pair2 {VSS INN INP VSS}} \
    {tap psubdiff} \
    {band gate_sense {VSS OUTP|OUTN VCM_REF VSS}} \
    [list row sense nfet_01v8 $sense_size top VSS $sense_row] \
    {band sd_sense {VSS CTRL DSUM SAR|SBR SAO|SBO}} \
    {tap psubdiff} \
    [list resistors degeneration $res_size $res_segments {RDA SAO SAR RA} {RDB SBO SBR RB}] \
    {band sd_tail {VSS SAO|SBO SAR|SBR TAIL}} \
    [list row tail nfet_01v8 $tail_size bottom VSS $tail_row] \
    {band gate_tail {VBN VSS}} \
    {rail VSS}]

# Metal 3 columns. Margin columns sit outside the ring, outermost first, and nets whose spans do
# not overlap share one. Inner columns are placed from the axis or from the end of a row.
set margin_left  {{VDD VSS} OUTP}
set margin_right {{VDD VSS} OUTN}
set inner_columns {
    CTRL axis 0
    PD   axis -1.5  PDUM axis 1.5
    DSUM axis -3    DSUM axis 3
    TAIL axis -4.5  TAIL axis 4.5
    SAR  axis -6    SBR  axis 6
    SAO  axis -7    SBO  axis 7
    PP   axis -8    PN   axis 8
    XP   pair1 -1   XN   pair1 1
    INP  pair1 -2   INN  pair1 2
}

# Ports on the edge: net, band and side; the supplies are labelled on their rails
set port_order {VDD VSS INP INN OUTP OUTN VCM_REF VBN VB_CN VB_CP}
set port_tracks {
    INP gate_pair1 left INN gate_pair1 right OUTP sd_ncas left OUTN sd_ncas right
    VCM_REF gate_sense left VBN gate_tail left VB_CN gate_ncas left VB_CP gate_pcas left
}

# Nets drawn with mirror-image spans, and static nets whose tracks reach both edges so that they
# pass the same columns of either half
set mirror_pairs {OUTP OUTN XP XN PP PN INP INN SAO SBO SAR SBR}
set symmetric_nets {VCM_REF VBN VB_CN VB_CP}

# Heights
set row_margin_gate 0.6
set row_margin_far 0.3
proc item_height {item} {
    global track_pitch row_margin_gate row_margin_far res_pitch res_margin
    switch [lindex $item 0] {
        rail {return 2.0}
        band {return [expr {[llength [lindex $item 2]] * $track_pitch + 0.2}]}
        row {return [expr {[dict get [lindex $item 3] w] + $row_margin_gate + $row_margin_far}]}
        tap {return 1.0}
        gap {return 1.6}
        resistors {return [expr {([lindex $item 3] + 2) * $res_pitch + 2 * $res_margin}]}
    }
}

# Vertical positions
stack_positions $stack

# Track of a net in a band, searched from the side of the row
proc track {band net from} {
    global band_size track_net
    set order {}
    for {set i 0} {$i < $band_size($band)} {incr i} {lappend order $i}
    if {$from eq "bottom"} {set order [lreverse $order]}
    foreach i $order {
        if {$net in [split $track_net($band,$i) |]} {return $i}
    }
    error "no track for $net in band $band"
}

# A split track (LEFT|RIGHT) carries one net left of the axis and its twin right of it
proc check_side {band i net x} {
    global track_net
    set nets [split $track_net($band,$i) |]
    if {[llength $nets] == 2 && $net ne [lindex $nets [expr {$x > 0}]]} {
        error "$net reaches the split track $band $track_net($band,$i) on the wrong side"
    }
}

# Stub from a device terminal to a track, with the via
proc stub {band net from x y_start} {
    global track_y track_points
    set x [expr {round($x * 200.0) / 200.0}]
    set i [track $band $net $from]
    check_side $band $i $net $x
    set y_track $track_y($band,$i)
    set reach [expr {$from eq "top" ? -0.26 : 0.26}]
    rect metal1 [expr {$x - 0.115}] $y_start [expr {$x + 0.115}] [expr {$y_track + $reach}]
    rect metal1 [expr {$x - 0.13}] [expr {$y_track - 0.19}] [expr {$x + 0.13}] [expr {$y_track + 0.19}]
    square via1 $x $y_track 0.26
    lappend track_points($band,$i) $x
}

# Rows
load weaktel_core -silent
set row_extent 0.0
set index 0
foreach item $stack {
    if {[lindex $item 0] ne "row"} {incr index; continue}
    lassign $item - name kind size gate_side supply fingers
    set w [dict get $size w]
    set l [dict get $size l]
    set cell [unit $kind $size $gate_side]
    set pitch [expr {$l + 0.58 + $finger_gap}]
    set count [llength $fingers]
    set edge [expr {$l / 2.0 + 0.145}]
    set shift [expr {$kind eq "nfet_01v8" ? 0.155 : 0.18}]
    set pad [expr {$kind eq "nfet_01v8" ? 0.275 : 0.32}]

    set gate_band [lindex $stack [expr {$gate_side eq "top" ? $index - 1 : $index + 1}] 1]
    set channel_band [lindex $stack [expr {$gate_side eq "top" ? $index + 1 : $index - 1}] 1]
    set toward_gate [expr {$gate_side eq "top" ? "bottom" : "top"}]
    lassign [diffusion $gate_side $top($index) $bottom($index) $w $shift $pad] diff_top diff_bottom origin_y pad_y channel_start

    for {set k 0} {$k < $count} {incr k} {
        set x [expr {($k - ($count - 1) / 2.0) * $pitch}]
        lassign [lindex $fingers $k] device gate_net
        if {$device eq "DUMMY"} {
            lassign [list $supply $supply $supply] gate_net source drain
        } else {
            if {$gate_net eq ""} {set gate_net [dict get $gate $device]}
            lassign [dict get $channel $device] source drain
        }
        place $cell $x $origin_y
        if {$x > 0} {lassign [list $drain $source] left right} else {lassign [list $source $drain] left right}
        stub $gate_band $gate_net $toward_gate $x $pad_y
        stub $channel_band $left $gate_side [expr {$x - $edge}] $channel_start
        stub $channel_band $right $gate_side [expr {$x + $edge}] $channel_start
        lappend stubs_x($name) [expr {$x - $edge}] [expr {$x + $edge}]
    }
    set row_half($name) [expr {($count - 1) / 2.0 * $pitch + $l / 2.0 + 0.29}]
    set row_middle($name) [expr {($diff_top + $diff_bottom) / 2.0}]
    set row_extent [expr {max($row_extent, $row_half($name))}]
    incr index
}

# Distances from the axis at which a stub can drop between the stubs of a row, the last one
# beyond the row's end
proc gaps {row} {
    global stubs_x
    set xs [lsort -real -unique [lmap x $stubs_x($row) {expr {abs($x)}}]]
    set found {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a >= 0.9} {lappend found [expr {round(($a + $b) * 100.0) / 200.0}]}
    }
    lappend found [expr {[lindex $xs end] + 0.6}]
    return $found
}

proc nearest_stub {row x} {
    global stubs_x
    set best ""
    foreach stub $stubs_x($row) {
        set stub [expr {abs($stub)}]
        if {$best eq "" || abs($stub - $x) < abs($best - $x)} {set best $stub}
    }
    return $best
}

proc first_gap {row from} {
    foreach x [gaps $row] {
        if {$x >= $from} {return $x}
    }
    error "no gap in row $row beyond $from um"
}

# Degeneration resistors above the tail band: on each side of the axis one chain of equal
# horizontal segments, with a dummy segment at either end. A chain starts at the inner end of the
# segment next to the band and snakes away from it. Its two ends drop into the band halfway
# between stubs of the tail row, whose VSS stubs cross the whole band.
set index 0
foreach item $stack {
    if {[lindex $item 0] ne "resistors"} {incr index; continue}
    lassign $item - name size segments first second
    set l [dict get $size l]
    set cell [resistor_unit $size]
    set band [lindex $stack [expr {$index + 1}] 1]
    set row [lindex $stack [expr {$index + 2}] 1]
    set tap_y [expr {($top([expr {$index - 1}]) + $bottom([expr {$index - 1}])) / 2.0}]

    # Metal 1 pads of a segment lie l/2 - 0.055 to l/2 + 2.05 from its centre
    set pad_centre [expr {$l / 2.0 + 0.9975}]
    set pad_half 1.0525
    for {set k 0} {$k < $segments + 2} {incr k} {
        set segment_y($k) [expr {$bottom($index) + $res_margin + ($k + 0.5) * $res_pitch}]
    }
    # An even chain ends on its inner side too. Its far end takes the gap nearest the axis and its
    # start the next gap out, so the start's metal 1 does not cross the end's drop. The bottom
    # dummy's outer drop is put on the row's stub nearest to it, a VSS source, where the two merge
    # rather than leave a gap under the metal 1 spacing.
    set start_x [first_gap $row 1.0]
    set inner [expr {round(($start_x + 0.6 + $pad_half) * 200.0) / 200.0}]
    if {$segments % 2 == 0} {
        set end_x $start_x
        set start_x [first_gap $row [expr {$end_x + 0.6}]]
        set guess [expr {$start_x + 0.6 + $pad_half + 2.0 * $pad_centre}]
        set inner [expr {[nearest_stub $row $guess] - 2.0 * $pad_centre}]
    }
    set centre [expr {$inner + $pad_centre}]
    set outer [expr {$centre + $pad_centre}]
    if {$segments % 2} {
        set end_x [first_gap $row [expr {$outer + $pad_half + 0.6}]]
    }

    foreach chain [list $first $second] sign {-1 1} {
        lassign $chain device start end middle
        for {set k 0} {$k < $segments + 2} {incr k} {
            set x [expr {$sign * $centre}]
            box [um $x] [um $segment_y($k)] [um $x] [um $segment_y($k)]
            getcell $cell 90 child 0 0 parent [um $x] [um $segment_y($k)]
        }

        # Dummies on VSS, the near one through the band and the far one to the tap
        foreach end_pad [list $inner $outer] {
            set x [expr {$sign * $end_pad}]
            stub $band VSS top $x $segment_y(0)
            rect metal1 [expr {$x - 0.3}] $segment_y([expr {$segments + 1}]) [expr {$x + 0.3}] $tap_y
        }

        # Snake. Series resistors merge in LVS, so the inner nets are labelled with the flat names
        # that extraction gives the schematic's nets (xcmfb_ra1 and so on).
        for {set k 1} {$k < $segments} {incr k} {
            set x [expr {$sign * ($k % 2 ? $outer : $inner)}]
            rect metal1 [expr {$x - 0.3}] $segment_y($k) [expr {$x + 0.3}] $segment_y([expr {$k + 1}])
            box [um [expr {$x - 0.1}]] [um [expr {$segment_y($k) - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$segment_y($k) + 0.1}]]
            label [string tolower xcmfb_$middle$k] c metal1
        }

        # Chain ends
        set x [expr {$sign * $start_x}]
        rect metal1 [expr {$sign * ($inner - $pad_half + 0.3)}] [expr {$segment_y(1) - 0.15}] [expr {$x - $sign * 0.115}] [expr {$segment_y(1) + 0.15}]
        stub $band $start top $x $segment_y(1)
        set x [expr {$sign * $end_x}]
        if {$segments % 2} {
            set pad_edge [expr {$sign * ($outer + $pad_half - 0.3)}]
            rect metal1 $pad_edge [expr {$segment_y($segments) - 0.15}] [expr {$x + $sign * 0.115}] [expr {$segment_y($segments) + 0.15}]
        } else {
            set pad_edge [expr {$sign * ($inner - $pad_half + 0.3)}]
            rect metal1 $pad_edge [expr {$segment_y($segments) - 0.15}] [expr {$x - $sign * 0.115}] [expr {$segment_y($segments) + 0.15}]
        }
        stub $band $end top $x $segment_y($segments)
    }
    set row_half($name) [expr {max($outer + $pad_half, $end_x) + 1.0}]
    set row_extent [expr {max($row_extent, $row_half($name))}]
    incr index
}

# Guard rings and wells
set ring [expr {$row_extent + 1.0}]
set column_start [expr {$ring + 1.2}]
set edge_x [expr {$column_start + ([llength $margin_left] - 1) * $column_pitch + 0.6}]

set index 0
set rail_y {}
foreach item $stack {
    set ym [expr {($top($index) + $bottom($index)) / 2.0}]
    switch [lindex $item 0] {
        rail {
            set net [lindex $item 1]
            set side [expr {$net eq "VDD" ? 1 : -1}]
            set at [list apply {{middle side u} {expr {$middle + $side * $u}}} $ym $side]
            rail_stripe $net $ring $ym $side
            rect metal2 -$edge_x [{*}$at -0.95] $edge_x [{*}$at 0.95]
            dict set rail_y $net $ym
            dict set rail_tap $net [{*}$at 0.5]
        }
        tap {
            set type [lindex $item 1]
            tap_stripe $type -$ring [expr {$ym - 0.29}] $ring [expr {$ym + 0.29}]
            lappend tap_ys($type) $ym
        }
    }
    incr index
}

# Ring sides from the rail to the last stripe of each region
foreach {type net} {nsubdiff VDD psubdiff VSS} {
    ring_sides $type $ring [concat [dict get $rail_tap $net] $tap_ys($type)]
}

# Metal 3 columns
proc band_tracks {band net} {
    global band_size track_net
    set found {}
    for {set i 0} {$i < $band_size($band)} {incr i} {
        if {$net in [split $track_net($band,$i) |]} {lappend found $i}
    }
    return $found
}

proc tracks_of {net} {
    global band_size
    set found {}
    foreach band [array names band_size] {
        foreach i [band_tracks $band $net] {lappend found [list $band $i]}
    }
    return $found
}

proc column {net x} {
    global track_y track_points rail_y column_width
    set ys {}
    foreach found [tracks_of $net] {
        lassign $found band i
        lappend track_points($band,$i) $x
        lappend ys $track_y($band,$i)
    }
    if {[dict exists $rail_y $net]} {lappend ys [dict get $rail_y $net]}
    if {[llength $ys] < 2} {error "column for $net joins [llength $ys] tracks"}
    foreach y $ys {square via2 $x $y 0.28}
    set half [expr {$column_width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] [expr {$x + $half}] [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
}

foreach {side sign} {left -1 right 1} {
    set c [llength [set margin_$side]]
    foreach nets [set margin_$side] {
        incr c -1
        foreach net $nets {column $net [expr {$sign * ($column_start + $c * $column_pitch)}]}
    }
}
foreach {net anchor offset} $inner_columns {
    if {$anchor eq "axis"} {
        column $net $offset
    } else {
        column $net [expr {$offset < 0 ? $offset - $row_half($anchor) : $offset + $row_half($anchor)}]
    }
}

# Lead capacitors beside the sense row, top plate on CTRL and bottom plate on the output, so the
# bottom plate's larger stray capacitance lands on the output. Each sits within the height of the
# sense row, so no track passes under it. The bottom plate is reached by a metal 3 strap from the
# output track, the top plate by a metal 4 L from an island of metal 3 on the CTRL track.
if {$lead_caps} {
    set w [dict get $lead_size w]
    set l [dict get $lead_size l]
    box 0um -300um 0um -300um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 scratch w $w l $l
    select cell scratch
    set cap_cell [lindex [lindex [what -list] 2] 0 1]
    delete
    set centre [expr {$row_half(sense) + 1.5 + $w / 2.0 + 0.93}]
    set y_middle $row_middle(sense)
    set ctrl_track [track sd_sense CTRL top]
    set y_ctrl $track_y(sd_sense,$ctrl_track)
    foreach {net sign orientation} {OUTP -1 {} OUTN 1 h} {
        set x [expr {$sign * $centre}]
        box [um $x] [um $y_middle] [um $x] [um $y_middle]
        getcell $cap_cell {*}$orientation child 0 0 parent [um $x] [um $y_middle]

        set i [track gate_sense $net bottom]
        set y_out $track_y(gate_sense,$i)
        set via_x [expr {$x - $sign * ($w / 2.0 - 0.15)}]
        square via2 $via_x $y_out 0.28
        rect metal3 [expr {$via_x - 0.2}] [expr {$y_out + 0.2}] [expr {$via_x + 0.2}] $y_middle
        lappend track_points(gate_sense,$i) $via_x

        set island [expr {$x + $sign * ($w / 2.0 + 2.8)}]
        rect metal3 [expr {$island - 0.3}] [expr {$y_ctrl - 0.3}] [expr {$island + 0.3}] [expr {$y_ctrl + 0.9}]
        square via2 $island $y_ctrl 0.28
        square via3 $island [expr {$y_ctrl + 0.6}] 0.4
        rect metal4 [expr {$island - 0.3}] [expr {$y_ctrl + 0.3}] [expr {$island + 0.3}] [expr {$y_middle + 0.3}]
        rect metal4 $island [expr {$y_middle - 0.3}] [expr {$x + $sign * $w / 2.0}] [expr {$y_middle + 0.3}]
        lappend track_points(sd_sense,$ctrl_track) $island
    }
}

# Ports on the tracks, extended to the edge
foreach {net band side} $port_tracks {
    set i [track $band $net top]
    set sign [expr {$side eq "left" ? -1 : 1}]
    lappend track_points($band,$i) [expr {$sign * ($edge_x - 0.3)}]
    set port_at($net) [list [expr {$sign * ($edge_x - 0.15)}] $track_y($band,$i) metal2]
}
foreach net {VDD VSS} {
    set port_at($net) [list [expr {-$edge_x + 0.15}] [dict get $rail_y $net] metal2]
}

# Mirror-image spans, the n-th track of one side against the n-th of the other in each band
foreach {positive negative} $mirror_pairs {
    foreach band [array names band_size] {
        foreach i [band_tracks $band $positive] j [band_tracks $band $negative] {
            if {$i eq "" || $j eq "" || $i == $j} continue
            set a [expr {[tcl::mathfunc::min {*}$track_points($band,$i)]}]
            set b [expr {[tcl::mathfunc::max {*}$track_points($band,$i)]}]
            set c [expr {[tcl::mathfunc::min {*}$track_points($band,$j)]}]
            set d [expr {[tcl::mathfunc::max {*}$track_points($band,$j)]}]
            set low [expr {min($a, -$d)}]
            set high [expr {max($b, -$c)}]
            lappend track_points($band,$i) $low $high
            lappend track_points($band,$j) [expr {-$high}] [expr {-$low}]
        }
    }
}

foreach net $symmetric_nets {
    foreach found [tracks_of $net] {
        set key [join $found ,]
        set reach [expr {max(-[tcl::mathfunc::min {*}$track_points($key)], [tcl::mathfunc::max {*}$track_points($key)])}]
        lappend track_points($key) -$reach $reach
    }
}

# Metal 2 tracks
set half [expr {$track_width / 2.0}]
foreach key [array names track_points] {
    if {$track_points($key) eq ""} {error "track $key ($track_net($key)) is not used"}
    set low [expr {[tcl::mathfunc::min {*}$track_points($key)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$track_points($key)] + 0.3}]
    if {[string first | $track_net($key)] < 0} {
        rect metal2 $low [expr {$track_y($key) - $half}] $high [expr {$track_y($key) + $half}]
        continue
    }

    # Split track, both pieces as one mirror-image span
    set left [lmap x $track_points($key) {expr {$x < 0 ? $x : -$x}}]
    set low [expr {[tcl::mathfunc::min {*}$left] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$left] + 0.3}]
    if {$high > -0.15} {error "the pieces of split track $key ($track_net($key)) meet at the axis"}
    foreach sign {-1 1} {
        rect metal2 [expr {$sign * $low}] [expr {$track_y($key) - $half}] [expr {$sign * $high}] [expr {$track_y($key) + $half}]
    }
}

# Labels
set n 1
foreach net $port_order {
    lassign $port_at($net) x y layer
    port_label $net $layer $x $y $n
    incr n
}

# Output
select top cell
set width [expr {2 * $edge_x}]
puts "weaktel_core: [format %.2f $width] um wide, [format %.2f [expr {-$bottom([expr {[llength $stack] - 1}])}]] um tall"
writeall force
gds write weaktel_core.gds
quit -noprompt
