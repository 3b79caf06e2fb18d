# DEVICE SIZES
# one line a schematic device of spice/core.spice: total w, l and finger count
set sizes {
    XMPD  pmos 10   0.5  10
    XMPM  pmos 8    0.5  8
    XMND  nmos 4    0.5  4
    XMSC  nmos 0.15 3.5  1
    XMEN1 nmos 0.5  0.13 1
    XMEP1 pmos 1    0.13 1
    XMEN2 nmos 0.5  0.13 1
    XMEP2 pmos 1    0.13 1
    XMPS  pmos 14   0.5  14
    XMPE  pmos 4    0.13 1
    XMPW  pmos 2.5  0.13 1
    XMPA  pmos 2.5  0.13 1
    XMNW  nmos 3    0.13 1
    XMNE  nmos 4    0.13 1
    XMNS  nmos 8    0.5  8
    XMH   pmos 0.3  0.13 1
    XML   nmos 0.3  0.13 1
    XMN1  nmos 0.5  0.26 1
    XMP1  pmos 0.75 0.26 1
    XMN2  nmos 1    0.13 1
    XMP2  pmos 2    0.13 1
}

# CONNECTIONS
# stage  in_n  in_p  out
set ring {
    0 n4 n2 n0
    1 n0 n3 n1
    2 n1 n4 n2
    3 n2 n0 n3
    4 n3 n1 n4
}

# stage  gate_p  gate_n
set holds {
    0 enbuf vss
    1 enbuf vss
    2 vdd   enb
    3 enbuf vss
    4 vdd   enb
}

# stage  output
set buffers {
    0 ph0
    1 ph3
    2 ph1
    3 ph4
    4 ph2
}

# Stage columns are interleaved in the order 0 3 1 4 2. The ring band spans all five
# columns, so every node's track has the same length whatever the order.
set order {0 3 1 4 2}

set ports {ictl en ph0 ph1 ph2 ph3 ph4 vdd vss}

# RULES AND PITCHES
set grid 0.005
set device_gap 0.26
set tap_clearance 0.6
set track_pitch 0.5
set ring_pitch 2.0
set power_width 0.6
set power_pitch 0.9
set part_gap 0.9
set row_margin 0.5
set trunk_pitch 0.5
set power_trunk 1.2

# Below 0.6 um the generator puts the gate contact too close to the S/D contacts (M1.b,
# M2.b) and leaves S/D metal under the M1.d area, so the gate contact is moved up and the
# S/D metal is lengthened.
set narrow_width 0.6
set narrow_lift 0.15

# The gate contact metal of a long gate runs its whole length, to within 0.07 um of the
# S/D metal in x, so a narrow device with l over 1 um lifts it a further 0.05 um (M1.b).
set long_gate 1.0
set long_lift 0.05

proc gate_lift {width length} {
    global narrow_width narrow_lift long_gate long_lift
    if {$width >= $narrow_width} {
        return 0
    }
    return [expr {$narrow_lift + ($length > $long_gate ? $long_lift : 0)}]
}

# HELPERS

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc size_of {name} {
    global sizes
    foreach {device type width length fingers} $sizes {
        if {$device eq $name} {
            if {$fingers < 1 || $fingers != int($fingers)} {
                error "$name: finger count $fingers is not a whole number"
            }
            return [list $type [expr {double($width) / $fingers}] $length $fingers]
        }
    }
    error "$name: no size in the table"
}

# Geometry of the kit's generator: strip k of S/D contacts lies at x0 + k * pitch, gate k
# halfway between, and the diffusion starts 0.18 um (NMOS) or 0.31 um (PMOS, well margin)
# above the cell origin.
proc device_shape {type width length fingers} {
    set pitch [expr {$length + 0.38}]
    if {$type eq "pmos"} {
        set margin 0.31
        set first 0.46
    } else {
        set margin 0.18
        set first 0.15
    }
    set diffusion_top [expr {$margin + $width}]
    set height [expr {$diffusion_top + 0.37 + [gate_lift $width $length]}]
    return [list $pitch $first $margin $diffusion_top $height]
}

# ROWS
# A row item is a device, an array of mirror fingers or a tap. Every S/D strip gets a stub
# into the channel on one side of its row and every gate a stub into the channel on the
# other side, with the gates above unless the row is drawn with its gate contacts below.

