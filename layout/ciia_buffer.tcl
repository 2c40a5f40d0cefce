# Buffer core layout

set top_cell ciia_buffer
source [file join [file dirname [info script]] devices.tcl]

# Grid and wiring rules (um)
set gap 1.0
set track_pitch 0.7
set track_width 0.4
set channel_offset 1.2
set trunk_pitch 0.8
set trunk_width 0.4
set bridge_pitch 1.2
set bridge_width 0.6
set via_size 0.36
set group_space 3.0

# Connection points, collected while devices are placed
# Each is: net channel x y kind, where kind is sd or gate
set points {}

proc add_point {net channel x y kind} {
    global points
    lappend points [list $net $channel $x $y $kind]
}

# Draw one row of MOS devices from x and record its terminals
# A device is: instance model finger_width length fingers source gate drain
proc mos_row {row x y devices} {
    global gap
    set placed {}
    set top $y
    foreach device $devices {
        lassign $device instance model w l nf source gate drain
        set parameters [list w $w l $l nf $nf guard 0 botc 0 topc 1]
        lassign [place $instance $model $x $y $parameters] name ox oy width height
        lappend placed [list $name $ox $oy $source $gate $drain]
        set top [expr {max($top, $y + $height)}]
        set x [expr {$x + $width + $gap}]
    }

    foreach item $placed {
        lassign $item name ox oy source gate drain
        set g [cell_geometry $name]

        # Record the source and drain strips, which alternate
        set i 0
        foreach r [dict get $g strips] {
            lassign [shift $r $ox $oy] x1 y1 x2 y2
            set net [expr {$i % 2 == 0 ? $source : $drain}]
            add_point $net $row.sd [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] sd
            incr i
        }

        # Join the gate contacts of every finger
        lassign [gate_bar [dict get $g gates] $ox $oy] gx1 y1 gx2 y2
        add_point $gate $row.gate [expr {($gx1 + $gx2) / 2.0}] [expr {$y2 + 0.03}] gate
    }
    return [list $y $top $x]
}

# Lay out a group of rows inside one guard ring whose top left corner is at x0 y0
# Rows are given from the top down, each as: name devices. Groups of one domain
# share vertical trunks, so their rings must overlap in x for every shared net.
set groups {}
proc group {name well ring domain x0 y0 rows} {
    global groups track_pitch channel_offset
    puts "layout: group $name"
    set margin 1.6
    set y [expr {$y0 - $margin}]
    set left [expr {$x0 + 1.5}]
    set width $left
    set channels {}
    set rungs {}
    set strips {}

    foreach {row devices} $rows {
        # Count the nets first to size the channels
        set gate_nets {}
        set sd_nets {}
        foreach device $devices {
            lassign $device instance model w l nf source gate drain
            if {[lsearch -exact $gate_nets $gate] < 0} {lappend gate_nets $gate}
            foreach net [list $source $drain] {
                if {[lsearch -exact $sd_nets $net] < 0} {lappend sd_nets $net}
            }
        }
        if {[lsearch -exact $gate_nets $ring] < 0} {lappend gate_nets $ring}
        if {[lsearch -exact $sd_nets $ring] < 0} {lappend sd_nets $ring}
        set gate_height [expr {$channel_offset + ([llength $gate_nets] - 1) * $track_pitch + 0.3}]
        set sd_height [expr {$channel_offset + ([llength $sd_nets] - 1) * $track_pitch + 0.3}]

        # Find the tallest device, then place the row under the gate channel
        set device_height 0.0
        foreach device $devices {
            lassign $device instance model w l nf
            set cell [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 botc 0 topc 1]
            lassign [dict get [cell_geometry $cell] bbox] bx1 by1 bx2 by2
            set device_height [expr {max($device_height, $by2 - $by1)}]
        }
        set base [expr {$y - $gate_height - $device_height}]
        lassign [mos_row $row $left $base $devices] bottom top right
        puts [format "layout:   row %s, %d devices, y %.2f to %.2f" $row [llength $devices] $bottom $top]
        lappend strips [expr {$bottom - 0.77}]
        set width [expr {max($width, $right)}]

        # Assign tracks, gate nets above the row and sources and drains below
        lappend channels {*}[row_tracks $row $top $bottom $gate_nets $sd_nets]
        set y [expr {$bottom - $sd_height - 0.6}]
        lappend rungs [expr {$y - 0.6}]
        set y [expr {$y - 1.2 - $margin}]
    }

    # Close the ring, with tap rungs between rows to keep every diffusion within
    # 15 um of a tap
    set x1 $x0
    set x2 [expr {$width + 0.5}]
    set y1 [lindex $rungs end]
    set y2 $y0
    puts [format "layout:   ring %.2f %.2f %.2f %.2f" $x1 $y1 $x2 $y2]
    guard_ring $well $x1 $y1 $x2 $y2
    foreach rung [lrange $rungs 0 end-1] {
        tap_strip $well $x1 $rung $x2 [expr {$rung + 0.17}]
    }

    # Source and drain stubs cross the strip under each row, so it has no metal1
    foreach strip $strips {
        tap_strip $well $x1 $strip $x2 [expr {$strip + 0.17}] li
    }
    lappend groups [list $name $ring $domain $x1 $y1 $x2 $y2 $channels]
    return [list $x1 $y1 $x2 $y2]
}

