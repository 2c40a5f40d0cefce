# Buffer core layout

set top_cell ciia_buffer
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
# Each is: net channel x y kind, where kind is sd or gate
set points {}
set nets {}

proc add_point {net channel x y kind} {
    global points nets
    lappend points [list $net $channel $x $y $kind]
    if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
}

# Draw one row of MOS devices and record its terminals
# A device is: instance model finger_width length fingers source gate drain
proc mos_row {row y devices} {
    global gap
    set x 0.0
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
        set xs {}
        foreach r [dict get $g gates] {
            lassign [shift $r $ox $oy] x1 y1 x2 y2
            lappend xs $x1 $x2
        }
        set xs [lsort -real $xs]
        set gx1 [lindex $xs 0]
        set gx2 [lindex $xs end]
        rect metal1 [expr {$gx1 - 0.06}] [expr {$y1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$y2 + 0.03}]
        add_point $gate $row.gate [expr {($gx1 + $gx2) / 2.0}] [expr {$y2 + 0.03}] gate
    }
    return [list $y $top $x]
}

# Lay out a group of rows inside one guard ring
# Rows are given from the top down, each as: name devices
set groups {}
set group_top 0.0
proc group {name well ring rows} {
    global group_top groups points track_pitch channel_offset
    puts "layout: group $name"
    set y $group_top
    set margin 1.6
    set y [expr {$y - $margin}]
    set width 0.0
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
        lassign [mos_row $row $base $devices] bottom top right
        puts [format "layout:   row %s, %d devices, y %.2f to %.2f" $row [llength $devices] $bottom $top]
        lappend strips [expr {$bottom - 0.77}]
        set width [expr {max($width, $right)}]

        # Assign tracks, gate nets above the row and sources and drains below
        set k 0
        foreach net [lsort $gate_nets] {
            lappend channels [list $net $row.gate [expr {$top + $channel_offset + $k * $track_pitch}]]
            incr k
        }
        set k 0
        foreach net [lsort $sd_nets] {
            lappend channels [list $net $row.sd [expr {$bottom - $channel_offset - $k * $track_pitch}]]
            incr k
        }
        set y [expr {$bottom - $sd_height - 0.6}]
        lappend rungs [expr {$y - 0.6}]
        set y [expr {$y - 1.2 - $margin}]
    }

    # Close the ring, with tap rungs between rows to keep every diffusion within
    # 15 um of a tap
    set x1 -1.5
    set x2 [expr {$width + 0.5}]
    set y1 [lindex $rungs end]
    set y2 $group_top
    puts [format "layout:   ring %.2f %.2f %.2f %.2f, rungs %s" $x1 $y1 $x2 $y2 [lrange $rungs 0 end-1]]
    guard_ring $well $x1 $y1 $x2 $y2
    foreach rung [lrange $rungs 0 end-1] {
        tap_strip $well $x1 $rung $x2 [expr {$rung + 0.17}]
    }

    # Source and drain stubs cross the strip under each row, so it has no metal1
    foreach strip $strips {
        tap_strip $well $x1 $strip $x2 [expr {$strip + 0.17}] li
    }
    lappend groups [list $name $ring $x1 $channels]
    set group_top [expr {$y1 - 3.0}]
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

# Floor plan, from the top down
# Each net's trunk runs between the groups that use it, so groups that share the
# separation loop's nets (kk, K, D) are kept together.
group pmirror n vdd $output_mirrors
group nfold p vss $folding_mirrors
group cg p vss $common_gate
set sink_top $group_top
group sink p vss $sinks
group shifter p vss $shifter
group pair n K $pair
group pbias n vdd $top_bias_pmos
group nbias p vss $bias_nmos

# Trunk order from the groups outwards
# Sensitive trunks are kept apart by the short ones of the output mirrors.
set trunk_order {
    inp x1a inn x1b kk x1c D x2a K x2b G x2c B z1a pd z1b kfvf z2a d1 z2b d2
    sum_p f1 sum_n f2 dz vss vdd ib_buf nb nbc vb_pcas vb_ncas
}
foreach net $nets {
    if {[lsearch -exact $trunk_order $net] < 0} {lappend trunk_order $net}
}
set trunk_x [dict create]
set k 0
foreach net $trunk_order {
    dict set trunk_x $net [expr {-3.5 - $k * $trunk_pitch}]
    incr k
}
set spine_left [expr {-3.5 - ($k - 1) * $trunk_pitch - 0.2}]

# Compensation and input capacitors
# Everything on dz and the input capacitors is kept here, apart from the matched
# arrays, so that the network can be resized alone.
# They sit left of the trunks, level with the sinks.
set plates {}
set compensation_right [expr {$spine_left - 3.0}]
set compensation_y $sink_top

