# Trim DAC layout

set top_cell ciia_dac
source [file join [file dirname [info script]] devices.tcl]

# Wiring rules (um)
set track_pitch 0.6
set track_width 0.3
set trunk_pitch 0.8
set trunk_width 0.4
set via1_size 0.36
set via2_size 0.4
set gap 1.0

# Horizontal wires to the trunks, each: net y right_end
set wires {}

proc wire {net y x} {
    global wires
    lappend wires [list $net $y $x]
}

# Place an existing generated cell with its origin at x y
proc put {instance name ox oy} {
    box 0 0 0 0
    set saved [units]
    units microns
    getcell $name child 0 0 parent [q $ox] [q $oy]
    units {*}$saved
    identify $instance
}

# Split the contacts of a cell into source and drain strips and gate contacts
# A gate contact lies above the diffusion. The square one of a minimum device is
# otherwise taken for a strip.
proc terminals {name} {
    set g [cell_geometry $name]
    set layers [dict get $g layers]
    foreach diffusion {pdiff ndiff} {
        if {[dict exists $layers $diffusion]} {
            lassign [dict get $layers $diffusion] dx1 dy1 dx2 dy2
        }
    }
    set strips {}
    set gates {}
    foreach r [concat [dict get $g strips] [dict get $g gates]] {
        if {[lindex $r 1] >= $dy2 - 0.001} {
            lappend gates $r
        } else {
            lappend strips $r
        }
    }
    return [list [lsort -real -index 0 $strips] [lsort -real -index 0 $gates] $dy1 [dict get $g bbox]]
}

# Keep the rightmost point of each track
proc extend {reach key y x} {
    if {[dict exists $reach $key]} {
        set x [expr {max($x, [lindex [dict get $reach $key] 1])}]
    }
    dict set reach $key [list $y $x]
    return $reach
}

proc via1 {x y} {
    global via1_size
    square via1 $x $y $via1_size
}

proc via2 {x y} {
    global via2_size
    square via2 $x $y $via2_size
}

# Unit array
# Seven columns of units between vertical tap strips: a dummy column, three of DAC
# units, a dummy column and two of the reference. Row 0 and row 25 are dummies.
# Every unit has its source on the tap at its left, so columns are not mirrored.
set unit_model sky130_fd_pr__pfet_01v8_lvt
set unit [magic::gencell_makecell sky130::$unit_model w 0.5 l 16 nf 1 guard 0 botc 0 topc 1]
lassign [terminals $unit] unit_strips unit_gates unit_diff_bottom
lassign [lindex $unit_strips 0] sx1 sy1 sx2 sy2
lassign [lindex $unit_strips 1] dx1 dy1 dx2 dy2
lassign [lindex $unit_gates 0] gx1 gy1 gx2 gy2
set pitch_x 17.35
set pitch_y 1.4
set columns 7
set rows 26
set unit_dx 8.76

# Upper half of the DAC units, top row first, one letter a bit (H the half step,
# K the common-mode copy). The lower half is the point reflection of this one, in
# which the image of the half-step unit is bit 0, so every bit's centroid is the
# centre of the array.
set upper {
    4 4 5
    K 5 5
    5 2 3
    5 5 4
    5 4 2
    5 5 4
    3 K K
    4 3 5
    1 5 5
    4 4 5
    K 5 5
    5 H 3
}
set drain_of {0 s0 1 s1 2 s2 3 s3 4 s4 5 s5 H sh K vbn R sref}
set track_offset {s5 7.3 s4 6.5 s3 5.7 s2 4.9 s1 4.1 s0 3.3 sh 2.5 vbn 1.7 sref 7.3 idac -6.0}

# Fill the map: DAC units, their reflection, the reference, then dummies
set row 24
foreach {a b c} $upper {
    foreach letter [list $a $b $c] column {1 2 3} {
        set map($row,$column) $letter
        set image [expr {$letter eq "H" ? "0" : $letter}]
        set map([expr {25 - $row}],[expr {4 - $column}]) $image
    }
    incr row -1
}
for {set row 5} {$row <= 20} {incr row} {
    set map($row,5) R
    set map($row,6) R
}