set rows {}
array set row_items {}
array set row_type {}
array set row_cursor {}
array set row_flipped {}

proc new_row {name type {flipped 0}} {
    global rows row_items row_type row_cursor row_flipped
    lappend rows $name
    set row_items($name) {}
    set row_type($name) $type
    set row_flipped($name) $flipped
    set row_cursor($name) 0.0
}

proc advance {row x} {
    global row_cursor
    set row_cursor($row) $x
}

# strips and gates are lists of nets, fingers + 1 and fingers long
proc place_fingers {row instance type width length strips gates} {
    global row_items row_cursor device_gap
    set fingers [llength $gates]
    lassign [device_shape $type $width $length $fingers] pitch first margin diffusion_top height
    set x $row_cursor($row)
    set origin [expr {$type eq "pmos" ? $x - 0.31 : $x}]
    set span [expr {0.51 + ($fingers - 1) * $pitch + $length - 0.13 + 0.30}]
    lappend row_items($row) [list device $instance $type $width $length $fingers $origin $strips $gates]
    set row_cursor($row) [expr {$x + $span + $device_gap}]
}

proc place_device {row name instance drain gate source} {
    lassign [size_of $name] type width length fingers
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $drain : $source}]
    }
    place_fingers $row $instance $type $width $length $strips [lrepeat $fingers $gate]
}

proc place_tap {row net} {
    global row_items row_cursor tap_clearance
    set x [expr {$row_cursor($row) + $tap_clearance}]
    lappend row_items($row) [list tap $net $x]
    set row_cursor($row) [expr {$x + $tap_clearance + 0.15}]
}

# MIRROR ARRAYS
# Drain strips of the devices of one tile are interleaved in a sequence that reads the
# same from both ends, then cut into rows. Each piece is one finger array with a dummy
# finger at either end, sources on the rail between the drains. The dummies have every
# terminal on the rail, so LVS drops them. A device named in spares may have an odd count,
# and its last finger is then placed by the caller.
proc mirror_sequence {devices {spares {}}} {
    set names {}
    set halves {}
    set odd {}
    foreach {name net} $devices {
        lassign [size_of $name] type width length fingers
        if {$name in $spares} {
            set fingers [expr {$fingers - $fingers % 2}]
        } elseif {$fingers % 2} {
            error "$name: mirror devices need an even finger count, not $fingers"
        }
        set strips [expr {$fingers / 2}]
        lappend halves [expr {$strips / 2}]
        if {$strips % 2} {
            lappend odd $net
        }
        lappend names $net
    }
    set first {}
    set left 1
    while {$left} {
        set left 0
        foreach net $names count_index [lsearch -all $names *] {
            set count [lindex $halves $count_index]
            if {$count > 0} {
                lappend first $net
                lset halves $count_index [expr {$count - 1}]
                set left 1
            }
        }
    }
    return [concat $first $odd [lreverse $first]]
}

proc place_array {row drains gate rail type width length} {
    set strips [list $rail $rail]
    foreach drain $drains {
        lappend strips $drain $rail
    }
    lappend strips $rail
    set fingers [expr {[llength $strips] - 1}]
    set gates [concat [list $rail] [lrepeat [expr {$fingers - 2}] $gate] [list $rail]]
    place_fingers $row "array" $type $width $length $strips $gates
}


# BUILD THE ROWS
# Every stage is one column tile: its starving NMOS in the bottom row, the NMOS switches,
# hold and buffer devices above it, the PMOS ones above the ring band, then the starving
# PMOS in two rows. Every tile is drawn alike, and the diode tile sits in the same rows at
# the left end. The PMOS switch row is drawn with its gate contacts below, so both switch
# rows turn their gates to the band, and the starving NMOS row with its gate contacts
# below, so its drains face the enable device above it.
set left_edge 7.5
set stage_rows {mirror_n switch_n switch_p mirror_p1 mirror_p2}
set band_owner {switch_n up}
set band_guest {switch_p down}
set ring_split 4.95

new_row mirror_n nmos 1
new_row switch_n nmos
new_row switch_p pmos 1
new_row mirror_p1 pmos
new_row mirror_p2 pmos

