units microns
load mdac1_cmfb -force
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] paint.tcl]

source [file join [file dirname [info script]] row.tcl]

# BUSES
# Clocks at the bottom, the supplies between them and the capacitor nets, and the quiet vbp and cmfb on
# top, right under the capacitors that load them.
buses {ph_a ph_ab ph_s ph_sb vdd vcm vss r2pt r2nt voutp voutn r2pb r2nb vbp cmfb}

# QUIET SWITCHES
# The cmfb and vbp switches carry their wells on their sources, so source and ring share one riser. The gate
# and drain risers go on the far side of the device, away from that riser, to keep the clock off the quiet
# node. With side = 1 the source riser is on the right. Returns the x where the next device may begin.
proc quiet {name type w x side drain gate source} {
    set def [place $name $type w $w l 0.13 nf 1 guard 1 conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0]
    set pair [list [list $gate $drain] [list $source]]
    if {$side < 0} {
        set pair [list [list $source] [list $drain $gate]]
    }
    lassign $pair left right
    set half 0.255
    set centre [expr {$x + 0.7 * [llength $left] + 0.8 + 0.66 + $half}]
    box position ${centre}um 0um
    getcell $def child 0 0
    identify $name

    set ring [expr {$half + 0.66}]
    lassign [heights $w] low_y high_y gate_y body_y
    cut via1 [expr {$centre - $half}] $low_y
    cut via1 [expr {$centre + $half}] $high_y
    paint_box metal2 [expr {$centre - $half - 0.15}] [expr {-$gate_y - 0.1}] [expr {$centre + $half + 0.15}] [expr {-$gate_y + 0.1}]

    # Start of each strap, the drain on the stripe next to its column
    if {$side > 0} {
        set strap($drain) [list [expr {$centre - $half}] $low_y]
        set strap($source) [list [expr {$centre + $half}] $high_y]
    } else {
        set strap($source) [list [expr {$centre - $half}] $low_y]
        set strap($drain) [list [expr {$centre + $half}] $high_y]
    }
    set strap($gate) [list $centre $gate_y]

    set column [expr {$centre - $ring - 0.8}]
    foreach net [lreverse $left] {
        set column_of($net) $column
        set column [expr {$column - 0.7}]
    }
    set column [expr {$centre + $ring + 0.8}]
    foreach net $right {
        set column_of($net) $column
        set end $column
        set column [expr {$column + 0.7}]
    }

    foreach net [list $drain $gate $source] {
        lassign $strap($net) from y
        set to $column_of($net)
        paint_box metal2 [expr {min($from, $to) - 0.15}] [expr {$y - 0.1}] [expr {max($from, $to) + 0.15}] [expr {$y + 0.1}]
        riser $net $to $y
    }

    # Ring tap, strapped to the source column
    set tap [expr {$centre + $side * ($ring + 0.05)}]
    set inner [expr {$tap - $side * 0.28}]
    set outer [expr {$tap + $side * 0.25}]
    paint_box metal1 [expr {min($inner, $outer)}] [expr {$body_y - 0.2}] [expr {max($inner, $outer)}] [expr {$body_y + 0.2}]
    cut via1 $tap $body_y
    set to $column_of($source)
    set source_y [lindex $strap($source) 1]
    paint_box metal2 [expr {min($tap, $to) - 0.15}] [expr {$body_y - 0.1}] [expr {max($tap, $to) + 0.15}] [expr {$body_y + 0.1}]
    paint_box metal2 [expr {$to - 0.15}] [expr {$body_y - 0.1}] [expr {$to + 0.15}] [expr {$source_y + 0.1}]

    # Wells on other nets need 1.8 um of p-well between them (NW.b1).
    return [expr {$end + 2.0}]
}

# SWITCHES, LEFT HALF
# The output reset's nmos ends left of x = -40, and its pmos closes the right half.
single xrsn sg13_lv_nmos 5 0.13 2 -48.0 voutp voutn ph_s vss
set x -40.0
set x [single xs2pan sg13_lv_nmos 4 0.13 1 $x r2pt vcm ph_a vss]
set x [single xs2pap sg13_lv_pmos 4 0.13 1 $x r2pt vcm ph_ab vdd]
set x [single xs2pbn sg13_lv_nmos 4 0.13 1 $x r2pt voutp ph_s vss]
set x [single xs2pbp sg13_lv_pmos 4 0.13 1 $x r2pt voutp ph_sb vdd]
set x [quiet xs2pc sg13_lv_pmos 4 $x -1 r2pb ph_ab vbp]
set x [quiet xs2pd sg13_lv_pmos 1 $x 1 r2pb ph_sb cmfb]