puts "layout: unit array, $columns columns of $rows rows"
set counts [dict create]
set column_tracks [dict create]
set dummies 0
for {set row 0} {$row < $rows} {incr row} {
    set oy [expr {$row * $pitch_y}]
    for {set column 0} {$column < $columns} {incr column} {
        set tap_x [expr {$column * $pitch_x}]
        set ox [expr {$tap_x + $unit_dx}]
        set letter [expr {[info exists map($row,$column)] ? $map($row,$column) : "D"}]

        # Name the unit as in the schematic
        set n [expr {[dict exists $counts $letter] ? [dict get $counts $letter] : 0}]
        dict incr counts $letter
        switch -- $letter {
            D {set instance XMD$dummies; incr dummies}
            H {set instance XMUH}
            K {set instance XMK$n}
            R {set instance XMR$n}
            default {set instance XMU${letter}_$n}
        }
        put $instance $unit $ox $oy

        # Source to the tap on the left
        rect locali $tap_x [expr {$oy + $sy1}] [expr {$ox + $sx2}] [expr {$oy + $sy2}]
        set sd_y [expr {$oy + ($dy1 + $dy2) / 2.0}]
        set gate_y [expr {$oy + ($gy1 + $gy2) / 2.0}]

        if {$letter eq "D"} {
            # Dummy: drain to the next tap, gate to the source
            rect locali [expr {$ox + $dx1}] [expr {$oy + $dy1}] [expr {$tap_x + $pitch_x + 0.17}] [expr {$oy + $dy2}]
            rect metal1 [expr {$ox + $sx1 - 0.03}] [expr {$oy + $sy1 - 0.06}] [expr {$ox + $gx1 + 0.05}] [expr {$oy + $gy2 + 0.03}]
            continue
        }

        # Drain and gate over metal2 jogs to the column tracks on metal3
        set net [dict get $drain_of $letter]
        set drain_x [expr {$ox + ($dx1 + $dx2) / 2.0}]
        set track_x [expr {$ox + [dict get $track_offset $net]}]
        via1 $drain_x $sd_y
        hline metal2 $drain_x $track_x $sd_y 0.4
        via2 $track_x $sd_y
        set idac_x [expr {$ox + [dict get $track_offset idac]}]
        via1 [expr {$idac_x + 0.6}] $gate_y
        hline metal2 $idac_x [expr {$idac_x + 0.6}] $gate_y 0.4
        via2 $idac_x $gate_y
        foreach {track y} [list $net $sd_y idac $gate_y] {
            set key [list $track [expr {$track eq "idac" ? $idac_x : $track_x}]]
            if {[dict exists $column_tracks $key]} {
                dict set column_tracks $key [expr {max([dict get $column_tracks $key], $y)}]
            } else {
                dict set column_tracks $key $y
            }
        }
    }
}
puts "layout:   units [dict get $counts R] reference, $dummies dummies"

# Tap strips between columns and the ring around the array
set poly_top 0.555
set array_top [expr {($rows - 1) * $pitch_y + $poly_top + 0.3}]
set array_bottom [expr {-0.56 - 0.3 - 0.17}]
set array_right [expr {$columns * $pitch_x + 0.17}]
guard_ring n 0 $array_bottom $array_right [expr {$array_top + 0.17}]
for {set column 1} {$column < $columns} {incr column} {
    set x [expr {$column * $pitch_x}]
    tap_strip n $x $array_bottom [expr {$x + 0.17}] [expr {$array_top + 0.17}] li
}
set tie_y [expr {$array_bottom + 0.085}]
via1 0.085 $tie_y
wire vdd $tie_y 0.085

# Channel under the array, a track a net
set channel_nets {s5 s4 s3 s2 s1 s0 sh vbn sref idac}
set k 0
foreach net $channel_nets {
    set y [expr {$array_bottom - 0.6 - $k * $track_pitch}]
    set right 0
    dict for {key top} $column_tracks {
        lassign $key track x
        if {$track ne $net} continue
        rect metal3 [expr {$x - 0.15}] [expr {$y - 0.2}] [expr {$x + 0.15}] [expr {$top + 0.2}]
        via2 $x $y
        set right [expr {max($right, $x)}]
    }
    hline metal2 0 $right $y $track_width
    wire $net $y 0
    incr k
}
set group_top [expr {$array_bottom - 0.6 - $k * $track_pitch - 2.5}]

