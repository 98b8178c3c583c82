proc place {name type args} {
    magic::gencell sg13g2::$type $name {*}$args
    set def [instance list celldef $name]
    select cell $name
    delete
    return $def
}

proc riser {net x y} {
    global bus reach
    lappend reach($net) $x
    cut via2 $x $y
    paint_box metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$bus($net) + 0.15}]
    cut via3 $x $bus($net)
}

# Heights of the via rows on the even and odd stripes, of the gate contacts and of the body tap, for a device
# w um wide centred at y = 0
proc heights {w} {
    if {$w >= 2} {
        set even [expr {-$w / 4.0}]
        set odd [expr {$w / 4.0}]
    } else {
        set even -0.2
        set odd 0.21
    }
    return [list $even $odd [expr {$w / 2.0 + 0.22}] [expr {-$w / 2.0 - 0.45}]]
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
    lassign [heights $w] even_y odd_y gate_y body_y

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

# One metal4 bus a net, 1 um apart, from y = start up in the order given
proc buses {nets {start 8.0}} {
    global bus
    set y $start
    foreach net $nets {
        set bus($net) $y
        set y [expr {$y + 1.0}]
    }
}

# Each bus runs only between its outermost risers, to keep its load low. Ports are numbered in the
# schematic's order.
proc finish_buses {ports} {
    global bus reach
    foreach net [array names bus] {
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
}