foreach row $rows {
    advance $row $left_edge
}

proc split_even {items parts} {
    set pieces {}
    set count [llength $items]
    set first 0
    for {set part 1} {$part <= $parts} {incr part} {
        set last [expr {($count * $part + $parts - 1) / $parts - 1}]
        lappend pieces [lrange $items $first $last]
        set first [expr {$last + 1}]
    }
    return $pieces
}

proc align {row_list gap} {
    global row_cursor
    set x 0.0
    foreach row $row_list {
        set x [expr {max($x, $row_cursor($row))}]
    }
    set x [expr {$x + $gap}]
    foreach row $row_list {
        advance $row $x
    }
    return $x
}

proc place_taps {row_list} {
    global row_type
    foreach row $row_list {
        place_tap $row [expr {$row_type($row) eq "pmos" ? "vdd" : "vss"}]
    }
}

lassign [size_of XMND] type unit_n length_n
lassign [size_of XMPD] type unit_p length_p

# diode column, with the enable inverters in its switch rows
place_taps $stage_rows
place_array mirror_n [mirror_sequence {XMND vbn}] vbn vss nmos $unit_n $length_n
place_device mirror_n XMSC xd_xmsc ictl vdd vss
foreach row {mirror_p1 mirror_p2} piece [split_even [mirror_sequence {XMPD ictl XMPM vbn} XMPD] 2] {
    place_array $row $piece ictl vdd pmos $unit_p $length_p
}

# An odd diode count leaves one finger over. It goes at the end of the shorter array row,
# so the diode column keeps its width.
if {[lindex [size_of XMPD] 3] % 2} {
    place_fingers mirror_p2 xd_xmpd pmos $unit_p $length_p {vdd ictl} ictl
}
place_device switch_n XMEN1 xmen1 enb en vss
place_device switch_p XMEP1 xmep1 enb en vdd
place_device switch_n XMEN2 xmen2 enbuf enb vss
place_device switch_p XMEP2 xmep2 enbuf enb vdd

# stage columns
# The switch rows tie the substrate and the well in every column, so the mirror rows are
# tied only at their ends and keep one pitch from tile to tile.
array set column_x {}
foreach stage $order {
    set start [align $stage_rows 0.3]
    set column_x($stage) $start
    lassign [lrange [lsearch -inline -index 0 [lmap {a b c d} $ring {list $a $b $c $d}] $stage] 1 3] in_n in_p out
    lassign [lrange [lsearch -inline -index 0 [lmap {a b c} $holds {list $a $b $c}] $stage] 1 2] gate_p gate_n
    set phase [lindex [lsearch -inline -index 0 [lmap {a b} $buffers {list $a $b}] $stage] 1]

    place_taps {switch_n switch_p}
    place_array mirror_n [mirror_sequence [list XMNS sn$stage]] vbn vss nmos $unit_n $length_n
    foreach row {mirror_p1 mirror_p2} piece [split_even [mirror_sequence [list XMPS sp$stage]] 2] {
        place_array $row $piece ictl vdd pmos $unit_p $length_p
    }

    # The ring devices of the NMOS row sit at the left of the tile and those of the PMOS
    # row at the right, so that no two ring risers run side by side. The enable NMOS is
    # turned to put its ne strip on the switch side.
    place_device switch_n XMN1 xb${stage}_xmn1 mid$stage $out vss
    place_device switch_n XMNW x${stage}_xmnw $out $in_n ne$stage
    place_device switch_n XML xh${stage}_xml $out $gate_n vss
    place_device switch_n XMNE x${stage}_xmne sn$stage enbuf ne$stage
    place_device switch_n XMN2 xb${stage}_xmn2 $phase mid$stage vss

    place_device switch_p XMP2 xb${stage}_xmp2 $phase mid$stage vdd
    place_device switch_p XMPE x${stage}_xmpe se$stage enb sp$stage
    advance switch_p [expr {max($row_cursor(switch_p), $start + $ring_split)}]
    place_device switch_p XMPW x${stage}_xmpw $out $in_p se$stage
    place_device switch_p XMPA x${stage}_xmpa $out $in_n se$stage
    place_device switch_p XMH xh${stage}_xmh $out $gate_p vdd
    place_device switch_p XMP1 xb${stage}_xmp1 mid$stage $out vdd
}
set columns_end [align $stage_rows 0.0]
set band_low [expr {$column_x([lindex $order 0]) - 0.2}]
set band_high $columns_end
place_taps $stage_rows

