units microns
load mdac1_comp -force
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] paint.tcl]

source [file join [file dirname [info script]] row.tcl]

# Boxes and vias given for the left half, drawn there with side = 1 and mirrored with side = -1
proc side_box {layer side x1 y1 x2 y2} {
    set a [expr {$side * $x1}]
    set b [expr {$side * $x2}]
    paint_box $layer [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
}

proc side_cut {layer side x y} {
    cut $layer [expr {$side * $x}] $y
}

proc put {name def x y} {
    box position ${x}um ${y}um
    getcell $def child 0 0
    identify $name
}

# DEVICES
# The small capacitors meet at the centre on ld, the Miller capacitors sit outside them and the zero
# resistors outside those. o1n is the left half, as in the transistor leaf. Every place below follows from
# the capacitor sizes, and each Metal5 plate reaches 0.6 um past its MIM.
set common 7.3
set miller 21.6
set small [place common_unit cap_cmim w $common l $common guard 0]
set large [place miller_unit cap_cmim w $miller l $miller guard 0]
set resistor [place zero_unit rppd w 1 l 5 bar 0 guard 1]

set small_x [expr {$common / 2.0 + 1.2}]
set large_x [expr {$small_x + $common / 2.0 + 0.6 + 1.2 + $miller / 2.0 + 0.6}]
set outer_edge [expr {$large_x + $miller / 2.0 + 0.6}]
set resistor_x [expr {$outer_edge + 3.9}]

foreach {side suffix} {-1 n 1 p} {
    put xc1$suffix $small [expr {$side * $small_x}] 0
    put xcc[expr {$side < 0 ? 1 : 2}] $large [expr {$side * $large_x}] 0
    put xrz[expr {$side < 0 ? 1 : 2}] $resistor [expr {$side * $resistor_x}] 0
}

# TOP PLATES AND ld
# The two top plates of a half are joined in TopMetal1, and the bottom plates of the small pair in Metal5.
set half_common [expr {$common / 2.0 + 0.6}]
paint_box metal5 -1.0 -$half_common 1.0 $half_common
set from [expr {$large_x - $miller / 2.0 + 0.2 + 0.4}]
set to [expr {$small_x + $common / 2.0 - 0.2 - 0.4}]
foreach side {-1 1} {
    side_box metal6 $side -$from -1.5 -$to 1.5
}

# ZERO NODES
# The Miller bottom plate leaves through a Metal5 tab on the outer side. Via4 stays 1.1 um off the MIM
# (MIM.i asks 0.81 um), and the path steps down through Metal4 and Metal3 to the resistor head in Metal2.
set head 2.74
set stack [expr {$resistor_x - 1.8}]
set via4_x [expr {$outer_edge + 0.6}]
foreach side {-1 1} {
    side_box metal5 $side -[expr {$via4_x + 0.5}] -0.8 -[expr {$outer_edge - 0.1}] 0.8
    side_cut via4 $side -$via4_x 0
    side_box metal4 $side -[expr {$stack + 0.25}] -0.4 -[expr {$via4_x - 0.4}] 0.4
    side_cut via3 $side -$stack 0
    side_box metal3 $side -[expr {$stack + 0.15}] -0.15 -[expr {$stack - 0.15}] [expr {$head + 0.15}]
    side_cut via2 $side -$stack $head
    side_box metal2 $side -[expr {$resistor_x + 0.2}] [expr {$head - 0.15}] -[expr {$stack - 0.15}] [expr {$head + 0.15}]
}

# OUTPUTS
foreach side {-1 1} {
    side_cut via2 $side -$resistor_x -$head
    side_box metal3 $side -[expr {$resistor_x + 0.3}] [expr {-$head - 0.3}] -[expr {$resistor_x - 0.3}] [expr {-$head + 0.3}]
}

# GROUND
# The rings of both resistors are their body taps, joined in Metal1 below the capacitors.
set low [expr {-max($miller, $common) / 2.0 - 2.2}]
foreach side {-1 1} {
    side_box metal1 $side -[expr {$resistor_x + 0.3}] $low -[expr {$resistor_x - 0.3}] -3.41
}
paint_box metal1 -[expr {$resistor_x + 0.3}] $low [expr {$resistor_x + 0.3}] [expr {$low + 0.6}]

# LABELS
set ports {o1p o1n ld outp outn vss}
proc pin {net layer x y} {
    global ports
    box values [expr {$x - 0.25}]um [expr {$y - 0.25}]um [expr {$x + 0.25}]um [expr {$y + 0.25}]um
    label $net c $layer
    port make [expr {[lsearch $ports $net] + 1}]
}
pin o1n metal6 [expr {-($from + $to) / 2.0}] 0
pin o1p metal6 [expr {($from + $to) / 2.0}] 0
pin ld metal5 0 0
pin outp metal3 -$resistor_x -$head
pin outn metal3 $resistor_x -$head
pin vss metal1 0 [expr {$low + 0.3}]

select top cell
writeall force
gds write mdac1_comp
quit -noprompt