# PMOS bias mirrors, fingers of 8 um like the reference
set top_bias_pmos {
    pbias_a {
        {XMPT   sky130_fd_pr__pfet_01v8_lvt 8 4 15 vdd ib_buf K}
        {XMPL   sky130_fd_pr__pfet_01v8_lvt 8 4 12 vdd ib_buf D}
        {XMPCB  sky130_fd_pr__pfet_01v8_lvt 1 4 1  vdd vb_pcas vb_pcas}
    }
    pbias_b {
        {XMPQ   sky130_fd_pr__pfet_01v8_lvt 7.54 4 6 vdd ib_buf G}
        {XMPREF sky130_fd_pr__pfet_01v8_lvt 8 4 5  vdd ib_buf ib_buf}
        {XMPN   sky130_fd_pr__pfet_01v8_lvt 8 4 5  vdd ib_buf nbc}
        {XMPNC  sky130_fd_pr__pfet_01v8_lvt 8 4 2  vdd ib_buf vb_ncas}
    }
}

# Sensing pair and replica in their own well on K
set pair {
    pair {
        {XDPA   sky130_fd_pr__pfet_01v8_lvt 2.5 4 1 K K K}
        {XM1    sky130_fd_pr__pfet_01v8_lvt 2.5 4 4 K inp pd}
        {XMR1   sky130_fd_pr__pfet_01v8_lvt 2.5 4 4 K B B}
        {XM2    sky130_fd_pr__pfet_01v8_lvt 2.5 4 4 K inn pd}
        {XDPB   sky130_fd_pr__pfet_01v8_lvt 2.5 4 1 K K K}
    }
}

# Output mirrors and cascodes, mirrored about the centre
proc mirror_row {prefix model w l units source gate drain dummy} {
    set devices [list [list X${prefix}DA $model $w $l 1 $dummy $dummy $dummy]]
    set order [concat $units [lreverse $units]]
    set n 0
    foreach unit $order {
        lappend devices [list X${unit}_$n $model $w $l 1 [dict get $source $unit] [dict get $gate $unit] [dict get $drain $unit]]
        incr n
    }
    lappend devices [list X${prefix}DB $model $w $l 1 $dummy $dummy $dummy]
    return $devices
}

set p_units {MP1A MP2A MP1B MP2B MP1C MP2C}
set p_gate {MP1A d1 MP1B d1 MP1C d1 MP2A d2 MP2B d2 MP2C d2}
set p_drain {MP1A x1a MP1B x1b MP1C x1c MP2A x2a MP2B x2b MP2C x2c}
set p_vdd {MP1A vdd MP1B vdd MP1C vdd MP2A vdd MP2B vdd MP2C vdd}
set pc_units {MP1AC MP2AC MP1BC MP2BC MP1CC MP2CC}
set pc_source {MP1AC x1a MP1BC x1b MP1CC x1c MP2AC x2a MP2BC x2b MP2CC x2c}
set pc_gate {MP1AC vb_pcas MP1BC vb_pcas MP1CC vb_pcas MP2AC vb_pcas MP2BC vb_pcas MP2CC vb_pcas}
set pc_drain {MP1AC d1 MP1BC sum_n MP1CC f1 MP2AC d2 MP2BC sum_p MP2CC f2}
set output_mirrors [list \
    pcascode [mirror_row PC sky130_fd_pr__pfet_01v8_lvt 12 1 $pc_units $pc_source $pc_gate $pc_drain vdd] \
    pmirror [mirror_row PM sky130_fd_pr__pfet_01v8_lvt 12 2 $p_units $p_vdd $p_gate $p_drain vdd]]