proc capacitor {instance w l top_net bottom_net} {
    global compensation_y compensation_right plates
    set name [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    lassign [dict get [cell_geometry $name] bbox] bx1 by1 bx2 by2
    set x [expr {$compensation_right - ($bx2 - $bx1)}]
    set y [expr {$compensation_y - ($by2 - $by1) - 2.0}]
    lassign [place $instance sky130_fd_pr__cap_mim_m3_1 $x $y [list w $w l $l]] name ox oy
    set layers [dict get [cell_geometry $name] layers]
    lassign [shift [dict get $layers mimcapcontact] $ox $oy] tx1 ty1 tx2 ty2
    lassign [shift [dict get $layers metal3] $ox $oy] bx1 by1 bx2 by2

    # Top plate rises above the cell, clear of the bottom plate's own metal4 strip
    set riser [expr {($tx1 + $tx2) / 2.0}]
    set over [expr {$by2 + 1.0}]
    rect metal4 [expr {$riser - 0.5}] [expr {$ty2 - 0.5}] [expr {$riser + 0.5}] [expr {$over + 0.5}]
    lappend plates [list $top_net metal4 $riser $over]

    # Bottom plate tab to a via on metal4
    rect metal3 $bx2 [expr {$by1 + 0.5}] [expr {$bx2 + 1.5}] [expr {$by1 + 1.5}]
    lappend plates [list $bottom_net metal3 [expr {$bx2 + 0.9}] [expr {$by1 + 1.0}]]
    set compensation_y [expr {$by1 - 1.0}]
}

# Resistors stand side by side, each one's top 3 um below its right neighbour's
# so that no two heads share a metal2 line.
proc resistors {list} {
    global compensation_y compensation_right plates
    set x $compensation_right
    set y_top $compensation_y
    set lowest $y_top
    foreach item $list {
        lassign $item instance length net_a net_b
        set parameters [list l $length]
        set name [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$parameters]
        lassign [dict get [cell_geometry $name] bbox] bx1 by1 bx2 by2
        set x [expr {$x - ($bx2 - $bx1)}]
        set y [expr {$y_top - ($by2 - $by1) - 2.0}]
        lassign [place $instance sky130_fd_pr__res_high_po_0p35 $x $y $parameters] name ox oy
        foreach r [dict get [cell_geometry $name] strips] net [list $net_a $net_b] {
            lassign [shift $r $ox $oy] x1 y1 x2 y2
            lappend plates [list $net metal1 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
        }
        set lowest [expr {min($lowest, $y)}]
        set x [expr {$x - 2.0}]
        set y_top [expr {$y_top - 3.0}]
    }
    set compensation_y [expr {$lowest - 2.0}]
}

puts "layout: compensation"
capacitor XCINP 12 12 inp vss
capacitor XCINN 12 12 inn vss
resistors {
    {XRZ 23 dz D}
    {XRLAG 64.6 kk kfvf}
}
capacitor XCZ 39 39 dz vss
capacitor XCLAG 29 29 kfvf kk

# Trunks on metal3, one a net, left of every group
puts "layout: wiring"
set span [dict create]

proc reach {net y} {
    global span
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set span $net [list $y $y]
    }
}

# Stubs on metal1, tracks on metal2
foreach item $groups {
    lassign $item name ring ring_x channels
    foreach channel $channels {
        lassign $channel net row_channel y
        set right [expr {$ring_x + 0.5}]
        foreach p $points {
            lassign $p pnet pchannel px py kind
            if {$pnet ne $net || $pchannel ne $row_channel} continue
            if {$kind eq "sd"} {
                rect metal1 [expr {$px - 0.115}] $y [expr {$px + 0.115}] [expr {$py + 0.1}]
            } else {
                rect metal1 [expr {$px - 0.15}] [expr {$py - 0.1}] [expr {$px + 0.15}] $y
            }
            square via1 $px $y $via_size
            set right [expr {max($right, $px + 0.3)}]
        }
        set tx [dict get $trunk_x $net]
        rect metal2 [expr {$tx - 0.2}] [expr {$y - $track_width / 2}] $right [expr {$y + $track_width / 2}]
        square via2 $tx $y 0.4
        reach $net $y
        if {$net eq $ring} {
            square via1 [expr {$ring_x + 0.085}] $y $via_size
        }
    }
}

# Capacitor plates and resistor heads
# Every wire of the compensation runs on metal4, because a metal2 wire from the left
# would cross the vias of group tracks at the trunks that it passes.
foreach plate $plates {
    lassign $plate net layer x y
    set tx [dict get $trunk_x $net]
    switch -- $layer {
        metal4 {
            hline metal4 $x $tx $y 1.0
        }
        metal3 {
            square via3 $x $y 0.4
            hline metal4 $x $tx $y 0.6
        }
        metal1 {
            square via1 $x $y $via_size
            hline metal2 $x [expr {$x + 0.8}] $y 0.4
            square via2 [expr {$x + 0.8}] $y 0.4
            hline metal3 [expr {$x + 0.8}] [expr {$x + 1.6}] $y 0.4
            square via3 [expr {$x + 1.6}] $y 0.4
            hline metal4 [expr {$x + 1.6}] $tx $y 0.6
        }
    }
    square via3 $tx $y 0.4
    reach $net $y
}

# Trunks with their labels at the top
set ports {vdd vss inp inn sum_p sum_n ib_buf}
set probes {K kk G D B pd}
foreach net $trunk_order {
    if {![dict exists $span $net]} continue
    lassign [dict get $span $net] low high
    set tx [dict get $trunk_x $net]
    set top [expr {$high + 0.5}]
    rect metal3 [expr {$tx - $trunk_width / 2}] [expr {$low - 0.3}] [expr {$tx + $trunk_width / 2}] $top
    if {[lsearch -exact [concat $ports $probes] $net] >= 0} {
        box_um [expr {$tx - 0.2}] [expr {$top - 0.4}] [expr {$tx + 0.2}] $top
        label $net c metal3
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {
            port make [expr {$index + 1}]
        }
    }
}

write_top
quit -noprompt
