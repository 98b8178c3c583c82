units microns
load mdac1_array -force
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] paint.tcl]

# UNIT
magic::gencell sg13g2::cap_cmim unit w 9.13 l 9.13 guard 0
set unit [instance list celldef unit]
select cell unit
delete

set plate 10.33
set half_plate [expr {$plate / 2.0}]

# GRID
# Ten columns and four rows. The outer ring holds dummies, the core two rows of four units each half.
# The side gaps are wider, for the bottom-plate risers and the vias that tie the dummies' plates.
set gaps {2.4 1.2 1.2 1.2 1.2 1.2 1.2 1.2 2.4}
set column_x {0.0}
foreach gap $gaps {
    lappend column_x [expr {[lindex $column_x end] + $plate + $gap}]
}
set channel 3.5
set row_y [list 0.0 [expr {$plate + $channel}]]
lappend row_y [expr {[lindex $row_y 1] + $plate + 1.2}]
lappend row_y [expr {[lindex $row_y 2] + $plate + $channel}]

# S for Cs, F for Cf and D for a dummy, rows from the bottom. The negative half mirrors the positive one.
set pattern {
    {D D D D D D D D D D}
    {D S F F S S F F S D}
    {D F S S F F S S F D}
    {D D D D D D D D D D}
}

set count 0
for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 10} {incr column} {
        set x [lindex $column_x $column]
        set y [lindex $row_y $row]
        box position ${x}um ${y}um
        getcell $unit child 0 0
        identify unit_$count
        incr count
    }
}

# TOP PLATES
# Each half is a ladder of TopMetal1 over its own eight units. The bottom-plate tabs and tracks stay in
# the channels outside the core rows, and the dummies close the ladder in.
set strap 3.0
foreach {net first last} {sump 1 4 sumn 5 8} {
    set x1 [expr {[lindex $column_x $first] - $strap / 2.0}]
    set x2 [expr {[lindex $column_x $last] + $strap / 2.0}]
    foreach row {1 2} {
        set y [lindex $row_y $row]
        paint_box metal6 $x1 [expr {$y - $strap / 2.0}] $x2 [expr {$y + $strap / 2.0}]
    }
    for {set column $first} {$column <= $last} {incr column} {
        set x [lindex $column_x $column]
        paint_box metal6 [expr {$x - $strap / 2.0}] [lindex $row_y 1] [expr {$x + $strap / 2.0}] [lindex $row_y 2]
    }
}

# BOTTOM PLATES
# The channel below row 1 carries bs next to the units and bf further out, the channel above row 2 the
# reverse, so that Cs and Cf each have two short and two long tabs.
# Via4 must stay 0.81 um off a MIM (MIM.i), so the near track lies 0.6 um outside the plates.
set track 0.8
set low_edge [expr {[lindex $row_y 1] - $half_plate}]
set high_edge [expr {[lindex $row_y 2] + $half_plate}]
set track_y(s,1) [expr {$low_edge - 0.6}]
set track_y(f,1) [expr {$low_edge - 2.0}]
set track_y(f,2) [expr {$high_edge + 0.6}]
set track_y(s,2) [expr {$high_edge + 2.0}]

# The risers of each half run down its side gap in metal3 to the pins below the array.
set riser_bottom [expr {[lindex $row_y 0] - $half_plate - 1.0}]
foreach {half first last direction} {p 1 4 1 n 8 5 -1} {
    set gap_edge [expr {[lindex $column_x [expr {$first - $direction}]] + $direction * $half_plate}]
    set end_x [expr {[lindex $column_x $last] + $direction * 0.9}]

    foreach {kind offset} {s 0.6 f 1.8} {
        set x [expr {$gap_edge + $direction * $offset}]
        set riser_x(b$kind$half) $x
        paint_box metal3 [expr {$x - 0.25}] $riser_bottom [expr {$x + 0.25}] [expr {$track_y($kind,2) + 0.45}]
        foreach row {1 2} {
            set y $track_y($kind,$row)
            set from [expr {$x - $direction * 0.35}]
            paint_box metal4 [expr {min($from, $end_x)}] [expr {$y - $track / 2.0}] [expr {max($from, $end_x)}] [expr {$y + $track / 2.0}]
            cut via3 $x $y
        }
    }

    for {set column $first} {$column != $last + $direction} {incr column $direction} {
        set x [lindex $column_x $column]
        foreach {row side} {1 -1 2 1} {
            set kind [string tolower [string index [lindex $pattern $row] [expr {2 * $column}]]]
            set y $track_y($kind,$row)
            set edge [expr {[lindex $row_y $row] + $side * $half_plate}]
            set end [expr {$y + $side * ($track / 2.0)}]
            paint_box metal5 [expr {$x - 0.8}] [expr {min($edge, $end)}] [expr {$x + 0.8}] [expr {max($edge, $end)}]
            cut via4 [expr {$x - 0.4}] $y
            cut via4 [expr {$x + 0.4}] $y
        }
    }
}

# DUMMIES
# Both plates of every dummy go to vss. Metal5 bridges join the bottom plates around the ring, TopMetal1
# joins the top plates above them, and TopVia1 ties the two in the wide side gaps, clear of the contacts.
set last_row [expr {[llength $row_y] - 1}]
set last_column [expr {[llength $column_x] - 1}]
foreach row [list 0 $last_row] {
    set y [lindex $row_y $row]
    set x1 [lindex $column_x 0]
    set x2 [lindex $column_x end]
    paint_box metal5 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    paint_box metal6 $x1 [expr {$y - $strap / 2.0}] $x2 [expr {$y + $strap / 2.0}]
    foreach column [list 0 [expr {$last_column - 1}]] {
        set x [expr {([lindex $column_x $column] + [lindex $column_x [expr {$column + 1}]]) / 2.0}]
        paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}
foreach column [list 0 $last_column] {
    set x [lindex $column_x $column]
    set y1 [lindex $row_y 0]
    set y2 [lindex $row_y end]
    paint_box metal5 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
    paint_box metal6 [expr {$x - $strap / 2.0}] $y1 [expr {$x + $strap / 2.0}] $y2
}

# LABELS
set ports {sump sumn bsp bfp bsn bfn vss}
proc pin {net layer x y} {
    global ports
    box values [expr {$x - 0.25}]um [expr {$y - 0.25}]um [expr {$x + 0.25}]um [expr {$y + 0.25}]um
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}
pin sump metal6 [lindex $column_x 2] [lindex $row_y 1]
pin sumn metal6 [lindex $column_x 7] [lindex $row_y 1]
pin vss metal6 [lindex $column_x 0] [lindex $row_y 0]
foreach net {bsp bfp bsn bfn} {
    pin $net metal3 $riser_x($net) [expr {$riser_bottom + 0.25}]
}

select top cell
writeall force
gds write mdac1_array
quit -noprompt