# Folding mirrors and their cascodes
set f_units {MF1A MF2A MF1B MF2B}
set f_gate {MF1A f1 MF1B f1 MF2A f2 MF2B f2}
set f_drain {MF1A z1a MF1B z1b MF2A z2a MF2B z2b}
set f_vss {MF1A vss MF1B vss MF2A vss MF2B vss}
set fc_units {MF1AC MF2AC MF1BC MF2BC}
set fc_source {MF1AC z1a MF1BC z1b MF2AC z2a MF2BC z2b}
set fc_gate {MF1AC vb_ncas MF1BC vb_ncas MF2AC vb_ncas MF2BC vb_ncas}
set fc_drain {MF1AC f1 MF1BC sum_p MF2AC f2 MF2BC sum_n}
set folding_mirrors [list \
    fcascode [mirror_row FC sky130_fd_pr__nfet_01v8_lvt 6 1 $fc_units $fc_source $fc_gate $fc_drain vss] \
    fmirror [mirror_row FM sky130_fd_pr__nfet_01v8_lvt 6 4 $f_units $f_vss $f_gate $f_drain vss]]

# Common-gate stages beside their replica
set common_gate {
    cg {
        {XDCA   sky130_fd_pr__nfet_01v8_lvt 10 1 1 vss vss vss}
        {XMN1   sky130_fd_pr__nfet_01v8_lvt 10 1 2 inp G d1}
        {XMNR   sky130_fd_pr__nfet_01v8_lvt 10 1 2 B G G}
        {XMN2   sky130_fd_pr__nfet_01v8_lvt 10 1 2 inn G d2}
        {XDCB   sky130_fd_pr__nfet_01v8_lvt 10 1 1 vss vss vss}
    }
}

# Sinks, cross-coupled about the centre of two rows
# A is a unit of M3 (drain on inp) and B a unit of M4 (drain on inn).
set sink_pattern {
    sink_a {A B B A}
    sink_b {B A A B}
}
set sink_family {A {M3 inp} B {M4 inn}}
set sinks {}
set count [dict create A 0 B 0]
foreach {row units} $sink_pattern {
    set devices [list [list X${row}_dummy_left sky130_fd_pr__nfet_01v8_lvt 14.1 12 1 vss vss vss]]
    foreach unit $units {
        lassign [dict get $sink_family $unit] prefix drain
        set letter [string index "ABCDEFGH" [dict get $count $unit]]
        dict incr count $unit
        lappend devices [list X$prefix$letter sky130_fd_pr__nfet_01v8_lvt 14.1 12 1 vss kk $drain]
    }
    lappend devices [list X${row}_dummy_right sky130_fd_pr__nfet_01v8_lvt 14.1 12 1 vss vss vss]
    lappend sinks $row $devices
}

# Level shifter, then the NMOS bias
set shifter {
    shifter {
        {XMLA   sky130_fd_pr__nfet_01v8_lvt 10 1 2 kfvf K D}
        {XMLB   sky130_fd_pr__nfet_01v8     1 1 1  vss D kfvf}
        {XMNPD  sky130_fd_pr__nfet_01v8_lvt 5 4 1  vss pd pd}
        {XMNCB  sky130_fd_pr__nfet_01v8_lvt 1 8 1  vss vb_ncas vb_ncas}
    }
}
set bias_nmos {
    nbias_a {
        {XMNB   sky130_fd_pr__nfet_01v8_lvt 2 8 5  vss nb nb}
        {XMNBC  sky130_fd_pr__nfet_01v8_lvt 2 8 5  nb nbc nbc}
        {XMNPC  sky130_fd_pr__nfet_01v8_lvt 2 8 2  vss nb vb_pcas}
    }
    nbias_b {
        {XMNS   sky130_fd_pr__nfet_01v8_lvt 2 8 11 vss nb B}
    }
}