set right_edge 0.0
foreach row $rows {
    set right_edge [expr {max($right_edge, $row_cursor($row))}]
}

# TRUNKS
# Metal4 columns join a net's tracks in different channels. Every trunk has its own x.
array set trunk_x {}
array set trunk_width {}
set x 0.8
foreach net {vss vdd} {
    set trunk_x($net) [expr {$x + $power_trunk / 2}]
    set trunk_width($net) $power_trunk
    set x [expr {$x + $power_trunk + 0.5}]
}
foreach net {ictl vbn en enb enbuf} {
    set trunk_x($net) [expr {$x + 0.1}]
    set trunk_width($net) 0.2
    set x [expr {$x + $trunk_pitch}]
}
if {$x > $left_edge - 0.5} {
    error "left trunks reach the first row item"
}
set x [expr {$right_edge + 1.0}]
foreach net {vdd_right vss_right} {
    set x [expr {$x + $power_trunk / 2}]
    set trunk_x($net) $x
    set trunk_width($net) $power_trunk
    set x [expr {$x + $power_trunk / 2 + 0.5}]
}

# PINS
# pin: x, y above the row base, net, and the side of its channel, up or down
array set row_pins {}
array set row_height {}
foreach row $rows {
    set pins {}
    set height 1.0
    foreach item $row_items($row) {
        if {[lindex $item 0] eq "tap"} {
            lassign $item kind net x
            lappend pins [list $x 0.75 $net down]
            continue
        }
        lassign $item kind instance type width length fingers origin strips gates
        lassign [device_shape $type $width $length $fingers] pitch first margin diffusion_top device_height
        set middle [expr {($margin + $diffusion_top) / 2}]
        set strip_side down
        set gate_side up
        set gate_y [expr {$device_height - 0.15}]
        if {$row_flipped($row)} {
            # gate contacts below: the generator moves the diffusion up by 0.06 um, and a
            # narrow device by its gate contact lift as well
            set middle [expr {$middle + 0.06 + [gate_lift $width $length]}]
            set strip_side up
            set gate_side down
            set gate_y 0.15
        }
        # An array's rail strips are joined by a Metal3 strap over the fingers, and only the
        # outer two reach the rail track, so no rail stub runs between the drain stubs.
        set rail [expr {$instance eq "array" ? [lindex $strips 0] : ""}]
        for {set k 0} {$k <= $fingers} {incr k} {
            set net [lindex $strips $k]
            set x [expr {$origin + $first + $k * $pitch}]
            if {$net eq $rail} {
                lappend pins [list $x $middle $net strap]
                if {$k > 0 && $k < $fingers} continue
            }
            lappend pins [list $x $middle $net $strip_side]
        }
        for {set k 0} {$k < $fingers} {incr k} {
            set gate_x [expr {$origin + $first + ($k + 0.5) * $pitch}]
            lappend pins [list $gate_x $gate_y [lindex $gates $k] $gate_side]
        }
        set height [expr {max($height, $device_height)}]
    }
    set row_pins($row) $pins
    set row_height($row) $height
}

# STAGE TRUNKS
# The buffer's trunks cross the band, so they keep clear of the tile's ring risers.
set ring_nets {n0 n1 n2 n3 n4}
set riser_x {}
foreach row {switch_n switch_p} {
    foreach pin $row_pins($row) {
        lassign $pin x y net direction
        if {$net in $ring_nets} {
            lappend riser_x $x
        }
    }
}

proc clear_of_risers {x} {
    global riser_x
    foreach riser $riser_x {
        if {abs($x - $riser) < 0.9} {
            return 0
        }
    }
    return 1
}