# Rows of other devices, each inside a guard ring
# Devices are given as: instance model finger_width length fingers source gate drain
# A row has its gate nets on tracks above it, unless it has one gate net, which
# then runs on metal2 along the gate line. Sources on the ring's net drop on
# local interconnect to a tap strip under the row, and the rest on metal1 to
# tracks under that strip.
proc device_row {y devices ring} {
    global gap track_pitch track_width
    set gate_nets {}
    set sd_nets {}
    foreach device $devices {
        lassign $device instance model w l nf source gate drain
        if {[lsearch -exact $gate_nets $gate] < 0} {lappend gate_nets $gate}
        foreach net [list $source $drain] {
            if {$net ne $ring && [lsearch -exact $sd_nets $net] < 0} {lappend sd_nets $net}
        }
    }
    set direct [expr {[llength $gate_nets] == 1}]
    set gate_track [dict create]
    if {$direct} {
        set line_top [expr {$y - 0.5}]
    } else {
        set k 0
        foreach net $gate_nets {
            dict set gate_track $net [expr {$y - 0.4 - $k * $track_pitch}]
            incr k
        }
        set line_top [expr {$y - 0.4 - ($k - 1) * $track_pitch - 0.55}]
    }

    # Place with the gate lines level
    set x 0.0
    set placed {}
    set bottom 1e9
    foreach device $devices {
        lassign $device instance model w l nf source gate drain
        set name [magic::gencell_makecell sky130::$model w $w l $l nf $nf guard 0 botc 0 topc 1]
        lassign [terminals $name] strips gates diff_bottom bbox
        lassign $bbox bx1 by1 bx2 by2
        set top_contact [lindex [lsort -real -index 3 $gates] end 3]
        set oy [expr {$line_top - 0.03 - $top_contact}]
        set ox [expr {$x - $bx1}]
        put $instance $name $ox $oy
        lappend placed [list $ox $oy $strips $gates $source $gate $drain]
        set bottom [expr {min($bottom, $oy + $diff_bottom)}]
        set x [expr {$x + $bx2 - $bx1 + $gap}]
    }
    set right [expr {$x - $gap}]

    # Tap strip under the row, then the source and drain tracks
    set rung_top [expr {$bottom - 0.3}]
    set rung_bottom [expr {$rung_top - 0.17}]
    set sd_track [dict create]
    set k 0
    foreach net $sd_nets {
        dict set sd_track $net [expr {$rung_bottom - 0.45 - $k * $track_pitch}]
        incr k
    }
    set next [expr {$rung_bottom - 0.45 - ($k - 1) * $track_pitch - 0.55}]
    set reach [dict create]

    foreach item $placed {
        lassign $item ox oy strips gates source gate drain

        # Gate line across every finger
        lassign [gate_bar $gates $ox $oy] gx1 y1 gx2 y2
        if {$direct} {
            lassign [shift [lindex $gates 0] $ox $oy] x1 y1 x2 y2
            set gy [expr {($y1 + $y2) / 2.0}]
            set px [expr {($x1 + $x2) / 2.0}]
            via1 $px $gy
            set reach [extend $reach gate $gy $px]
        } else {
            set ty [dict get $gate_track $gate]
            set px [expr {($gx1 + $gx2) / 2.0}]
            rect metal1 [expr {$px - 0.15}] [expr {$y2 - 0.1}] [expr {$px + 0.15}] $ty
            via1 $px $ty
            set reach [extend $reach $gate.g $ty $px]
        }

        # Sources and drains alternate along the strips
        set i 0
        foreach r $strips {
            lassign [shift $r $ox $oy] x1 y1 x2 y2
            set net [expr {$i % 2 == 0 ? $source : $drain}]
            incr i
            set px [expr {($x1 + $x2) / 2.0}]
            if {$net eq $ring} {
                rect locali $x1 $rung_bottom $x2 [expr {$y1 + 0.05}]
                continue
            }
            set ty [dict get $sd_track $net]
            rect metal1 [expr {$px - 0.115}] $ty [expr {$px + 0.115}] [expr {$y1 + 0.04}]
            via1 $px $ty
            set reach [extend $reach $net.sd $ty $px]
        }
    }

    # Tracks run left to the trunks
    dict for {key value} $reach {
        lassign $value ty px
        set net [expr {$key eq "gate" ? [lindex $gate_nets 0] : [lindex [split $key .] 0]}]
        hline metal2 -1.0 [expr {$px + 0.1}] $ty $track_width
        wire $net $ty -1.0
    }
    return [list $rung_bottom $rung_top $next $right]
}

proc group {name well ring rows} {
    global group_top
    puts "layout: group $name"
    set y [expr {$group_top - 0.6}]
    set width 0.0
    set rungs {}
    foreach {row devices} $rows {
        lassign [device_row $y $devices $ring] rung_bottom rung_top next right
        puts [format "layout:   row %s, %d devices, down to %.2f" $row [llength $devices] $next]
        lappend rungs $rung_bottom
        set width [expr {max($width, $right)}]
        set y $next
    }
    set x1 -1.5
    set x2 [expr {$width + 0.5}]
    set y1 [expr {$y - 0.2}]
    guard_ring $well $x1 $y1 $x2 $group_top
    foreach rung $rungs {
        tap_strip $well $x1 $rung $x2 [expr {$rung + 0.17}] li
    }
    via1 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}]
    hline metal2 -1.0 [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] 0.3
    wire $ring [expr {$y1 + 0.085}] -1.0
    set group_top [expr {$y1 - 3.0}]
}