# Compensation and input capacitors
# A capacitor's top plate leaves on metal4 from its left edge and its bottom plate
# from the via3 strip on its right edge, so the two never cross.
# Each terminal is: net x y, a point on metal4 that a wire joins to its trunk.
# Each obstacle is: layer net x1 y1 x2 y2, where layer is metal3, metal4 or both.
set plates {}
set obstacles {}

proc capacitor {instance w l x y top_net bottom_net bottom_exit} {
    global plates obstacles
    lassign [place $instance sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w l $l]] name ox oy width height
    set layers [dict get [cell_geometry $name] layers]
    lassign [shift [dict get $layers mimcapcontact] $ox $oy] tx1 ty1 tx2 ty2
    lassign [shift [dict get $layers via3] $ox $oy] vx1 vy1 vx2 vy2
    lappend obstacles [list both "" [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + $width + 0.5}] [expr {$y + $height + 0.5}]]

    # Top plate out of the left edge, halfway up
    if {$top_net ne "-"} {
        set ty [expr {($ty1 + $ty2) / 2.0}]
        rect metal4 [expr {$x - 1.2}] [expr {$ty - 0.5}] [expr {$tx1 + 1.0}] [expr {$ty + 0.5}]
        lappend obstacles [list metal4 $top_net [expr {$x - 1.5}] [expr {$ty - 0.5}] $x [expr {$ty + 0.5}]]
        lappend plates [list $top_net [expr {$x - 1.2}] $ty]
    }

    # Bottom plate from the via3 strip, above or below the cell
    set bx [expr {($vx1 + $vx2) / 2.0}]
    if {$bottom_exit eq "down"} {
        set by [expr {$y - 1.5}]
        rect metal4 [expr {$bx - 0.3}] [expr {$by - 0.3}] [expr {$bx + 0.3}] $vy1
    } else {
        set by [expr {$y + $height + 1.5}]
        rect metal4 [expr {$bx - 0.3}] $vy2 [expr {$bx + 0.3}] [expr {$by + 0.3}]
    }
    lappend obstacles [list metal4 $bottom_net [expr {$bx - 0.3}] [expr {min($by, $vy1) - 0.3}] [expr {$bx + 0.3}] [expr {max($by, $vy2) + 0.3}]]
    lappend plates [list $bottom_net $bx $by]
    return [list $x $y [expr {$x + $width}] [expr {$y + $height}]]
}

# A resistor stands upright with its lower-left corner at x y. Each head rises to
# metal4 through vias that step sideways by its side (1 right, -1 left). A head
# whose net is given as -NET is left for a wire of its own.
proc resistor {instance length x y top bottom} {
    global plates obstacles
    set parameters [list l $length]
    lassign [place $instance sky130_fd_pr__res_high_po_0p35 $x $y $parameters] name ox oy width height
    lappend obstacles [list metal3 "" [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + $width + 0.3}] [expr {$y + $height + 0.3}]]
    set heads [lsort -real -index 1 [dict get [cell_geometry $name] strips]]
    set pads {}
    foreach r $heads head [list $bottom $top] {
        lassign $head net side
        lassign [shift $r $ox $oy] x1 y1 x2 y2
        set hx [expr {($x1 + $x2) / 2.0}]
        set hy [expr {($y1 + $y2) / 2.0}]
        set x2v [expr {$hx + $side * 0.8}]
        set x3v [expr {$hx + $side * 1.6}]
        square via1 $hx $hy $::via_size
        hline metal2 $hx $x2v $hy 0.4
        square via2 $x2v $hy 0.4
        hline metal3 $x2v $x3v $hy 0.4
        square via3 $x3v $hy 0.4
        square metal4 $x3v $hy 0.6
        set net [string trimleft $net -]
        lappend obstacles [list both $net [expr {min($hx, $x3v) - 0.3}] [expr {$hy - 0.3}] [expr {max($hx, $x3v) + 0.3}] [expr {$hy + 0.3}]]
        if {[string index [lindex $head 0] 0] ne "-"} {
            lappend plates [list $net $x3v $hy]
        }
        lappend pads [list $x3v $hy]
    }
    return $pads
}

