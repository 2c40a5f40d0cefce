# StrongARM comparator layout

set top_cell ciia_comp
source [file join [file dirname [info script]] devices.tcl]

# Wiring rules (um)
set gap 0.5
set pitch 0.8
set clearance 0.6
set track_width 0.4
set via_size 0.36
set trunk_width 0.4

# The cell mirrors about x = 0. Everything below is given for the left half, whose
# nets inp, xp, outa, outa_n, seta, q and na become inn, xn, outb, outb_n, setb, qb
# and nb in the right half. Shared nets (vdd, vss, clk, tail) run through the axis.
proc both {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc both_square {layer x y size} {
    square $layer $x $y $size
    square $layer [expr {-$x}] $y $size
}

# Terminals, collected while devices are placed
# Each is: net channel x y direction kind, where direction leads from the device
# to its channel.
set points {}

proc add_point {net channel x y direction kind} {
    global points
    lappend points [list $net $channel $x $y $direction $kind]
}

# Place a device left of the axis and its mirror image right of it
# The nets are those of the left device, from its outer strip to its inner one.
# Gates leave on gate_side and sources and drains on the other side.
proc mos {left right model w l gate_side xc align y outer gate inner gate_channel sd_channel} {
    if {$gate_side eq "top"} {
        set contacts {botc 0 topc 1}
    } else {
        set contacts {botc 1 topc 0}
    }
    set parameters [concat [list w $w l $l nf 1 guard 0] $contacts]
    set probe [magic::gencell_makecell sky130::$model {*}$parameters]
    lassign [dict get [cell_geometry $probe] bbox] bx1 by1 bx2 by2
    set width [expr {$bx2 - $bx1}]
    set height [expr {$by2 - $by1}]
    set y0 [expr {$align eq "bottom" ? $y : $y - $height}]
    lassign [place $left $model [expr {$xc - $width / 2.0}] $y0 $parameters] name ox oy
    place $right $model [expr {-$xc - $width / 2.0}] $y0 $parameters
    set g [cell_geometry $name]

    # Sources and drains
    foreach r [dict get $g strips] net [list $outer $inner] {
        lassign [shift $r $ox $oy] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set channel $sd_channel
        if {$net eq "vdd"} {set channel ring_top}
        if {$gate_side eq "top"} {
            add_point $net $channel $x [expr {$y1 - 0.06}] down sd
        } else {
            add_point $net $channel $x [expr {$y2 + 0.06}] up sd
        }
    }

    # Gate contact
    lassign [shift [lindex [dict get $g gates] 0] $ox $oy] x1 y1 x2 y2
    both metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
    set x [expr {($x1 + $x2) / 2.0}]
    if {$gate_side eq "top"} {
        add_point $gate $gate_channel $x [expr {$y2 + 0.03}] up gate
    } else {
        add_point $gate $gate_channel $x [expr {$y1 - 0.03}] down gate
    }
    return [list $y0 [expr {$y0 + $height}]]
}

# Find the column centres, from the axis outwards
# Each column holds a PMOS device and the NMOS device below it with the same gate,
# and is as wide as the wider of the two.
set axis_gap 2.0
set column_widths {1.44 1.09 1.09 1.29 1.29 1.29 1.29}
set columns {}
set x [expr {-$axis_gap}]
foreach width $column_widths {
    lappend columns [expr {$x - $width / 2.0}]
    set x [expr {$x - $width - $gap}]
}
lassign $columns c_latch c_reset_out c_reset_x c_inv1 c_inv2 c_nand_set c_nand_hold
set row_left [expr {$x + $gap}]

# Find the pair and tail columns
set pair_width 2.58
set pair_gap 0.6
set pair_columns {}
set x [expr {-$pair_gap}]
foreach unit {1 2 3} {
    lappend pair_columns [expr {$x - $pair_width / 2.0}]
    set x [expr {$x - $pair_width - $gap}]
}
lassign $pair_columns c_pair_inner c_pair_outer c_pair_dummy
set c_tail -0.965

# Trunks on metal3, each midway between two columns
# Each is: net x channels. The xp trunk runs inside the latch column, nearest the axis.
proc between {a b} {
    return [expr {($a + $b) / 2.0}]
}
set q_trunk [between $c_nand_set $c_nand_hold]
set trunks [list \
    [list outa [between $c_latch $c_reset_out] {psd gate nsd1}] \
    [list xp [expr {$c_latch + 0.92}] {psd nsd1 nsd2}] \
    [list clk [between $c_reset_out $c_reset_x] {gate bottom}] \
    [list outa_n [between $c_reset_x $c_inv1] {psd gate nsd1}] \
    [list seta [between $c_inv1 $c_inv2] {psd gate nsd1}] \
    [list q $q_trunk {psd gate nsd1}]]

# Track levels in each channel, counted from the row above
# Nets that reach a channel from the row above take the upper levels. The
# cross-coupled pairs cross the axis twice, once in each direction (see below).
set levels {
    psd  {outa 0 outa_n 0 seta 0 q 0 xp 1}
    gate {clk 0 outa_n 0 outa 1 seta 1 outb 2 outa 3 outb 4 q 5 qb 6 q 7 qb 8}
    nsd1 {vss 0 outa 0 xp 0 outa_n 0 seta 1 na 1 q 2 inp 3}
    nsd2 {xp 0 tail 1 vss 2}
    bottom {clk 0}
}
# The second outa track only joins its trunk to the crossing
set bridges {{gate outa 3}}

set level_count {}
dict for {channel pairs} $levels {
    set count 0
    foreach {net level} $pairs {set count [expr {max($count, $level + 1)}]}
    dict set level_count $channel $count
}

# Floor plan, from the top down
puts "layout: placing devices"
set ring_width 0.17
set ring_top 0.0
set base [dict create]
set y [expr {$ring_top - $ring_width - $clearance}]
dict set base psd $y
set y [expr {$y - ([dict get $level_count psd] - 1) * $pitch - $clearance}]
set p_top $y
set p_bottom [expr {$p_top - 2.81}]

# Place the PMOS row, bottoms aligned below the tallest (XM5, 2.81 um)
set pfet sky130_fd_pr__pfet_01v8
set nfet sky130_fd_pr__nfet_01v8
mos XM5 XM6 $pfet 2 0.5 bottom $c_latch bottom $p_bottom outa outb vdd gate psd
mos XM7 XM8 $pfet 1 0.15 bottom $c_reset_out bottom $p_bottom vdd clk outa gate psd
mos XM9 XM10 $pfet 1 0.15 bottom $c_reset_x bottom $p_bottom vdd clk xp gate psd
mos XMIa1 XMIb1 $pfet 0.42 0.35 bottom $c_inv1 bottom $p_bottom vdd outa outa_n gate psd
mos XMIa3 XMIb3 $pfet 0.42 0.35 bottom $c_inv2 bottom $p_bottom vdd outa_n seta gate psd
mos XMA1 XMB1 $pfet 0.84 0.35 bottom $c_nand_set bottom $p_bottom q seta vdd gate psd
mos XMA2 XMB2 $pfet 0.84 0.35 bottom $c_nand_hold bottom $p_bottom vdd qb q gate psd
puts [format "layout:   PMOS row, y %.2f to %.2f" $p_bottom $p_top]

# Leave the gate channel between the wells
set n_ring_bottom [expr {$p_bottom - 0.5 - $ring_width}]
set y [expr {$n_ring_bottom - $clearance}]
dict set base gate $y
set y [expr {$y - ([dict get $level_count gate] - 1) * $pitch - $clearance}]
set p_ring_top $y
set n1_top [expr {$p_ring_top - $ring_width - 0.5}]

# Place the NMOS row, tops aligned
mos XM3 XM4 $nfet 2 0.5 top $c_latch top $n1_top outa outb xp gate nsd1
mos XMIa2 XMIb2 $nfet 0.42 0.35 top $c_inv1 top $n1_top vss outa outa_n gate nsd1
mos XMIa4 XMIb4 $nfet 0.42 0.35 top $c_inv2 top $n1_top vss outa_n seta gate nsd1
mos XMA4 XMB4 $nfet 0.84 0.35 top $c_nand_set top $n1_top na seta vss gate nsd1
mos XMA3 XMB3 $nfet 0.84 0.35 top $c_nand_hold top $n1_top na qb q gate nsd1
# XM3 is the tallest NMOS device of the row
set n1_bottom [expr {$n1_top - 2.57}]
puts [format "layout:   NMOS row, y %.2f to %.2f" $n1_bottom $n1_top]

# Place the input pair, two units a side, with a dummy at each end
set y [expr {$n1_bottom - $clearance}]
dict set base nsd1 $y
set y [expr {$y - ([dict get $level_count nsd1] - 1) * $pitch - $clearance}]
set pair_top $y
mos XM1B XM2B $nfet 4 2 top $c_pair_inner top $pair_top xp inp tail nsd1 nsd2
mos XM1A XM2A $nfet 4 2 top $c_pair_outer top $pair_top xp inp tail nsd1 nsd2
mos XDA XDB $nfet 4 2 top $c_pair_dummy top $pair_top vss vss vss ring_left nsd2
set pair_bottom [expr {$pair_top - 4.57}]
puts [format "layout:   pair row, y %.2f to %.2f" $pair_bottom $pair_top]

# Place the tail switch halves, gates down
set y [expr {$pair_bottom - $clearance}]
dict set base nsd2 $y
set y [expr {$y - ([dict get $level_count nsd2] - 1) * $pitch - $clearance}]
lassign [mos XMTA XMTB $nfet 1 0.15 bottom $c_tail top $y vss clk tail bottom nsd2] tail_bottom
set y [expr {$tail_bottom - $clearance}]
dict set base bottom $y
set p_ring_bottom [expr {$y - $clearance - $ring_width}]

# Draw the guard rings, with li only on the sides that gate wires cross
set ring_x [expr {$row_left - 0.6 - $ring_width}]
set ring_inner [expr {$ring_x + $ring_width}]
set ring_right [expr {-$ring_x}]
puts [format "layout: rings at x %.2f, y %.2f to %.2f and %.2f to %.2f" \
    $ring_x $n_ring_bottom $ring_top $p_ring_bottom $p_ring_top]
tap_strip n $ring_x [expr {$ring_top - $ring_width}] $ring_right $ring_top
tap_strip n $ring_x $n_ring_bottom $ring_right [expr {$n_ring_bottom + $ring_width}] li
tap_strip n $ring_x $n_ring_bottom $ring_inner $ring_top
tap_strip n [expr {$ring_right - $ring_width}] $n_ring_bottom $ring_right $ring_top
rect nwell [expr {$ring_x - 0.6}] [expr {$n_ring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$ring_top + 0.6}]
tap_strip p $ring_x [expr {$p_ring_top - $ring_width}] $ring_right $p_ring_top li
tap_strip p $ring_x $p_ring_bottom $ring_right [expr {$p_ring_bottom + $ring_width}]
tap_strip p $ring_x $p_ring_bottom $ring_inner $p_ring_top
tap_strip p [expr {$ring_right - $ring_width}] $p_ring_bottom $ring_right $p_ring_top

# Ends of tracks that leave the devices
# Each is: channel net x via, where via says if a via1 lands on the ring there.
set ring_via [expr {$ring_x + 0.085}]
set crossing_end -1.1
set extras [list \
    [list nsd1 vss $ring_via 1] \
    [list nsd2 vss $ring_via 1] \
    [list nsd1 inp [expr {$ring_x - 0.8}] 0] \
    [list nsd2 tail 0 0] \
    [list bottom clk 0 0] \
    [list gate outa $crossing_end 0] \
    [list gate outb $crossing_end 0] \
    [list gate q $crossing_end 0] \
    [list gate qb $crossing_end 0]]

proc level_y {channel level} {
    global base pitch
    return [expr {[dict get $base $channel] - $level * $pitch}]
}

proc net_levels {channel net {terminals 0}} {
    global levels bridges
    set found {}
    foreach {name level} [dict get $levels $channel] {
        if {$name ne $net} continue
        if {$terminals && [lsearch -exact $bridges "$channel $net $level"] >= 0} continue
        lappend found $level
    }
    return $found
}

# Run stubs on metal1 from each terminal to its tracks
puts "layout: wiring"
set ring_top_y [expr {$ring_top - $ring_width / 2.0}]
foreach p $points {
    lassign $p net channel x y direction kind
    set half [expr {$kind eq "gate" ? 0.15 : 0.115}]
    set inside [expr {$direction eq "up" ? -0.1 : 0.1}]
    switch -- $channel {
        ring_top {
            both metal1 [expr {$x - $half}] [expr {$y + $inside}] [expr {$x + $half}] $ring_top_y
        }
        ring_left {
            # The dummy gate runs out to the ring on its own metal1
            both metal1 $ring_x [expr {$y - 0.23}] $x $y
        }
        default {
            set ys {}
            foreach level [net_levels $channel $net 1] {
                set track [level_y $channel $level]
                lappend ys $track
                both_square via1 $x $track $via_size
            }
            set far [lindex [lsort -real $ys] [expr {$direction eq "up" ? "end" : 0}]]
            both metal1 [expr {$x - $half}] [expr {$y + $inside}] [expr {$x + $half}] $far
        }
    }
}

# Draw tracks on metal2 over the terminals, trunks and ends that each one joins
dict for {channel pairs} $levels {
    foreach {net level} $pairs {
        set xs {}
        if {[lsearch -exact $bridges "$channel $net $level"] < 0} {
            foreach p $points {
                lassign $p pnet pchannel px
                if {$pnet eq $net && $pchannel eq $channel} {lappend xs $px}
            }
        }
        foreach trunk $trunks {
            lassign $trunk tnet tx tchannels
            if {$tnet eq $net && [lsearch -exact $tchannels $channel] >= 0} {lappend xs $tx}
        }
        foreach extra $extras {
            lassign $extra echannel enet ex via
            if {$echannel ne $channel || $enet ne $net} continue
            lappend xs $ex
            if {$via} {both_square via1 $ex [level_y $channel $level] $via_size}
        }
        if {[llength $xs] == 0} {
            puts "layout:   warning, no track for $net in $channel"
            continue
        }
        set xs [lsort -real $xs]
        set y [level_y $channel $level]
        set h [expr {$track_width / 2.0}]
        both metal2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - $h}] [expr {[lindex $xs end] + 0.2}] [expr {$y + $h}]
    }
}

