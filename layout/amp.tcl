units microns
load mdac1_amp -force
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] paint.tcl]

proc place {name type args} {
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

# BUSES
# The clock sits at the bottom, and the bias rails lie between the signal buses as shields.
set nets {ph_s vdd inp vbp inn tail ap vss an vbpc o1p vbnc o1n cmfb ld bp bn outp outn}
set bus_y 8.0
foreach net $nets {
    set bus($net) $bus_y
    set bus_y [expr {$bus_y + 1.0}]
}

proc riser {net x y} {
    global bus reach
    lappend reach($net) $x
    cut via2 $x $y
    paint_box metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$bus($net) + 0.15}]
    cut via3 $x $bus($net)
}

# One device centred at (x, 0) with a guard ring. Even and odd stripes are strapped in metal2, and the
# straps, the gate and the ring go up in metal3 to their buses from columns right of the ring.
# Returns the x just past the columns.
proc device {name type w l nf x even odd gate body} {
    set def [place $name $type w $w l $l nf $nf guard 1 conn_gates 1 topc 1 botc 1 viasrc 0 viadrn 0]
    box position ${x}um 0um
    getcell $def child 0 0
    identify $name

    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set ring [expr {$x + $half + 0.66}]
    if {$w >= 2} {
        set even_y [expr {-$w / 4.0}]
        set odd_y [expr {$w / 4.0}]
    } else {
        set even_y -0.2
        set odd_y 0.21
    }
    set gate_y [expr {$w / 2.0 + 0.22}]
    set body_y [expr {-$w / 2.0 - 0.45}]

    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        cut via1 [expr {$x - $half + $stripe * $pitch}] [expr {$stripe % 2 ? $odd_y : $even_y}]
    }
    # A lone gate contact leaves too little metal2 below the device.
    if {$nf == 1} {
        paint_box metal2 [expr {$x - $half - 0.15}] [expr {-$gate_y - 0.1}] [expr {$x + $half + 0.15}] [expr {-$gate_y + 0.1}]
    }

    set tap [expr {$ring + 0.05}]
    paint_box metal1 [expr {$tap - 0.28}] [expr {$body_y - 0.2}] [expr {$tap + 0.25}] [expr {$body_y + 0.2}]
    cut via1 $tap $body_y

    set column [expr {$ring + 0.8}]
    foreach {net y from} [list $even $even_y [expr {$x - $half - 0.15}] $odd $odd_y [expr {$x - $half + $pitch - 0.15}] \
            $gate $gate_y [expr {$x - $half}] $body $body_y [expr {$tap - 0.15}]] {
        paint_box metal2 $from [expr {$y - 0.1}] [expr {$column + 0.15}] [expr {$y + 0.1}]
        riser $net $column $y
        set column [expr {$column + 0.7}]
    }
    return [expr {$column + 1.5}]
}

# Units of a matched pair, placed A B B A about one centroid
proc centroid {name type w l nf x a b} {
    foreach {unit nets} [list a1 $a b1 $b b2 $b a2 $a] {
        set x [device ${name}_$unit $type $w $l $nf [expr {$x + $nf * ($l + 0.38) / 2.0 + 0.66}] {*}$nets]
    }
    return $x
}

proc single {name type w l nf x even odd gate body} {
    return [device $name $type $w $l $nf [expr {$x + $nf * ($l + 0.38) / 2.0 + 0.66}] $even $odd $gate $body]
}

# FIRST-STAGE SIDES AND OUTPUT DRIVERS, LEFT HALF
set x 0
set x [single m21 sg13_lv_nmos 1 0.5 40 $x outp vss o1n vss]
set x [single mnc1 sg13_lv_nmos 8 0.5 4 $x o1n bp vbnc vss]
set x [single mpc1 sg13_lv_pmos 10 0.2 5 $x o1n ap vbpc vdd]

# MATCHED CENTRE
set x [centroid load sg13_lv_nmos 1 0.5 5 $x {bp vss ld vss} {bn vss ld vss}]
set x [centroid pair sg13_lv_pmos 6.665 0.2 3 $x {ap tail inp tail} {an tail inn tail}]
set x [single mt sg13_lv_pmos 3.335 0.3 12 $x vdd tail vbp vdd]
set x [centroid source sg13_lv_pmos 3.335 0.3 17 $x {outp vdd cmfb vdd} {outn vdd cmfb vdd}]

# SAMPLING SHORT
set x [single msh sg13_lv_nmos 2 0.13 1 $x o1p o1n ph_s vss]

# The 0.3 um diode switch has no room for vias on its stripes, so its stripes run out sideways in metal1
# to pads on either side. Its body is the substrate, tied by the rings around it.
set def [place msd sg13_lv_nmos w 0.3 l 0.13 nf 1 guard 0 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0]
set x [expr {$x + 2.0}]
box position ${x}um 0um
getcell $def child 0 0
identify msd
paint_box metal1 [expr {$x - 1.0}] -0.4 [expr {$x - 0.255}] -0.05
paint_box metal1 [expr {$x + 0.255}] -0.4 [expr {$x + 1.0}] -0.05
cut via1 [expr {$x - 0.8}] -0.225
cut via1 [expr {$x + 0.8}] -0.225
paint_box metal2 [expr {$x - 1.75}] -0.325 [expr {$x - 0.65}] -0.125
paint_box metal2 [expr {$x + 0.65}] -0.325 [expr {$x + 1.75}] -0.125
riser o1p [expr {$x - 1.6}] -0.225
riser ld [expr {$x + 1.6}] -0.225
paint_box metal2 $x 0.1775 [expr {$x + 2.45}] 0.3775
riser ph_s [expr {$x + 2.3}] 0.2775
set x [expr {$x + 4.5}]

# FIRST-STAGE SIDES AND OUTPUT DRIVERS, RIGHT HALF
set x [single mpc2 sg13_lv_pmos 10 0.2 5 $x o1p an vbpc vdd]
set x [single mnc2 sg13_lv_nmos 8 0.5 4 $x o1p bn vbnc vss]
set x [single m22 sg13_lv_nmos 1 0.5 40 $x outn vss o1p vss]

# BUS METAL AND LABELS
set ports {inp inn outp outn o1p o1n ld cmfb ph_s vbp vbpc vbnc vdd vss}
# Each bus runs only between its outermost risers, to keep its load low.
foreach net $nets {
    set from [expr {[tcl::mathfunc::min {*}$reach($net)] - 0.3}]
    set to [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.3}]
    paint_box metal4 $from [expr {$bus($net) - 0.2}] $to [expr {$bus($net) + 0.2}]
    box values ${from}um [expr {$bus($net) - 0.2}]um [expr {$from + 0.4}]um [expr {$bus($net) + 0.2}]um
    label $net c metal4
    set index [lsearch $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

select top cell
writeall force
gds write mdac1_amp
quit -noprompt