# Floor plan
# Left column: output mirrors, folding mirrors, then the common-gate stages beside CZ.
# Right column: sinks beside CLAG and CINN, the level shifter and the pair beside
# CINP, the PMOS bias and the NMOS bias. RLAG and RZ stand between the columns, next
# to the level shifter, so that D, kfvf and kk stay short.
set box [group pmirror n vdd left 0 0 $output_mirrors]
set left_right [lindex $box 2]
set box [group nfold p vss left 0 [expr {[lindex $box 1] - $group_space}] $folding_mirrors]
set left_right [expr {max($left_right, [lindex $box 2])}]
set cg_box [group cg p vss left 0 [expr {[lindex $box 1] - $group_space}] $common_gate]

set column_gap 7.0
set right_x [expr {$left_right + $column_gap}]
set sink_box [group sink p vss right $right_x 0 $sinks]
set band_top [expr {[lindex $sink_box 1] - $group_space}]
set shifter_box [group shifter p vss shifter $right_x $band_top $shifter]
set pair_box [group pair n K right [expr {[lindex $shifter_box 2] + $group_space}] $band_top $pair]
set band_bottom [expr {min([lindex $pair_box 1], [lindex $shifter_box 1])}]
set pbias_box [group pbias n vdd right $right_x [expr {$band_bottom - $group_space}] $top_bias_pmos]
set nbias_box [group nbias p vss right $right_x [expr {[lindex $pbias_box 1] - $group_space}] $bias_nmos]

# The resistors stand in the gap between the columns, RLAG from the top of the sinks
# to the level shifter and RZ below it, and CZ sits under the RZ head on dz
puts "layout: compensation"
set resistor_x [expr {$left_right + 2.5}]
resistor XRLAG 64.6 $resistor_x -70.6 {kk 1} {kfvf 1}
lassign [resistor XRZ 23 $resistor_x -100.0 {D 1} {-dz -1}] dz_pad
set cz_width [lindex [dict get [cell_geometry [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 39 l 39]] bbox] 2]
set cz_x [expr {[lindex $dz_pad 0] + 3.0 - 2 * $cz_width}]
set cz [capacitor XCZ 39 39 $cz_x -140.4 - vss down]
set clag [capacitor XCLAG 29 29 [expr {[lindex $sink_box 2] + 4.0}] -31.9 kfvf kk up]
set cinn [capacitor XCINN 12 12 [expr {[lindex $sink_box 2] + 4.0}] [expr {[lindex $clag 1] - 15.0}] inn vss down]
set cinp [capacitor XCINP 12 12 [expr {[lindex $pair_box 2] + 4.0}] [expr {[lindex $pair_box 3] - 14.0}] inp vss down]

# Drop the dz head straight onto the top plate of CZ
lassign $dz_pad dx dy
rect metal4 [expr {$dx - 0.3}] [expr {[lindex $cz 3] - 1.0}] [expr {$dx + 0.3}] $dy
lappend obstacles [list both dz [expr {$dx - 0.3}] [expr {[lindex $cz 3] - 1.0}] [expr {$dx + 0.3}] $dy]
puts [format "layout:   CZ %.2f %.2f %.2f %.2f, CLAG %.2f %.2f %.2f %.2f" {*}$cz {*}$clag]

# Stubs on metal1 to tracks on metal2
# Each track is: net domain y x1 x2 group_x1 group_x2
puts "layout: wiring"
set tracks {}
foreach item $groups {
    lassign $item name ring domain gx1 gy1 gx2 gy2 channels
    foreach channel $channels {
        lassign $channel net row_channel y
        set xs {}
        foreach p $points {
            lassign $p pnet pchannel px py kind
            if {$pnet ne $net || $pchannel ne $row_channel} continue
            if {$kind eq "sd"} {
                rect metal1 [expr {$px - 0.115}] $y [expr {$px + 0.115}] [expr {$py + 0.1}]
            } else {
                rect metal1 [expr {$px - 0.15}] [expr {$py - 0.1}] [expr {$px + 0.15}] $y
            }
            square via1 $px $y $via_size
            lappend xs $px
        }
        if {$net eq $ring} {
            set rx [expr {$gx1 + 0.085}]
            square via1 $rx $y $via_size
            lappend xs $rx
        }
        set xs [lsort -real $xs]
        lappend tracks [list $net $domain $y [lindex $xs 0] [lindex $xs end] $gx1 $gx2]
    }
}