foreach stage $order {
    set x [expr {$column_x($stage) + 0.2}]
    set phase [lindex [lsearch -inline -index 0 [lmap {a b} $buffers {list $a $b}] $stage] 1]
    set out [lindex [lsearch -inline -index 0 [lmap {a b c d} $ring {list $a $b $c $d}] $stage] 3]
    foreach net [list $phase mid$stage] {
        while {![clear_of_risers $x]} {
            set x [expr {$x + 0.05}]
        }
        set trunk_x($net) $x
        set trunk_width($net) 0.2
        set x [expr {$x + $trunk_pitch}]
    }

    # the starving nodes stay clear of the band, so their trunks rise from the enable
    # devices' own strips
    foreach {net row} [list sp$stage switch_p sn$stage switch_n] {
        set trunk_x($net) [lindex [lsearch -inline -index 2 $row_pins($row) $net] 0]
        set trunk_width($net) 0.2
    }
}

# CHANNEL PARTS
# The part below a row takes the stubs that leave it downward, the part above the rest.
set power_nets {vdd vss}
array set part_nets {}
foreach row $rows {
    foreach direction {down up} {
        set spans [dict create]
        foreach pin $row_pins($row) {
            lassign $pin x y net dir
            if {$dir ne $direction} continue
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        set part_nets($row,$direction) $spans
    }
}

# nets seen in more than one part, and every port, get a trunk
array set part_count {}
foreach key [array names part_nets] {
    foreach net [dict keys $part_nets($key)] {
        incr part_count($net)
    }
}
proc needs_trunk {net} {
    global part_count ports ring_nets
    if {$net in $ring_nets} {
        return 0
    }
    return [expr {$part_count($net) > 1 || $net in $ports}]
}
foreach net [array names part_count] {
    if {[needs_trunk $net] && ![info exists trunk_x($net)]} {
        error "$net spans several channels and has no trunk"
    }
}

# TRACKS
# Ring nodes take no channel track. Other nets share tracks where their spans leave room.
proc power_span {net} {
    global trunk_x
    return [list $trunk_x($net) $trunk_x(${net}_right)]
}

proc pack_tracks {entries} {
    set packed {}
    foreach entry [lsort -real -index 1 $entries] {
        lassign $entry net low high
        set placed 0
        for {set t 0} {$t < [llength $packed]} {incr t} {
            set last [lindex $packed $t end 2]
            if {$low > $last + 1.0} {
                lset packed $t [concat [lindex $packed $t] [list $entry]]
                set placed 1
                break
            }
        }
        if {!$placed} {
            lappend packed [list $entry]
        }
    }
    return $packed
}

proc assign_tracks {spans row direction} {
    global ring_nets power_nets trunk_x
    set power {}
    set other {}
    dict for {net span} $spans {
        if {$net in $ring_nets} continue
        lassign $span low high
        if {[info exists trunk_x($net)] && [needs_trunk $net]} {
            set low [expr {min($low, $trunk_x($net))}]
            set high [expr {max($high, $trunk_x($net))}]
        }
        if {$net in $power_nets} {
            lappend power [list $net {*}[power_span $net]]
        } else {
            lappend other [list $net $low $high]
        }
    }
    set tracks {}
    foreach track [pack_tracks $other] {
        lappend tracks [list signal $track]
    }
    foreach entry $power {
        lappend tracks [list power [list $entry]]
    }
    return $tracks
}

# HEIGHTS
# Stack from the bottom: down part of a row, the row, its up part, then the next row's
# down part. Track lists run from the row outward.
proc pitch_of {kind} {
    global track_pitch power_pitch
    return [dict get [dict create power $power_pitch signal $track_pitch] $kind]
}

proc part_height {tracks} {
    set height 0.0
    foreach track $tracks {
        set height [expr {$height + [pitch_of [lindex $track 0]]}]
    }
    return $height
}

array set part_tracks {}
foreach row $rows {
    foreach direction {down up} {
        set part_tracks($row,$direction) [assign_tracks $part_nets($row,$direction) $row $direction]
    }
}

array set row_base {}
array set track_y {}
set y 0.5
foreach row $rows {
    # down part: the first track is the closest to the row, so it is drawn last
    set tracks $part_tracks($row,down)
    set top [expr {$y + [part_height $tracks]}]
    set ty $top
    set placed {}
    foreach track $tracks {
        set step [pitch_of [lindex $track 0]]
        set ty [expr {$ty - $step}]
        lappend placed [list [expr {$ty + $step / 2}] {*}$track]
    }
    set track_y($row,down) $placed
    set row_base($row) [expr {$top + $row_margin}]
    set y [expr {$row_base($row) + $row_height($row) + $row_margin}]
    set tracks $part_tracks($row,up)
    set placed {}
    foreach track $tracks {
        set step [pitch_of [lindex $track 0]]
        lappend placed [list [expr {$y + $step / 2}] {*}$track]
        set y [expr {$y + $step}]
    }
    set track_y($row,up) $placed
    set y [expr {$y + $part_gap}]
}

# RING BAND
# The ring tracks run on Metal5 over the gap between the switch rows, clear of the
# substrate, in an order that puts nodes switching together side by side.
set band_order {n0 n2 n4 n1 n3}
set band_middle [expr {($row_base(switch_n) + $row_height(switch_n) + $row_base(switch_p)) / 2}]
array set band_y {}
foreach net $band_order index [lsearch -all $band_order *] {
    set band_y($net) [expr {$band_middle + ($index - 2) * $ring_pitch}]
}

# DRAW
load core -force
select top cell
erase *

# devices
set index 0
foreach row $rows {
    foreach item $row_items($row) {
        if {[lindex $item 0] eq "tap"} {
            lassign $item kind net x
            set base $row_base($row)
            box [snap [expr {$x - 0.08}]]um [snap [expr {$base + 0.2}]]um \
                [snap [expr {$x + 0.08}]]um [snap [expr {$base + 1.0}]]um
            if {$row_type($row) eq "pmos"} {
                paint nsc
                box grow c 0.07um
                paint nsd
            } else {
                sg13g2::subconn_draw
            }
            rect m1 [expr {$x - 0.105}] [expr {$base + 0.45}] [expr {$x + 0.105}] [expr {$base + 0.75}]
            rect via1 [expr {$x - 0.1}] [expr {$base + 0.5}] [expr {$x + 0.1}] [expr {$base + 0.7}]
            continue
        }
        lassign $item kind instance type width length fingers origin strips gates
        if {$instance eq "array"} {
            set instance "array$index"
            incr index
        }
        box [snap $origin]um [snap $row_base($row)]um [snap $origin]um [snap $row_base($row)]um
        set parameters [dict merge [sg13g2::sg13_lv_${type}_defaults] \
            [list w $width l $length nf $fingers topc [expr {!$row_flipped($row)}] botc $row_flipped($row)]]
        if {$width < $narrow_width} {
            dict set parameters gate_to_polycont [expr {0.22 + [gate_lift $width $length]}]
        }
        # fingers of one gate net share their contact metal, which at l = 0.13 um would
        # otherwise break M1.b between neighbouring gate contacts
        if {$fingers > 1 && [llength [lsort -unique $gates]] == 1} {
            dict set parameters conn_gates 1
        }
        magic::gencell sg13g2::sg13_lv_$type $instance {*}$parameters
        if {$width < $narrow_width} {
            lassign [device_shape $type $width $length $fingers] pitch first margin
            for {set k 0} {$k <= $fingers} {incr k} {
                set x [expr {$origin + $first + $k * $pitch}]
                set y [expr {$row_base($row) + $margin}]
                if {$row_flipped($row)} {
                    set y [expr {$y + 0.06 + [gate_lift $width $length]}]
                    rect m1 [expr {$x - 0.15}] [expr {$y + 0.045}] [expr {$x + 0.15}] [expr {$y + 0.405}]
                } else {
                    rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.255}]
                }
            }
        }
    }
}

