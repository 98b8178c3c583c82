units microns
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] paint.tcl]

# LEAVES
# Size, ports and metal4 buses of each drawn leaf are read from its .mag here, so that the level follows the
# leaves as they are redrawn. Only labels that are ports count.
proc read_leaf {leaf} {
    global bbox pins layer_of buses plate_via
    load $leaf
    box values 0 0 0 0
    select top cell
    set bbox($leaf) [box values]

    set raw [dict create]
    set section ""
    set previous ""
    set handle [open $leaf.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        set words [split $line]
        if {[lindex $words 0] eq "rect" && $section in {metal4 via3 via4}} {
            dict lappend raw metal4 [lrange $words 1 4]
            if {$section eq "via4"} {
                dict lappend raw via4 [lrange $words 1 4]
            }
        } elseif {[lindex $words 0] in {rlabel flabel}} {
            set previous $line
        } elseif {[lindex $words 0] eq "port" && $previous ne ""} {
            set fields [split $previous]
            dict set raw label [lindex $fields end] [list [lindex $fields 1] {*}[lrange $fields 2 5]]
            set previous ""
        } else {
            set previous ""
        }
    }
    close $handle

    set pins($leaf) {}
    dict for {name entry} [dict get $raw label] {
        lassign $entry layer rx1 ry1 rx2 ry2
        findlabel $name
        lassign [box values] x1 y1 x2 y2
        set scale [expr {($x2 - $x1) / double($rx2 - $rx1)}]
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        lappend pins($leaf) $name
        set layer_of($leaf,$name) [list $layer $x $y]
        if {$layer eq "metal4"} {
            # Vias and riser pads split the bus into strips, and vias are contacts of their own in Magic, so
            # the strips and vias that cross the label's band are joined where they touch.
            set spans {}
            foreach rect [dict get $raw metal4] {
                lassign [lmap value $rect {expr {$value * $scale}}] a b c d
                if {$b < $y2 && $d > $y1} {
                    lappend spans [list $a $c]
                }
            }
            set groups {}
            foreach span [lsort -real -index 0 $spans] {
                lassign $span a c
                if {[llength $groups] && $a <= [lindex $groups end 1] + 1e-6} {
                    lset groups end 1 [expr {max([lindex $groups end 1], $c)}]
                } else {
                    lappend groups [list $a $c]
                }
            }
            foreach group $groups {
                lassign $group from to
                if {$from <= $x && $x <= $to} {
                    break
                }
            }
            set buses($leaf,$name) [list $from $to]

            # A bus that already rises to a plate through Via4 is left at that via, because a second cut
            # beside it would merge with it.
            if {[dict exists $raw via4]} {
                foreach rect [dict get $raw via4] {
                    lassign [lmap value $rect {expr {$value * $scale}}] a b c d
                    set middle [expr {($a + $c) / 2.0}]
                    if {$b < $y2 && $d > $y1 && $from <= $middle && $middle <= $to} {
                        set plate_via($leaf,$name) $middle
                    }
                }
            }
        }
    }
}

foreach leaf {mdac1_amp mdac1_array mdac1_boot mdac1_cmfb mdac1_comp mdac1_decode mdac1_switch} {
    read_leaf $leaf
}

load mdac1 -force
box values 0 0 0 0

# PLACEMENT
# An instance is a leaf, an orientation (N, v, h or 180, about the leaf's origin) and an offset.
proc map_x {instance x} {
    global placed
    lassign $placed($instance) leaf orient dx dy
    return [expr {$orient in {h 180} ? $dx - $x : $dx + $x}]
}

proc map_y {instance y} {
    global placed
    lassign $placed($instance) leaf orient dx dy
    return [expr {$orient in {v 180} ? $dy - $y : $dy + $y}]
}