# Draw trunks with a via2 on each of their tracks
foreach trunk $trunks {
    lassign $trunk net x channels
    set ys {}
    foreach channel $channels {
        foreach level [net_levels $channel $net] {
            set y [level_y $channel $level]
            lappend ys $y
            both_square via2 $x $y 0.4
        }
    }
    set ys [lsort -real $ys]
    set h [expr {$trunk_width / 2.0}]
    both metal3 [expr {$x - $h}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $h}] [expr {[lindex $ys end] + 0.2}]
}

# Crossings of the cross-coupled nets at the axis
# In one crossing the upper left net jumps on metal3 to the lower right track, and
# the upper right net passes under it on metal1 to the lower left track. Each pair
# crosses twice, the second time as the mirror image of the first, so both nets
# carry the same jumps.
proc crossing {upper lower side} {
    global crossing_end via_size
    set y1 [level_y gate $upper]
    set y2 [level_y gate $lower]
    set end [expr {$side * $crossing_end}]
    set jump [expr {$side * 0.3}]
    rect metal2 $end [expr {$y1 - 0.2}] [expr {$jump + $side * 0.2}] [expr {$y1 + 0.2}]
    square via2 $jump $y1 0.4
    rect metal3 [expr {$jump - 0.2}] [expr {$y1 + 0.2}] [expr {$jump + 0.2}] [expr {$y2 - 0.2}]
    square via2 $jump $y2 0.4
    rect metal2 [expr {$jump - $side * 0.2}] [expr {$y2 - 0.2}] [expr {-$end}] [expr {$y2 + 0.2}]
    square via1 [expr {-$end}] $y1 $via_size
    rect metal1 [expr {-$end - 0.15}] $y1 [expr {-$end + 0.15}] [expr {$y2 - 0.15}]
    rect metal1 $end [expr {$y2 - 0.15}] [expr {-$end}] [expr {$y2 + 0.15}]
    square via1 $end $y2 $via_size
}
crossing 1 2 1
crossing 3 4 -1
crossing 5 6 1
crossing 7 8 -1

# Port labels in the schematic's order
proc port_label {net layer x y index} {
    box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make $index
}
port_label vdd metal1 0 $ring_top_y 1
port_label vss metal1 0 [expr {$p_ring_bottom + $ring_width / 2.0}] 2
port_label inp metal2 [expr {$ring_x - 0.8}] [level_y nsd1 [net_levels nsd1 inp]] 3
port_label inn metal2 [expr {0.8 - $ring_x}] [level_y nsd1 [net_levels nsd1 inp]] 4
port_label clk metal2 0 [level_y bottom [net_levels bottom clk]] 5
port_label q metal3 $q_trunk [level_y psd [net_levels psd q]] 6

write_top
quit -noprompt