# well over every PMOS row
set low_p $row_base(switch_p)
set high_p [expr {$row_base(mirror_p2) + $row_height(mirror_p2)}]
rect nwell [expr {$left_edge - 0.6}] [expr {$low_p - 0.6}] [expr {$right_edge + 0.3}] [expr {$high_p + 0.6}]

# stubs and vias
proc track_of {row direction net} {
    global track_y
    foreach entry $track_y($row,$direction) {
        set y [lindex $entry 0]
        foreach segment [lindex $entry 2] {
            if {[lindex $segment 0] eq $net} {
                return [list $y [lindex $entry 1]]
            }
        }
    }
    error "$net has no track below or above $row"
}

# A ring gate climbs to Metal5 where it leaves its row. The Metal3 pad reaches back over
# the device, because the first channel track lies just beyond the row (M3.d).
proc ring_stack {x pin_y direction ty} {
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set vy [expr {$pin_y + $sign * 0.1}]
    set outer [expr {$vy + $sign * 0.15}]
    set inner [expr {$vy - $sign * 0.65}]
    set reach [expr {$pin_y + $sign * 0.75}]
    rect m2 [expr {$x - 0.1}] [expr {min($pin_y, $reach)}] [expr {$x + 0.1}] [expr {max($pin_y, $reach)}]
    rect via2 [expr {$x - 0.1}] [expr {$vy - 0.1}] [expr {$x + 0.1}] [expr {$vy + 0.1}]
    rect m3 [expr {$x - 0.1}] [expr {min($inner, $outer)}] [expr {$x + 0.1}] [expr {max($inner, $outer)}]
    return [riser $x $vy $ty]
}