# Trunks, one for each net in each domain that it must leave
# Each is keyed by net and domain and holds: low high x_min x_max tracks
set trunks [dict create]
foreach track $tracks {
    lassign $track net domain y x1 x2 gx1 gx2
    set key [list $net $domain]
    if {[dict exists $trunks $key]} {
        lassign [dict get $trunks $key] low high lo hi count
        dict set trunks $key [list [expr {min($low, $y)}] [expr {max($high, $y)}] \
            [expr {max($lo, $gx1 + 0.4)}] [expr {min($hi, $gx2 - 0.4)}] [expr {$count + 1}]]
    } else {
        dict set trunks $key [list $y $y [expr {$gx1 + 0.4}] [expr {$gx2 - 0.4}] 1]
    }
}
set domains_of [dict create]
dict for {key value} $trunks {
    lassign $key net domain
    dict lappend domains_of $net $domain
}
foreach plate $plates {
    lassign $plate net
    if {![dict exists $domains_of $net]} {error "no trunk for $net"}
}
set plate_nets [lsort -unique [lmap plate $plates {lindex $plate 0}]]
dict for {key value} $trunks {
    lassign $key net domain
    lassign $value low high lo hi count
    if {$count == 1 && [llength [dict get $domains_of $net]] == 1 && [lsearch -exact $plate_nets $net] < 0} {
        dict unset trunks $key
    }
}

proc reach {key y} {
    global trunks
    lassign [dict get $trunks $key] low high lo hi count
    dict set trunks $key [list [expr {min($low, $y)}] [expr {max($high, $y)}] $lo $hi $count]
}

# Metal4 wires are placed before the trunks' x is known, each over the whole range
# in which its trunks may fall, so that no later choice can make two of them touch.
set metal4 {}
foreach obstacle $obstacles {
    lassign $obstacle layer net x1 y1 x2 y2
    if {$layer ne "metal3"} {lappend metal4 [list $net $x1 $y1 $x2 $y2]}
}
proc overlaps {a1 a2 b1 b2 margin} {
    return [expr {$a1 < $b2 + $margin && $b1 < $a2 + $margin}]
}
proc metal4_clear {net x1 x2 y} {
    global metal4 bridge_pitch
    foreach wire $metal4 {
        lassign $wire other wx1 wy1 wx2 wy2
        if {$other eq $net && $net ne ""} continue
        if {[overlaps $x1 $x2 $wx1 $wx2 0.6] && [overlaps $y $y $wy1 $wy2 [expr {$bridge_pitch / 2.0}]]} {
            return 0
        }
    }
    return 1
}
proc metal4_claim {net x1 x2 y} {
    global metal4 bridge_width
    set h [expr {$bridge_width / 2.0}]
    lappend metal4 [list $net [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]]
}

# Each plate joins the trunk of its net whose domain lies nearest in x
set plate_links {}
foreach plate $plates {
    lassign $plate net px py
    set best ""
    set distance 1e9
    dict for {key value} $trunks {
        if {[lindex $key 0] ne $net} continue
        lassign $value low high lo hi
        set d [expr {$px < $lo ? $lo - $px : ($px > $hi ? $px - $hi : 0)}]
        if {$d < $distance} {
            set distance $d
            set best $key
        }
    }
    lassign [dict get $trunks $best] low high lo hi
    set x1 [expr {min($px, $lo)}]
    set x2 [expr {max($px, $hi)}]
    if {![metal4_clear $net $x1 $x2 $py]} {
        error "metal4 from the $net plate at $px $py is blocked"
    }
    metal4_claim $net $x1 $x2 $py
    reach $best $py
    lappend plate_links [list $best $px $py]
}

# Join a net's trunks in domain order, as near the overlap of their spans as the
# other metal4 wires allow
set domain_order {left right shifter}
set bridges {}
foreach net [lsort [dict keys $domains_of]] {
    set keys {}
    foreach domain $domain_order {
        if {[dict exists $trunks [list $net $domain]]} {lappend keys [list $net $domain]}
    }
    for {set i 1} {$i < [llength $keys]} {incr i} {
        set a [lindex $keys [expr {$i - 1}]]
        set b [lindex $keys $i]
        lassign [dict get $trunks $a] alow ahigh alo ahi
        lassign [dict get $trunks $b] blow bhigh blo bhi
        set x1 [expr {min($alo, $blo)}]
        set x2 [expr {max($ahi, $bhi)}]
        set middle [expr {(max($alow, $blow) + min($ahigh, $bhigh)) / 2.0}]
        set found ""
        for {set k 0} {$k < 400 && $found eq ""} {incr k} {
            set y [q [expr {$middle + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $bridge_pitch}]]
            if {[metal4_clear $net $x1 $x2 $y]} {set found $y}
        }
        if {$found eq ""} {error "no room for the $net bridge between $a and $b"}
        metal4_claim $net $x1 $x2 $found
        reach $a $found
        reach $b $found
        lappend bridges [list $a $b $found]
    }
}

