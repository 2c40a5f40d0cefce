# Transimpedance amplifier layout

set top_cell ciia_tia
source [file join [file dirname [info script]] devices.tcl]

# Grid and wiring rules (um)
set gap 1.0
set track_pitch 0.9
set track_width 0.4
set channel_offset 1.2
set trunk_pitch 1.0
set trunk_width 0.4
set via_size 0.36

# Connection points, collected while devices are placed
# Each is: net channel x y kind, where kind is sd (stub down) or gate (stub up)
set points {}
set heads [dict create]

proc add_point {net channel x y kind} {
    global points
    if {$net eq "-"} return
    lappend points [list $net $channel $x $y $kind]
}

# Generate each size once
set made [dict create]
proc make {model parameters} {
    global made
    set key [list $model $parameters]
    if {![dict exists $made $key]} {
        dict set made $key [magic::gencell_makecell sky130::$model {*}$parameters]
    }
    return [dict get $made $key]
}

proc device_parameters {device} {
    set kind [lindex $device 0]
    if {$kind eq "mos"} {
        lassign $device kind instance model w l nf
        return [list $model [list w $w l $l nf $nf guard 0 botc 0 topc 1]]
    }
    lassign $device kind instance model l
    return [list $model [list l $l guard 0]]
}

proc device_size {device} {
    lassign [device_parameters $device] model parameters
    lassign [dict get [cell_geometry [make $model $parameters]] bbox] bx1 by1 bx2 by2
    return [list [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
}

# Place a generated cell mirrored left to right, by its lower-left corner, for the
# left-hand capacitors that place cannot mirror
proc put {instance name x y} {
    lassign [dict get [cell_geometry $name] bbox] bx1 by1 bx2 by2
    set ox [q [expr {$x + $bx2}]]
    set oy [q [expr {$y - $by1}]]
    box 0 0 0 0
    set saved [units]
    units microns
    getcell $name h child 0 0 parent $ox $oy
    units {*}$saved
    identify $instance
    return [list $ox $oy]
}

# Rectangle of a placed cell in the parent's coordinates
proc moved {r ox oy mirror} {
    lassign $r x1 y1 x2 y2
    if {$mirror} {
        return [list [expr {$ox - $x2}] [expr {$y1 + $oy}] [expr {$ox - $x1}] [expr {$y2 + $oy}]]
    }
    return [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
}

# Draw one row of devices, centred on the axis, and record their terminals
# A MOS is: mos instance model finger_width length fingers source gate drain
# A resistor is: res instance model length top_net bottom_net
proc device_row {row y devices} {
    global gap heads
    set width 0.0
    foreach device $devices {
        lassign [device_size $device] w h
        set width [expr {$width + $w + $gap}]
    }
    set width [expr {$width - $gap}]
    set x [expr {-$width / 2.0}]
    set top $y
    foreach device $devices {
        lassign [device_parameters $device] model parameters
        set instance [lindex $device 1]
        lassign [place $instance $model $x $y $parameters] name ox oy w h
        set top [expr {max($top, $y + $h)}]
        set x [expr {$x + $w + $gap}]
        set g [cell_geometry $name]

        if {[lindex $device 0] eq "res"} {
            # Heads: the lower one joins the channel below, the upper one the channel above
            lassign $device kind instance model l top_net bottom_net
            set strips [lsort -real -index 1 [dict get $g strips]]
            lassign [shift [lindex $strips 0] $ox $oy] x1 y1 x2 y2
            dict set heads $instance bottom [list $x1 $y1 $x2 $y2]
            add_point $bottom_net $row.sd [expr {($x1 + $x2) / 2.0}] [expr {$y1 - 0.06}] sd
            lassign [shift [lindex $strips 1] $ox $oy] x1 y1 x2 y2
            dict set heads $instance top [list $x1 $y1 $x2 $y2]
            add_point $top_net $row.gate [expr {($x1 + $x2) / 2.0}] [expr {$y2 + 0.03}] gate
            continue
        }

        # Sources and drains alternate along the strips
        lassign $device kind instance model w l nf source gate drain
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
    return [list $y $top [expr {$width / 2.0}]]
}

# Lay out a group of rows inside one guard ring
# Rows are given from the top down, each as: name devices
set groups {}
set group_top 0.0
set half_width 0.0
set group_box [dict create]
proc group {name well ring rows} {
    global group_top groups points track_pitch channel_offset half_width group_box
    puts "layout: group $name"
    set y $group_top
    set margin 1.6
    set y [expr {$y - $margin}]
    set half 0.0
    set channels {}
    set rungs {}
    set strips {}

    foreach {row devices} $rows {
        # Count the nets first to size the channels
        set above_nets [list $ring]
        set below_nets [list $ring]
        foreach device $devices {
            if {[lindex $device 0] eq "res"} {
                lassign $device kind instance model l top_net bottom_net
                set above [list $top_net]
                set below [list $bottom_net]
            } else {
                lassign $device kind instance model w l nf source gate drain
                set above [list $gate]
                set below [list $source $drain]
            }
            foreach net $above {
                if {$net ne "-" && [lsearch -exact $above_nets $net] < 0} {lappend above_nets $net}
            }
            foreach net $below {
                if {$net ne "-" && [lsearch -exact $below_nets $net] < 0} {lappend below_nets $net}
            }
        }
        set above_height [expr {$channel_offset + ([llength $above_nets] - 1) * $track_pitch + 0.3}]
        set below_height [expr {$channel_offset + ([llength $below_nets] - 1) * $track_pitch + 0.3}]

        # Place the row under its upper channel
        set device_height 0.0
        foreach device $devices {
            lassign [device_size $device] w h
            set device_height [expr {max($device_height, $h)}]
        }
        set base [expr {$y - $above_height - $device_height}]
        lassign [device_row $row $base $devices] bottom top row_half
        puts [format "layout:   row %s, %d devices, y %.2f to %.2f, half width %.2f" $row [llength $devices] $bottom $top $row_half]
        lappend strips [expr {$bottom - 0.77}]
        set half [expr {max($half, $row_half)}]

        # Assign tracks, from the row outwards
        lappend channels {*}[row_tracks $row $top $bottom $above_nets $below_nets]
        set y [expr {$bottom - $below_height - 0.6}]
        lappend rungs [expr {$y - 0.6}]
        set y [expr {$y - 1.2 - $margin}]
    }

    # Close the ring, with tap rungs between rows to keep every diffusion within
    # 15 um of a tap
    set x1 [expr {-$half - 1.5}]
    set x2 [expr {$half + 1.5}]
    set y1 [lindex $rungs end]
    set y2 $group_top
    puts [format "layout:   ring %.2f %.2f %.2f %.2f" $x1 $y1 $x2 $y2]
    guard_ring $well $x1 $y1 $x2 $y2
    foreach rung [lrange $rungs 0 end-1] {
        tap_strip $well $x1 $rung $x2 [expr {$rung + 0.17}]
    }

    # Source and drain stubs cross the strip under each row, so it has no metal1
    foreach strip $strips {
        tap_strip $well $x1 $strip $x2 [expr {$strip + 0.17}] li
    }
    lappend groups [list $name $ring $x1 $x2 $channels]
    dict set group_box $name [list $x1 $y1 $x2 $y2]
    set group_top [expr {$y1 - 3.0}]
    set half_width [expr {max($half_width, $x2)}]
}

# Second stage, loads and the CMFB diodes, mirrored about the axis
set pmos {
    pmos {
        {mos XM2P  sky130_fd_pr__pfet_01v8 4 0.5 10 vdd stage1_p outp}
        {mos XMLP  sky130_fd_pr__pfet_01v8 5 0.5 2 vdd cmfb stage1_p}
        {mos XMPE1 sky130_fd_pr__pfet_01v8 4 0.5 1 vdd cmfb_gate cmfb}
        {mos XMPE2 sky130_fd_pr__pfet_01v8 4 0.5 1 vdd cmfb_ref cmfb_ref}
        {mos XMLN  sky130_fd_pr__pfet_01v8 5 0.5 2 vdd cmfb stage1_n}
        {mos XM2N  sky130_fd_pr__pfet_01v8 4 0.5 10 vdd stage1_n outn}
    }
}

# Input pair in one row, A B B A A B B A between dummies, with the CMFB pair outside
# A is a unit of M1P and B a unit of M1N.
set pair_family {A {M1P sum_p stage1_p} B {M1N sum_n stage1_n}}
set devices [list {mos XME1 sky130_fd_pr__nfet_01v8_lvt 4 1 1 cmfb_tail cm_sense cmfb}]
lappend devices {mos XPAIR_dummy_left sky130_fd_pr__nfet_01v8_lvt 4 0.5 1 vss vss vss}
set count [dict create A 0 B 0]
foreach unit {A B B A A B B A} {
    lassign [dict get $pair_family $unit] prefix gate drain
    set letter [string index "ABCD" [dict get $count $unit]]
    dict incr count $unit
    lappend devices [list mos X$prefix$letter sky130_fd_pr__nfet_01v8_lvt 4 0.5 1 tail $gate $drain]
}
lappend devices {mos XPAIR_dummy_right sky130_fd_pr__nfet_01v8_lvt 4 0.5 1 vss vss vss}
lappend devices {mos XME2 sky130_fd_pr__nfet_01v8_lvt 4 1 1 cmfb_tail vcm cmfb_ref}
set pair [list pair $devices]

# Tails, bleeders and sinks on the bias line
set sinks {
    sinks {
        {mos XMSINKP  sky130_fd_pr__nfet_01v8 4 2 10 vss itia outp}
        {mos XMBLEEDP sky130_fd_pr__nfet_01v8 2 2 1 vss itia stage1_p}
        {mos XMREF    sky130_fd_pr__nfet_01v8 4 2 1 vss itia itia}
        {mos XMTAIL   sky130_fd_pr__nfet_01v8 4 2 4 vss itia tail}
        {mos XMCTAIL  sky130_fd_pr__nfet_01v8 4 2 2 vss itia cmfb_tail}
        {mos XMBLEEDN sky130_fd_pr__nfet_01v8 2 2 1 vss itia stage1_n}
        {mos XMSINKN  sky130_fd_pr__nfet_01v8 4 2 10 vss itia outn}
    }
}

# Resistor bank
# Rf of each side is six segments in series, interleaved A B B A A B B A A B B A
# between two dummies, where A is RFP (sum_p to outn) and B is RFN (sum_n to outp).
# The sense resistors stand outside it, seven segments each, RSP on the left.
# Adjacent heads on one node are bridged on metal1 and have no track ("-").
set rf_length 34.16
set rs_length 34.89
set bank {}
lappend bank [list res XRZP sky130_fd_pr__res_high_po_0p69 9.5 miller_p stage1_p]
set rs_top {- - - - - - cm_sense}
set rs_bottom {outp - - - - - -}
for {set i 0} {$i < 7} {incr i} {
    set top_net [lindex $rs_top $i]
    set bottom_net [lindex $rs_bottom $i]
    lappend bank [list res XRSP[expr {$i + 1}] sky130_fd_pr__res_high_po_0p35 $rs_length $top_net $bottom_net]
}
lappend bank [list res XRFD1 sky130_fd_pr__res_high_po_0p69 $rf_length vss vss]
set rf_units {
    XRFP1 rfp_1 sum_p
    XRFN1 -     sum_n
    XRFN2 -     rfn_2
    XRFP2 rfp_1 -
    XRFP3 rfp_3 -
    XRFN3 -     rfn_2
    XRFN4 -     rfn_4
    XRFP4 rfp_3 -
    XRFP5 rfp_5 -
    XRFN5 -     rfn_4
    XRFN6 -     outp
    XRFP6 rfp_5 outn
}
foreach {instance top_net bottom_net} $rf_units {
    lappend bank [list res $instance sky130_fd_pr__res_high_po_0p69 $rf_length $top_net $bottom_net]
}
lappend bank [list res XRFD2 sky130_fd_pr__res_high_po_0p69 $rf_length vss vss]
set rs_top {cm_sense - - - - - -}
set rs_bottom {- - - - - - outn}
for {set i 0} {$i < 7} {incr i} {
    set top_net [lindex $rs_top $i]
    set bottom_net [lindex $rs_bottom $i]
    lappend bank [list res XRSN[expr {7 - $i}] sky130_fd_pr__res_high_po_0p35 $rs_length $top_net $bottom_net]
}
lappend bank [list res XRZN sky130_fd_pr__res_high_po_0p69 9.5 miller_n stage1_n]
lappend bank [list res XRG sky130_fd_pr__res_high_po_0p69 3.1 cmfb_gate cmfb]

# Head bridges: pairs of neighbours joined on one end
set bridges {
    XRSP1 XRSP2 top     XRSP2 XRSP3 bottom  XRSP3 XRSP4 top
    XRSP4 XRSP5 bottom  XRSP5 XRSP6 top     XRSP6 XRSP7 bottom
    XRFN1 XRFN2 top     XRFP2 XRFP3 bottom  XRFN3 XRFN4 top
    XRFP4 XRFP5 bottom  XRFN5 XRFN6 top
    XRSN1 XRSN2 top     XRSN2 XRSN3 bottom  XRSN3 XRSN4 top
    XRSN4 XRSN5 bottom  XRSN5 XRSN6 top     XRSN6 XRSN7 bottom
}

# Floor plan, from the top down
group pmos n vdd $pmos
group pair p vss $pair
group sinks p vss $sinks
group resistors p vss [list bank $bank]

foreach {first second end} $bridges {
    lassign [dict get $heads $first $end] ax1 ay1 ax2 ay2
    lassign [dict get $heads $second $end] bx1 by1 bx2 by2
    rect metal1 [expr {min($ax1, $bx1)}] [expr {$ay1 - 0.06}] [expr {max($ax2, $bx2)}] [expr {$ay2 + 0.06}]
}

# Capacitors in mirrored pairs, P side on the left: the sense and feedback capacitors
# beside the narrow groups, the Miller capacitors under the bank
# The top plate rises above its capacitor, and the bottom plate leaves through the
# metal4 strip on its outer edge.
puts "layout: capacitors"
set plates {}
set capacitor_half 0.0
proc capacitor_pair {left right size left_nets right_nets inner top} {
    global plates capacitor_half
    set name [make sky130_fd_pr__cap_mim_m3_1 [list w $size l $size]]
    set g [cell_geometry $name]
    lassign [dict get $g bbox] bx1 by1 bx2 by2
    set y [expr {$top - ($by2 - $by1)}]
    set layers [dict get $g layers]
    foreach instance [list $left $right] nets [list $left_nets $right_nets] side {-1 1} {
        lassign $nets top_net bottom_net
        set mirror [expr {$side < 0}]
        if {$mirror} {
            lassign [put $instance $name [expr {-$inner - ($bx2 - $bx1)}] $y] ox oy
        } else {
            lassign [place $instance sky130_fd_pr__cap_mim_m3_1 $inner $y [list w $size l $size]] name ox oy
        }
        lassign [moved [dict get $layers mimcapcontact] $ox $oy $mirror] tx1 ty1 tx2 ty2
        lassign [moved [dict get $layers metal3] $ox $oy $mirror] mx1 my1 mx2 my2
        lassign [moved [dict get $layers via3] $ox $oy $mirror] vx1 vy1 vx2 vy2

        set riser [expr {($tx1 + $tx2) / 2.0}]
        set over [expr {$my2 + 1.0}]
        rect metal4 [expr {$riser - 0.5}] [expr {$ty2 - 0.5}] [expr {$riser + 0.5}] [expr {$over + 0.3}]
        lappend plates [list $top_net $side $riser $over]
        lappend plates [list $bottom_net $side [expr {($vx1 + $vx2) / 2.0}] [expr {$my1 + 1.0}]]
        set capacitor_half [expr {max($capacitor_half, abs($mx1), abs($mx2))}]
    }
}
lassign [dict get $group_box pmos] x1 y1 x2 y2
capacitor_pair XCSP XCSN 9.5 {cm_sense outp} {cm_sense outn} [expr {$x2 + 2.0}] [expr {$y2 - 1.5}]
lassign [dict get $group_box pair] x1 y1 x2 y2
capacitor_pair XCFP XCFN 14.5 {sum_p outn} {sum_n outp} [expr {$x2 + 2.0}] [expr {$y2 - 1.5}]
capacitor_pair XCCP XCCN 30 {miller_p outp} {miller_n outn} 1.0 [expr {$group_top + 1.5}]

# Trunks on metal3 in two mirrored fields, from the groups outwards
# Outputs and the sense node have a trunk on each side, joined by every track.
set left_trunks {sum_p stage1_p miller_p outp outn cm_sense tail cmfb - itia vdd}
set right_trunks {sum_n stage1_n miller_n outn outp cm_sense cmfb_tail cmfb_ref cmfb_gate vcm vss}
set field_edge [expr {max($half_width, $capacitor_half) + 2.0}]
set trunk_x [dict create]
set k 0
foreach net $left_trunks {
    if {$net ne "-"} {dict lappend trunk_x $net [expr {-$field_edge - $k * $trunk_pitch}]}
    incr k
}
set k 0
foreach net $right_trunks {
    if {$net ne "-"} {dict lappend trunk_x $net [expr {$field_edge + $k * $trunk_pitch}]}
    incr k
}

puts "layout: wiring"
set span [dict create]
proc reach {net tx y} {
    global span
    set key [list $net $tx]
    if {[dict exists $span $key]} {
        lassign [dict get $span $key] low high
        dict set span $key [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set span $key [list $y $y]
    }
}

# Stubs on metal1, tracks on metal2
foreach item $groups {
    lassign $item name ring ring_left ring_right channels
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
            lappend xs [expr {$px - 0.3}] [expr {$px + 0.3}]
        }
        set trunks {}
        if {[dict exists $trunk_x $net]} {set trunks [dict get $trunk_x $net]}
        foreach tx $trunks {
            lappend xs [expr {$tx - 0.2}] [expr {$tx + 0.2}]
            square via2 $tx $y 0.4
            reach $net $tx $y
        }

        # Tie the ring on the side of its trunk
        if {$net eq $ring} {
            set edge [expr {[lindex $trunks 0] < 0 ? $ring_left + 0.085 : $ring_right - 0.085}]
            square via1 $edge $y $via_size
            lappend xs [expr {$edge - 0.3}] [expr {$edge + 0.3}]
        }
        if {[llength $xs] < 4} continue
        set xs [lsort -real $xs]
        rect metal2 [lindex $xs 0] [expr {$y - $track_width / 2}] [lindex $xs end] [expr {$y + $track_width / 2}]
    }
}

# Capacitor plates to the trunk on their own side
foreach plate $plates {
    lassign $plate net side x y
    foreach tx [dict get $trunk_x $net] {
        if {($tx < 0) == ($side < 0)} break
    }
    hline metal4 $x $tx $y 0.6
    square via3 $tx $y 0.4
    reach $net $tx $y
}

# Trunks, each labelled at its top
set ports {vdd vss sum_p sum_n outp outn vcm itia}
set labelled [dict create]
foreach key [dict keys $span] {
    lassign $key net tx
    lassign [dict get $span $key] low high
    set top [expr {$high + 0.5}]
    rect metal3 [expr {$tx - $trunk_width / 2}] [expr {$low - 0.3}] [expr {$tx + $trunk_width / 2}] $top
    if {[dict exists $labelled $net]} continue
    dict set labelled $net 1
    box_um [expr {$tx - 0.2}] [expr {$top - 0.4}] [expr {$tx + 0.2}] $top
    label $net c metal3
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

write_top
quit -noprompt