proc riser {x from ty} {
    rect via3 [expr {$x - 0.1}] [expr {$from - 0.1}] [expr {$x + 0.1}] [expr {$from + 0.1}]
    set low [expr {min($from, $ty) - 0.15}]
    set high [expr {max($from, $ty) + 0.15}]
    if {$high - $low < 0.8} {
        set high [expr {$low + 0.8}]
    }
    rect m4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
    rect via4 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    return [list $x $low $high]
}

set risers {}
array set ring_drains {}
array set rail_straps {}
foreach row $rows {
    foreach pin $row_pins($row) {
        lassign $pin x y net direction
        set pin_y [expr {$row_base($row) + $y}]
        if {$net in $ring_nets && [list $row $direction] in [list $band_owner $band_guest]} {
            lappend risers [list $net {*}[ring_stack $x $pin_y $direction $band_y($net)]]
            continue
        }
        if {$net in $ring_nets} {
            lappend ring_drains($row,$net) [list $x $pin_y]
            continue
        }
        if {$direction eq "strap"} {
            lappend rail_straps($row,$net,$pin_y) $x
            rect m2 [expr {$x - 0.1}] [expr {$pin_y - 0.375}] [expr {$x + 0.1}] [expr {$pin_y + 0.375}]
            rect via2 [expr {$x - 0.1}] [expr {$pin_y - 0.1}] [expr {$x + 0.1}] [expr {$pin_y + 0.1}]
            continue
        }
        lassign [track_of $row $direction $net] ty kind
        set end $ty
        if {$direction eq "down"} {
            rect m2 [expr {$x - 0.1}] [expr {$end - 0.15}] [expr {$x + 0.1}] $pin_y
        } else {
            rect m2 [expr {$x - 0.1}] $pin_y [expr {$x + 0.1}] [expr {$end + 0.15}]
        }
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }
}

# rail straps
foreach key [array names rail_straps] {
    lassign [split $key ,] row net y
    set xs [lsort -real $rail_straps($key)]
    rect m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.1}]
}

# A stage's ring drains in one row are joined by a Metal3 strap over its devices, at the
# strip middle farthest from the gate contacts, and the last of them climbs to the band.
foreach key [lsort [array names ring_drains]] {
    lassign [split $key ,] row net
    set pins [lsort -real -index 0 $ring_drains($key)]
    set heights [lmap pin $pins {lindex $pin 1}]
    set strap_y [expr {$row_flipped($row) ? [tcl::mathfunc::max {*}$heights] : [tcl::mathfunc::min {*}$heights]}]
    # every Metal2 piece is at least 0.75 um long (M2.d), grown away from the gates
    set away [expr {$row_flipped($row) ? 1 : -1}]
    foreach pin $pins {
        lassign $pin x pin_y
        set low [expr {min($pin_y, $strap_y) - 0.15}]
        set high [expr {max($pin_y, $strap_y) + 0.15}]
        if {$high - $low < 0.75} {
            if {$away > 0} {
                set high [expr {$low + 0.75}]
            } else {
                set low [expr {$high - 0.75}]
            }
        }
        rect m2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        rect via2 [expr {$x - 0.1}] [expr {$strap_y - 0.1}] [expr {$x + 0.1}] [expr {$strap_y + 0.1}]
    }
    set first [lindex $pins 0 0]
    set last [lindex $pins end 0]
    set short [expr {max(0, (0.5 - ($last - $first)) / 2)}]
    rect m3 [expr {$first - 0.15 - $short}] [expr {$strap_y - 0.1}] [expr {$last + 0.15 + $short}] [expr {$strap_y + 0.1}]
    lappend risers [list $net {*}[riser $last $strap_y $band_y($net)]]
}