# Pick each trunk's x, the narrowest ranges first, nearest the middle of its range,
# clear of other trunks and of the capacitors and resistors
set order [lsort -real -index 1 [lmap {key value} $trunks {
    lassign $value low high lo hi
    list $key [expr {$hi - $lo}]
}]]
set trunk_x [dict create]
foreach item $order {
    set key [lindex $item 0]
    lassign [dict get $trunks $key] low high lo hi
    set middle [expr {($lo + $hi) / 2.0}]
    set found ""
    for {set k 0} {$k < 400 && $found eq ""} {incr k} {
        set x [q [expr {$middle + (($k % 2) ? 1 : -1) * (($k + 1) / 2) * $trunk_pitch}]]
        if {$x < $lo || $x > $hi} continue
        set clear 1
        dict for {other ox} $trunk_x {
            lassign [dict get $trunks $other] olow ohigh
            if {abs($ox - $x) < $trunk_pitch - 0.01 && [overlaps $low $high $olow $ohigh 1.0]} {
                set clear 0
                break
            }
        }
        foreach obstacle $obstacles {
            lassign $obstacle layer onet x1 y1 x2 y2
            if {$layer eq "metal4"} continue
            if {[overlaps $x $x $x1 $x2 0.5] && [overlaps $low $high $y1 $y2 0.5]} {
                set clear 0
            }
        }
        if {$clear} {set found $x}
    }
    if {$found eq ""} {error "no room for the trunk of $key"}
    dict set trunk_x $key $found
}

# Draw the tracks, extended to their trunk
foreach track $tracks {
    lassign $track net domain y x1 x2
    set key [list $net $domain]
    if {[dict exists $trunk_x $key]} {
        set tx [dict get $trunk_x $key]
        set x1 [expr {min($x1, $tx)}]
        set x2 [expr {max($x2, $tx)}]
        square via2 $tx $y 0.4
    }
    rect metal2 [expr {$x1 - 0.2}] [expr {$y - $track_width / 2}] [expr {$x2 + 0.2}] [expr {$y + $track_width / 2}]
}

# Draw the metal4 wires
foreach link $plate_links {
    lassign $link key px py
    set tx [dict get $trunk_x $key]
    hline metal4 $px $tx $py $bridge_width
    square via3 $tx $py 0.4
}
foreach bridge $bridges {
    lassign $bridge a b y
    set xa [dict get $trunk_x $a]
    set xb [dict get $trunk_x $b]
    hline metal4 $xa $xb $y $bridge_width
    square via3 $xa $y 0.4
    square via3 $xb $y 0.4
}

# Trunks, with the ports and probed nets labelled at the top of one trunk each
set ports {vdd vss inp inn sum_p sum_n ib_buf}
set probes {K kk G D B pd}
set labelled {}
foreach key [lsort [dict keys $trunk_x]] {
    lassign $key net domain
    lassign [dict get $trunks $key] low high
    set tx [dict get $trunk_x $key]
    set top [expr {$high + 0.3}]
    rect metal3 [expr {$tx - $trunk_width / 2}] [expr {$low - 0.3}] [expr {$tx + $trunk_width / 2}] $top
    if {[lsearch -exact [concat $ports $probes] $net] >= 0 && [lsearch -exact $labelled $net] < 0} {
        lappend labelled $net
        box_um [expr {$tx - 0.2}] [expr {$top - 0.4}] [expr {$tx + 0.2}] $top
        label $net c metal3
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
    }
}
foreach net [concat $ports $probes] {
    if {[lsearch -exact $labelled $net] < 0} {error "no trunk to label $net on"}
}

write_top
quit -noprompt