# SWITCHES, RIGHT HALF
# The cmfb columns of the two halves face each other across the centre, mirrored about x = 0.
set x [expr {1.3 - $x}]
set x [quiet xs2nd sg13_lv_pmos 1 $x -1 r2nb ph_sb cmfb]
set x [quiet xs2nc sg13_lv_pmos 4 $x 1 r2nb ph_ab vbp]
set x [single xs2nbp sg13_lv_pmos 4 0.13 1 $x r2nt voutn ph_sb vdd]
set x [single xs2nbn sg13_lv_nmos 4 0.13 1 $x r2nt voutn ph_s vss]
set x [single xs2nap sg13_lv_pmos 4 0.13 1 $x r2nt vcm ph_ab vdd]
set x [single xs2nan sg13_lv_nmos 4 0.13 1 $x r2nt vcm ph_a vss]
set x [single xrsp sg13_lv_pmos 10 0.13 2 $x voutn voutp ph_sb vdd]

# CAPACITORS
# A row above the buses. The sampling pair meets at the centre on cmfb, the refresh capacitors sit outside.
proc put {name def x y} {
    box position ${x}um ${y}um
    getcell $def child 0 0
    identify $name
}

set sample [place sample_unit cap_cmim w 8.16 l 8.16 guard 0]
set refresh [place refresh_unit cap_cmim w 16.33 l 16.33 guard 0]
set sample_x 5.28
set sample_y 29.2
set refresh_x 19.93
set refresh_y 33.3
put xcs2p $sample -$sample_x $sample_y
put xcs2n $sample $sample_x $sample_y
put xcr2p $refresh -$refresh_x $refresh_y
put xcr2n $refresh $refresh_x $refresh_y

# Via4 to a bus, with its landing pad
proc drop {net x} {
    global bus reach
    lappend reach($net) $x
    cut via4 $x $bus($net)
    paint_box metal4 [expr {$x - 0.3}] [expr {$bus($net) - 0.3}] [expr {$x + 0.3}] [expr {$bus($net) + 0.3}]
}

# A top plate comes down in TopMetal1 to a Metal5 pad on its bus, where TopVia1 and Via4 sit side by side.
proc top_plate {net x y} {
    global bus
    set y_bus $bus($net)
    paint_box metal6 [expr {$x - 1.0}] [expr {$y_bus - 1.0}] [expr {$x + 1.0}] $y
    paint_box metal5 [expr {$x - 0.6}] [expr {$y_bus - 0.45}] [expr {$x + 1.4}] [expr {$y_bus + 0.45}]
    paint_box via5 [expr {$x - 0.31}] [expr {$y_bus - 0.31}] [expr {$x + 0.31}] [expr {$y_bus + 0.31}]
    drop $net [expr {$x + 1.0}]
}

# A bottom plate comes down in Metal5 from its lower edge. Via4 lands well over 0.81 um off the MIM (MIM.i).
proc bottom_plate {net x edge} {
    global bus
    paint_box metal5 [expr {$x - 0.8}] [expr {$bus($net) - 0.4}] [expr {$x + 0.8}] [expr {$edge + 0.5}]
    drop $net $x
}

set sample_edge [expr {$sample_y - 8.16 / 2.0 - 0.6}]
set refresh_edge [expr {$refresh_y - 16.33 / 2.0 - 0.6}]
paint_box metal5 -1.0 $sample_edge 1.0 [expr {$sample_y + 8.16 / 2.0 + 0.6}]
bottom_plate cmfb 0 $sample_edge
foreach {side half} {-1 p 1 n} {
    top_plate vout$half [expr {$side * $sample_x}] $sample_y
    top_plate r2${half}t [expr {$side * $refresh_x}] $refresh_y
    bottom_plate r2${half}b [expr {$side * 12.0}] $refresh_edge
}

# BUS METAL AND LABELS
finish_buses {voutp voutn cmfb vbp vcm ph_s ph_sb ph_a ph_ab vdd vss}

select top cell
writeall force
gds write mdac1_cmfb
quit -noprompt