# tracks, with their span widened to every stub
array set trunk_low {}
array set trunk_high {}
proc note_trunk {net y} {
    global trunk_low trunk_high
    if {![info exists trunk_low($net)]} {
        set trunk_low($net) $y
        set trunk_high($net) $y
    }
    set trunk_low($net) [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

foreach row $rows {
    foreach direction {down up} {
        foreach entry $track_y($row,$direction) {
            lassign $entry y kind segments
            set half [expr {$kind eq "power" ? $power_width / 2 : 0.1}]
            foreach segment $segments {
                lassign $segment net low high
                foreach pin $row_pins($row) {
                    lassign $pin x pin_y pin_net pin_direction
                    if {$pin_net eq $net && $pin_direction eq $direction} {
                        set low [expr {min($low, $x)}]
                        set high [expr {max($high, $x)}]
                    }
                }
                # M3.d: a short track is drawn at least 0.8 um long
                set short [expr {max(0, (0.5 - ($high - $low)) / 2)}]
                set low [expr {$low - $short}]
                set high [expr {$high + $short}]
                rect m3 [expr {$low - 0.15}] [expr {$y - $half}] [expr {$high + 0.15}] [expr {$y + $half}]
                if {$net in $power_nets && $kind ne "signal"} {
                    foreach side [list $net ${net}_right] {
                        set tx $trunk_x($side)
                        rect via3 [expr {$tx - 0.1}] [expr {$y - 0.1}] [expr {$tx + 0.1}] [expr {$y + 0.1}]
                        note_trunk $side $y
                    }
                } elseif {[needs_trunk $net]} {
                    set tx $trunk_x($net)
                    rect via3 [expr {$tx - 0.1}] [expr {$y - 0.1}] [expr {$tx + 0.1}] [expr {$y + 0.1}]
                    note_trunk $net $y
                }
            }
        }
    }
}

# band tracks, labelled at their right end
foreach net $band_order {
    set y $band_y($net)
    rect m5 [expr {$band_low - 0.15}] [expr {$y - 0.1}] [expr {$band_high + 0.15}] [expr {$y + 0.1}]
    box [snap [expr {$band_high - 0.25}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$band_high + 0.15}]]um [snap [expr {$y + 0.1}]]um
    label $net e m5
}

# risers and trunks share Metal4
foreach riser $risers {
    lassign $riser riser_net x low high
    foreach net [array names trunk_low] {
        set clearance [expr {0.1 + $trunk_width($net) / 2 + 0.21}]
        if {abs($x - $trunk_x($net)) < $clearance && $low < $trunk_high($net) + 0.36 && $high > $trunk_low($net) - 0.36} {
            error "$riser_net riser at x $x meets the $net trunk"
        }
    }
    foreach other $risers {
        lassign $other other_net other_x other_low other_high
        if {$other_net ne $riser_net && abs($x - $other_x) < 0.41 && $low < $other_high + 0.21 && $high > $other_low - 0.21} {
            error "$riser_net riser at x $x meets the $other_net riser"
        }
    }
}

# trunks, labelled at their top end
foreach net [array names trunk_low] {
    set half [expr {$trunk_width($net) / 2}]
    set x $trunk_x($net)
    set low [expr {$trunk_low($net) - 0.15}]
    set high [expr {max($trunk_high($net) + 0.15, $low + 0.8)}]
    set name [string map {_right ""} $net]
    rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $high
    if {$name in $ports} {
        box [snap [expr {$x - $half}]]um [snap [expr {$high - 0.4}]]um [snap [expr {$x + $half}]]um [snap $high]um
        label $name n m4
    }
}

# WRITE
select top cell
set bounds [box values]
puts [format "core: %.2f x %.2f um" [expr {[lindex $bounds 2] - [lindex $bounds 0]}] \
    [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