# Cascodes, the reference cascode and the cascode bias
set lvt sky130_fd_pr__pfet_01v8_lvt
group cascodes n vdd [list \
    upper [list \
        [list XMC5 $lvt 1 1.25 32 s5 vbc c5] \
        [list XMC4 $lvt 1 1.25 16 s4 vbc c4] \
        [list XMC3 $lvt 1 1.25 8 s3 vbc c3] \
        [list XMC2 $lvt 1 1.25 4 s2 vbc c2]] \
    lower [list \
        [list XMC1 $lvt 1 1.25 2 s1 vbc c1] \
        [list XMC0 $lvt 1 1.25 1 s0 vbc c0] \
        [list XMCH $lvt 1 1.25 1 sh vbc ch] \
        [list XMCR $lvt 1 1.25 32 sref vbc idac] \
        [list XMPB1 $lvt 1.2 16 1 vdd vbc vbm] \
        [list XMPB2 $lvt 1.2 16 1 vbm vbc vbc]]]

# Switch pairs with the PMOS of their inverters, bit 5 first
set switches {}
foreach bit {5 4 3 2 1 0} width {4 2 1 0.5 0.5 0.5} {
    lappend switches \
        [list XMSP$bit $lvt $width 0.35 1 c$bit db$bit sum_p] \
        [list XMSN$bit $lvt $width 0.35 1 c$bit d$bit sum_n] \
        [list XMIP$bit sky130_fd_pr__pfet_01v8 0.42 0.15 1 vdd d$bit db$bit]
}
lappend switches \
    [list XMSHN $lvt 0.5 0.35 1 ch hold sum_n] \
    [list XMSHD $lvt 0.5 0.35 1 ch holdb vss] \
    [list XMIPH sky130_fd_pr__pfet_01v8 0.42 0.15 1 vdd hold holdb]
group switches n vdd [list switches $switches]

# NMOS of the inverters, then the common-mode return mirror
# Rows of MNP and MNN are placed so that both centroids are the mirror's centre,
# with the diode rows either side of it.
set nmos sky130_fd_pr__nfet_01v8
set inverters {}
foreach bit {5 4 3 2 1 0} {
    lappend inverters [list XMIN$bit $nmos 0.42 0.15 1 vss d$bit db$bit]
}
lappend inverters [list XMINH $nmos 0.42 0.15 1 vss hold holdb]
set mirror_rows [list inverters $inverters]
set count [dict create P 0 N 0 B 0]
foreach letter {P N N P N P P B C B N N P N P N P} {
    switch -- $letter {
        P {set device [list XMNP[dict get $count P] $nmos 0.5 12 9 vss vbn sum_p]}
        N {set device [list XMNN[dict get $count N] $nmos 0.5 12 9 vss vbn sum_n]}
        B {set device [list XMNB[dict get $count B] $nmos 0.5 12 8 vss vbn vbn]}
        C {set device [list XMNC $nmos 0.5 12 8 vss vbn vbc]}
    }
    dict incr count $letter
    lappend mirror_rows mirror_[expr {[llength $mirror_rows] / 2}] [list $device]
}
group nmos p vss $mirror_rows

# Trunks on metal3, left of everything, with the ports labelled at their tops
# Trunks whose spans do not overlap share a column, the longest nearest the cells.
puts "layout: trunks"
set ports {vdd vss sum_p sum_n idac d0 d1 d2 d3 d4 d5 hold}
set span [dict create]
foreach item $wires {
    lassign $item net y x
    if {[dict exists $span $net]} {
        lassign [dict get $span $net] low high
        dict set span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set span $net [list $y $y]
    }
}
set by_length [lsort -real -decreasing -index 1 [lmap {net range} $span {
    list $net [expr {[lindex $range 1] - [lindex $range 0]}]
}]]
set column_spans [dict create]
foreach item $by_length {
    set net [lindex $item 0]
    lassign [dict get $span $net] low high
    set low [expr {$low - 0.3}]
    set top [expr {$high + 0.6}]
    set k 0
    while {[dict exists $column_spans $k]} {
        set free 1
        foreach used [dict get $column_spans $k] {
            lassign $used ulow utop
            if {$low < $utop + 0.5 && $top > $ulow - 0.5} {set free 0}
        }
        if {$free} break
        incr k
    }
    dict lappend column_spans $k [list $low $top]
    set tx [expr {-3.0 - $k * $trunk_pitch}]
    foreach wire $wires {
        lassign $wire wnet y x
        if {$wnet ne $net} continue
        hline metal2 $tx $x $y $track_width
        via2 $tx $y
    }
    rect metal3 [expr {$tx - $trunk_width / 2}] $low [expr {$tx + $trunk_width / 2}] $top
    set index [lsearch -exact $ports $net]
    if {$index >= 0} {
        box_um [expr {$tx - 0.2}] [expr {$top - 0.4}] [expr {$tx + 0.2}] $top
        label $net c metal3
        port make [expr {$index + 1}]
    }
}
puts "layout: [dict size $span] trunks in [dict size $column_spans] columns"

write_top
quit -noprompt