proc extent {instance} {
    global placed bbox
    lassign $bbox([lindex $placed($instance) 0]) x1 y1 x2 y2
    set xs [list [map_x $instance $x1] [map_x $instance $x2]]
    set ys [list [map_y $instance $y1] [map_y $instance $y2]]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

# Leaf x that lands on x = 0, and the bottom edge, give the offsets.
proc put {instance leaf orient axis bottom} {
    global placed bbox
    lassign $bbox($leaf) x1 y1 x2 y2
    set dx [expr {$orient in {h 180} ? $axis : -$axis}]
    set dy [expr {$orient in {v 180} ? $bottom + $y2 : $bottom - $y1}]
    set placed($instance) [list $leaf $orient $dx $dy]
    return [lindex [extent $instance] 3]
}

proc bus_middle {leaf net} {
    global buses
    lassign $buses($leaf,$net) from to
    return [expr {($from + $to) / 2.0}]
}

# CHANNELS
# Tracks are metal4, 0.5 um wide on a 1.2 um pitch, listed from the bottom. Nets on one line share a track
# row, the p net left of the centre line and the n net right of it. Supply tracks lie between the clocks and
# the references and bias lines, and vss between vbp and cmfb and everything else: a clock beside vbp kicks it
# just as the refresh capacitors of the common-mode network sample it.
set pitch 1.2
set channel_rows(c0) {vbn hi lo hi_ready lo_ready}
set channel_rows(c1) {vss vdd ph_a sp sp_b sn sn_b sz sz_b ph_ab ph_se ph_seb ph_s ph_sb vss refp refn vcm vcmi
    {vinp vinn} {gp gn} {voutp voutn}}
set channel_rows(c2) {vss {bsp bsn} {bfp bfn} vss {sump sumn} vss}
set channel_rows(c3) {vss {sump sumn} vss}
set channel_rows(c4) {vss vbpc vbnc vdd ph_s ph_sb vss ld {o1p o1n} {voutp voutn} vss vbp vss cmfb}
set channel_rows(c5) {vss vbp vss cmfb vss vcm ph_a ph_ab ph_s ph_sb vdd {voutp voutn}}

# Tracks of a channel, then room for the pads of the drops that change layer under the leaf above. Returns
# the channel's top.
proc channel {name bottom} {
    global channel_rows pitch track_y
    set y [expr {$bottom + 0.8}]
    set row 0
    foreach nets $channel_rows($name) {
        foreach net $nets {
            lappend track_y($name,$net) [list $row $y]
        }
        incr row
        set y [expr {$y + $pitch}]
    }
    return [expr {$y - $pitch + 1.8}]
}

# ROWS
# From the bottom: the DAC decode; the signal switches between the two bootstrap circuits; the capacitor
# array; the OTA transistors; the OTA capacitors; the common-mode network. The switches and the transistors
# are turned over, so that the switches' DAC selects face the decode and the OTA inputs face the array. Each
# row is centred on its summing nodes or on its own mirror line.
set top [channel c0 0.0]
set top [put decode mdac1_decode N [expr {([lindex $bbox(mdac1_decode) 0] + [lindex $bbox(mdac1_decode) 2]) / 2.0}] $top]
set c1 [expr {$top + 1.0}]
set top [channel c1 $c1]

lassign $buses(mdac1_switch,sump) sump_from
lassign $buses(mdac1_switch,sumn) sumn_from sumn_to
put switch mdac1_switch v [expr {($sump_from + $sumn_to) / 2.0}] $top
set gap 3.0
lassign [extent switch] switch_left - switch_right
lassign $bbox(mdac1_boot) boot_left
put bootn mdac1_boot v [expr {$boot_left - $switch_right - $gap}] $top
put bootp mdac1_boot 180 [expr {$boot_left - $switch_right - $gap}] $top
set top [tcl::mathfunc::max {*}[lmap instance {switch bootp bootn} {lindex [extent $instance] 3}]]

set c2 [expr {$top + 1.0}]
set top [channel c2 $c2]
lassign $layer_of(mdac1_array,sump) - sump_x
lassign $layer_of(mdac1_array,sumn) - sumn_x
set top [put array mdac1_array N [expr {($sump_x + $sumn_x) / 2.0}] $top]

set c3 [expr {$top + 1.0}]
set top [channel c3 $c3]
set top [put amp mdac1_amp v [bus_middle mdac1_amp inn] $top]

set c4 [expr {$top + 1.0}]
set top [channel c4 $c4]
set top [put comp mdac1_comp N 0.0 $top]

set c5 [expr {$top + 1.0}]
set top [channel c5 $c5]
set top [put cmfb mdac1_cmfb N 0.0 $top]

foreach instance [array names placed] {
    lassign $placed($instance) leaf orient dx dy
    box position ${dx}um ${dy}um
    if {$orient eq "N"} {
        getcell $leaf child 0 0
    } else {
        getcell $leaf $orient child 0 0
    }
    identify x$instance
}

# CONNECTIONS
# Leaf port to net of mdac1, where the names differ
set rename(amp) {inp sumn inn sump outp voutp outn voutn}
set rename(comp) {outp voutp outn voutn}
set rename(bootp) {vin vinp gate gp}
set rename(bootn) {vin vinn gate gn}

# Channel of each port, by instance, with the exceptions
set reach(decode) c1
set reach_of(decode) {hi c0 lo c0 hi_ready c0 lo_ready c0}
set reach(switch) c1
set reach_of(switch) {sump c2 sumn c2 bsp c2 bfp c2 bsn c2 bfn c2}
set reach(bootp) c1
set reach(bootn) c1
set reach(array) c2
set reach_of(array) {sump {c2 c3} sumn {c2 c3}}
set reach(amp) c4
set reach_of(amp) {inp c3 inn c3}
set reach(comp) c4
set reach(cmfb) c5

# Where along a bus the drop is taken, in the leaf's own x. By default at the label, the bus's left end. The
# n half of the switches takes its buses' right ends, on the last riser, and the n input of the OTA the mirror
# of the p input, so that both halves' drops are mirror images. vbp drops clear of the metal5 tab of the
# refresh capacitor above its label in the common-mode network, and the OTA capacitors' ground 4 um clear of
# ld, which leaves at the same x.
foreach port {vinn gn bsn bfn sumn voutn} {
    set along(switch,$port) [expr {[lindex $buses(mdac1_switch,$port) 1] - 0.3}]
}
set along(amp,inp) [expr {2 * [bus_middle mdac1_amp inn] - [lindex $layer_of(mdac1_amp,inn) 1]}]
set along(cmfb,vbp) 3.0
set along(comp,vss) 4.0

# DRAWING
set drawn {}

proc record {layer net x1 y1 x2 y2} {
    global drawn
    lappend drawn [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    paint_box $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc vertical {layer net x y1 y2 width} {
    set half [expr {$width / 2.0}]
    set low [expr {min($y1, $y2) - $half}]
    set high [expr {max($y1, $y2) + $half}]
    record $layer $net [expr {$x - $half}] $low [expr {$x + $half}] $high
}

# TopVia2 down to a metal4 track, through pads on TopMetal1 and Metal5
proc top_stack {net x y} {
    record metal6 $net [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    paint_box via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
    paint_box via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    record metal5 $net [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    cut via4 $x $y
}

# One drop from a leaf's port to its net's track. Metal4 buses and Metal5 go down or up in Metal5; a drop
# that comes down from the leaf above changes to Metal3 under the leaf, so that it never meets the drops
# coming up from below. Metal6 pins leave in TopMetal2, over the dummy ring of the array and the capacitors
# of the OTA.
proc drop {instance port net channel} {
    global placed layer_of buses along plate_via track_y drops
    set leaf [lindex $placed($instance) 0]
    lassign $layer_of($leaf,$port) layer x y
    if {[info exists along($instance,$port)]} {
        set x $along($instance,$port)
    } elseif {[info exists plate_via($leaf,$port)]} {
        set x $plate_via($leaf,$port)
    }
    set x [map_x $instance $x]
    set y [map_y $instance $y]
    lassign [extent $instance] - bottom - top
    lassign [lindex $track_y($channel,$net) 0] row track
    lappend drops($channel,$net) $x

    if {$layer eq "metal6"} {
        paint_box via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
        vertical metal7 $net $x $y $track 2.0
        top_stack $net $x $track
        return
    }
    if {$track > $y} {
        if {$layer eq "metal4"} {
            cut via4 $x $y
        } elseif {$layer ne "metal5"} {
            error "$instance $port: a $layer pin can't rise to a track"
        }
        vertical metal5 $net $x $y [expr {$track + 0.1}] 0.3
        cut via4 $x $track
        return
    }
    set turn [expr {$bottom - 0.6}]
    switch $layer {
        metal4 -
        metal5 {
            if {$layer eq "metal4"} {
                cut via4 $x $y
            }
            vertical metal5 $net $x $y $turn 0.3
            cut via4 $x $turn
            record metal4 $net [expr {$x - 0.2}] [expr {$turn - 0.2}] [expr {$x + 0.2}] [expr {$turn + 0.2}]
            cut via3 $x $turn
            set y $turn
        }
        metal1 {
            cut via1 $x $y
            record metal2 $net [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            cut via2 $x $y
        }
        metal3 {}
        default {
            error "$instance $port: no drop from $layer"
        }
    }
    vertical metal3 $net $x $y [expr {$track - 0.1}] 0.3
    cut via3 $x $track
}

foreach instance [lsort [array names placed]] {
    set leaf [lindex $placed($instance) 0]
    foreach port $pins($leaf) {
        set net $port
        if {[info exists rename($instance)] && [dict exists $rename($instance) $port]} {
            set net [dict get $rename($instance) $port]
        }
        set channels $reach($instance)
        if {[info exists reach_of($instance)] && [dict exists $reach_of($instance) $port]} {
            set channels [dict get $reach_of($instance) $port]
        }
        foreach channel $channels {
            if {![info exists track_y($channel,$net)]} {
                error "$instance $port: $net has no track in $channel"
            }
            drop $instance $port $net $channel
        }
    }
}

# TRUNKS
# Nets that span channels rise in Metal5 beside the rows: voutp on the left and voutn on the right, the
# others on both sides. The common-mode nets stay beside the OTA capacitors; the rest pass outside every row,
# with vss between the outputs and the clocks.
set local {cmfb vbp}
set outer {voutp vss vcm ph_a ph_ab ph_s ph_sb vdd}
set comp_half [expr {max(-[lindex [extent comp] 0], [lindex [extent comp] 2])}]
set outer_half 0.0
foreach instance [array names placed] {
    lassign [extent $instance] x1 - x2
    set outer_half [expr {max($outer_half, -$x1, $x2)}]
}

set trunks {}
foreach {nets base} [list $local [expr {$comp_half + 2.0}] $outer [expr {$outer_half + 2.0}]] {
    set slot 0
    foreach net $nets {
        foreach side {-1 1} {
            set name $net
            if {$net eq "voutp" && $side > 0} {
                set name voutn
            }
            lappend trunks [list $name [expr {$side * ($base + $slot * 1.5)}]]
        }
        incr slot
    }
}

foreach trunk $trunks {
    lassign $trunk net x
    set ys {}
    foreach key [array names track_y *,$net] {
        foreach entry $track_y($key) {
            lappend ys [lindex $entry 1]
            lappend drops($key) $x
            cut via4 $x [lindex $entry 1]
        }
    }
    vertical metal5 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.6
}

# TRACKS
# A track runs between its outermost drops, and at least 2 um, so that a port alone has room for its label.
set ports {vinp vinn voutp voutn refp refn vcm hi lo hi_ready lo_ready ph_s ph_sb ph_se ph_seb ph_a ph_ab
    vbp vbpc vbnc vbn vcmi vdd vss}
foreach key [lsort [array names track_y]] {
    lassign [split $key ,] channel net
    foreach entry $track_y($key) {
        lassign $entry row y
        set xs {0.0}
        if {[info exists drops($key)]} {
            set xs $drops($key)
        }
        set from [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set to [expr {max([tcl::mathfunc::max {*}$xs] + 0.3, $from + 2.0)}]
        record metal4 $net $from [expr {$y - 0.25}] $to [expr {$y + 0.25}]
        set index [lsearch $ports $net]
        if {$index >= 0 && ![info exists labelled($net)]} {
            set labelled($net) 1
            box values ${from}um [expr {$y - 0.25}]um [expr {$from + 0.5}]um [expr {$y + 0.25}]um
            label $net c metal4
            port make [expr {$index + 1}]
        }
    }
}
foreach net $ports {
    if {![info exists labelled($net)]} {
        error "port $net has no track"
    }
}

# SPACING CHECK
# Every wire drawn here is held against every other of another net on its layer before the layout is written.
set spacing {metal3 0.21 metal4 0.21 metal5 0.21 metal7 2.0 metal6 1.64 metal2 0.21}
set count [llength $drawn]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $drawn $i] layer net ax1 ay1 ax2 ay2
    set least [dict get $spacing $layer]
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $drawn $j] other_layer other bx1 by1 bx2 by2
        if {$other_layer ne $layer || $other eq $net} {
            continue
        }
        if {$bx1 < $ax2 + $least && $ax1 < $bx2 + $least && $by1 < $ay2 + $least && $ay1 < $by2 + $least} {
            error "$layer: $net at $ax1 $ay1 $ax2 $ay2 meets $other at $bx1 $by1 $bx2 $by2"
        }
    }
}

select top cell
writeall force mdac1
gds write mdac1
quit -noprompt
