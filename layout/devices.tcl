# Shared layout procedures
# A cell script sets top_cell before it sources this file. Generated devices are saved in
# build/layout/TOP_CELL, so that scripts of different cells can run together.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set cells_dir [file join $out $top_cell]
file delete -force $cells_dir
file mkdir $cells_dir

drc off
snap internal
load $top_cell
set grid 0.005

proc q {v} {
    global grid
    return [expr {round($v / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Generators expect the default units, so microns are set only around a box
proc box_um {x1 y1 x2 y2} {
    set saved [units]
    units microns
    box [q $x1] [q $y1] [q $x2] [q $y2]
    units {*}$saved
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Read the contacts of a generated cell from its saved .mag
proc cell_geometry {name} {
    global cells_dir geometry top_cell
    if {[info exists geometry($name)]} {return $geometry($name)}
    set path [file join $cells_dir $name.mag]
    cellname filepath $name $cells_dir
    load $name
    save
    load $top_cell
    snap internal

    set scale 0.01
    set layer ""
    set bbox {1e9 1e9 -1e9 -1e9}
    set viali {}
    set layers [dict create]
    set fh [open $path]
    foreach line [split [read $fh] "\n"] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
            set scale [expr {0.01 * $num / $den}]
        } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
        } elseif {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            set r [list [expr {$a * $scale}] [expr {$b * $scale}] [expr {$c * $scale}] [expr {$d * $scale}]]
            if {$layer eq "checkpaint"} continue
            lassign $bbox bx1 by1 bx2 by2
            set bbox [list [expr {min($bx1, [lindex $r 0])}] [expr {min($by1, [lindex $r 1])}] \
                          [expr {max($bx2, [lindex $r 2])}] [expr {max($by2, [lindex $r 3])}]]
            if {$layer eq "viali"} {lappend viali $r}
            if {[dict exists $layers $layer]} {
                lassign [dict get $layers $layer] lx1 ly1 lx2 ly2
                dict set layers $layer [list [expr {min($lx1, [lindex $r 0])}] [expr {min($ly1, [lindex $r 1])}] \
                                            [expr {max($lx2, [lindex $r 2])}] [expr {max($ly2, [lindex $r 3])}]]
            } else {
                dict set layers $layer $r
            }
        }
    }
    close $fh

    set strips {}
    set gates {}
    foreach r $viali {
        lassign $r x1 y1 x2 y2
        if {($y2 - $y1) > ($x2 - $x1)} {
            lappend strips $r
        } else {
            lappend gates $r
        }
    }
    set strips [lsort -real -index 0 $strips]
    set gates [lsort -real -index 0 $gates]
    set geometry($name) [dict create bbox $bbox strips $strips gates $gates layers $layers]
    return $geometry($name)
}

proc shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Place a generated cell with its lower-left corner at x y
proc place {instance model x y parameters} {
    set name [magic::gencell_makecell sky130::$model {*}$parameters]
    set g [cell_geometry $name]
    lassign [dict get $g bbox] bx1 by1 bx2 by2
    set ox [q [expr {$x - $bx1}]]
    set oy [q [expr {$y - $by1}]]
    box 0 0 0 0
    set saved [units]
    units microns
    getcell $name child 0 0 parent $ox $oy
    units {*}$saved
    identify $instance
    return [list $name $ox $oy [expr {$bx2 - $bx1}] [expr {$by2 - $by1}]]
}

# Tap ring of width 0.17 on li, strapped on metal1
proc guard_ring {well x1 y1 x2 y2} {
    if {$well eq "n"} {
        rect nwell [expr {$x1 - 0.6}] [expr {$y1 - 0.6}] [expr {$x2 + 0.6}] [expr {$y2 + 0.6}]
    }
    set w 0.17
    tap_strip $well $x1 $y1 $x2 [expr {$y1 + $w}]
    tap_strip $well $x1 [expr {$y2 - $w}] $x2 $y2
    tap_strip $well $x1 $y1 [expr {$x1 + $w}] $y2
    tap_strip $well [expr {$x2 - $w}] $y1 $x2 $y2
}

# One straight tap strip, 0.17 um wide, with its contacts held back from the ends
proc tap_strip {well x1 y1 x2 y2 {strap metal1}} {
    if {$well eq "n"} {
        set tap nsubdiff
        set contact nsubdiffcont
    } else {
        set tap psubdiff
        set contact psubdiffcont
    }
    set inset 0.5
    rect $tap $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2
    } else {
        rect $contact $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
    }
    if {$strap ne "metal1"} return
    if {$x2 - $x1 > $y2 - $y1} {
        rect viali [expr {$x1 + $inset}] $y1 [expr {$x2 - $inset}] $y2
    } else {
        rect viali $x1 [expr {$y1 + $inset}] $x2 [expr {$y2 - $inset}]
    }
    set m 0.06
    rect metal1 [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]
}

# Straight wire between two points on one layer, overlapping the vias at its ends
proc hline {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}


# Write the top cell as GDS
proc write_top {} {
    global out top_cell
    select top cell
    puts "layout: writing [file join $out $top_cell.gds]"
    gds write [file join $out $top_cell.gds]
}

# Join the gate contacts of every finger on metal1; returns x1 y1 x2 y2 of the bar
proc gate_bar {gates ox oy} {
    set xs {}
    foreach r $gates {
        lassign [shift $r $ox $oy] x1 y1 x2 y2
        lappend xs $x1 $x2
    }
    set xs [lsort -real $xs]
    set gx1 [lindex $xs 0]
    set gx2 [lindex $xs end]
    rect metal1 [expr {$gx1 - 0.06}] [expr {$y1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$y2 + 0.03}]
    return [list $gx1 $y1 $gx2 $y2]
}

# Tracks of one row: gate nets above it from top, source and drain nets below it from
# bottom, one track pitch apart; returns them as net channel y
proc row_tracks {row top bottom above below} {
    global channel_offset track_pitch
    set tracks {}
    set k 0
    foreach net [lsort $above] {
        lappend tracks [list $net $row.gate [expr {$top + $channel_offset + $k * $track_pitch}]]
        incr k
    }
    set k 0
    foreach net [lsort $below] {
        lappend tracks [list $net $row.sd [expr {$bottom - $channel_offset - $k * $track_pitch}]]
        incr k
    }
    return $tracks
}
