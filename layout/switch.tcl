units microns
load mdac1_switch -force
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] paint.tcl]

source [file join [file dirname [info script]] row.tcl]

# BUSES
# The halves never share a signal net, so each p net and its n mirror use one track, each over its own half.
# The sampling nets sit lowest, for the shortest risers.
set levels {
    {vinp vinn} {bsp bsn} {bfp bfn} {sump sumn} {voutp voutn} {gp gn}
    vcmi refp refn vcm vdd vss ph_se ph_seb ph_a ph_ab sp sp_b sn sn_b sz sz_b
}
set y 8.0
foreach level $levels {
    foreach net $level {
        set bus($net) $y
    }
    set y [expr {$y + 1.0}]
}

# EXTRA VIAS
# Each stripe of a wide switch gets a column of via1 under a wide metal2 strap, and each strap gets three via2
# and two via3, because the procedure leaves a single via at every level of the signal path.
proc stitch {x w l nf even odd} {
    global bus
    set pitch [expr {$l + 0.38}]
    set half [expr {$nf * $pitch / 2.0}]
    set center [expr {$x + $half + 0.66}]
    set column [expr {$center + $half + 0.66 + 0.8}]
    set low [expr {-$w / 2.0 + 0.4}]

    paint_box metal2 [expr {$center - $half - 0.15}] $low [expr {$column + 0.15}] -0.4
    paint_box metal2 [expr {$center - $half + $pitch - 0.15}] 0.4 [expr {$column + 0.85}] [expr {-$low}]

    for {set stripe 0} {$stripe <= $nf} {incr stripe} {
        set stripe_x [expr {$center - $half + $stripe * $pitch}]
        set sign [expr {$stripe % 2 ? 1 : -1}]
        for {set k -3} {$k <= 3} {incr k} {
            set y [expr {$sign * ($w / 4.0 + $k * 0.6)}]
            if {abs($y) >= 0.7 && abs($y) <= -$low - 0.3} {
                cut via1 $stripe_x $y
            }
        }
    }

    foreach {net riser_x y} [list $even $column [expr {-$w / 4.0}] $odd [expr {$column + 0.7}] [expr {$w / 4.0}]] {
        cut via2 $riser_x [expr {$y + 0.5}]
        cut via2 $riser_x [expr {$y + 1.0}]
        set top $bus($net)
        paint_box metal3 [expr {$riser_x - 0.15}] [expr {$top - 0.39}] [expr {$riser_x + 0.15}] [expr {$top + 0.39}]
        paint_box metal4 [expr {$riser_x - 0.15}] [expr {$top - 0.39}] [expr {$riser_x + 0.15}] [expr {$top + 0.39}]
        paint_box via3 [expr {$riser_x - 0.1}] [expr {$top - 0.33}] [expr {$riser_x + 0.1}] [expr {$top + 0.33}]
    }
}

proc wide {name type w l nf x even odd gate body} {
    set next [single $name $type $w $l $nf $x $even $odd $gate $body]
    stitch $x $w $l $nf $even $odd
    return $next
}

# P HALF
# The DAC switches lie outermost and the top-plate switches next to the centre line.
set x 0
set x [wide dpzp sg13_lv_pmos 10 0.13 2 $x vcm bsp sz_b vdd]
set x [wide dpzn sg13_lv_nmos 10 0.13 1 $x vcm bsp sz vss]
set x [wide dpn sg13_lv_nmos 8 0.13 1 $x refn bsp sn vss]
set x [wide dpp sg13_lv_pmos 10 0.13 2 $x refp bsp sp_b vdd]
set x [wide isp sg13_lv_nmos 10 0.13 3 $x vinp bsp gp vss]
set x [wide ifp sg13_lv_nmos 10 0.13 3 $x vinp bfp gp vss]
set x [wide ffpn sg13_lv_nmos 10 0.13 2 $x voutp bfp ph_a vss]
set x [wide ffpp sg13_lv_pmos 10 0.13 4 $x voutp bfp ph_ab vdd]
set x [wide tpn sg13_lv_nmos 8 0.13 1 $x sump vcmi ph_se vss]
set x [wide tpp sg13_lv_pmos 8 0.13 1 $x sump vcmi ph_seb vdd]

# N HALF
set x [wide tnp sg13_lv_pmos 8 0.13 1 $x sumn vcmi ph_seb vdd]
set x [wide tnn sg13_lv_nmos 8 0.13 1 $x sumn vcmi ph_se vss]
set x [wide ffnp sg13_lv_pmos 10 0.13 4 $x voutn bfn ph_ab vdd]
set x [wide ffnn sg13_lv_nmos 10 0.13 2 $x voutn bfn ph_a vss]
set x [wide ifn sg13_lv_nmos 10 0.13 3 $x vinn bfn gn vss]
set x [wide isn sg13_lv_nmos 10 0.13 3 $x vinn bsn gn vss]
set x [wide dnp sg13_lv_pmos 10 0.13 2 $x refp bsn sn_b vdd]
set x [wide dnn sg13_lv_nmos 8 0.13 1 $x refn bsn sp vss]
set x [wide dnzn sg13_lv_nmos 10 0.13 1 $x vcm bsn sz vss]
set x [wide dnzp sg13_lv_pmos 10 0.13 2 $x vcm bsn sz_b vdd]

# BUS METAL AND LABELS
finish_buses {vinp vinn gp gn sump sumn bsp bfp bsn bfn voutp voutn refp refn vcm vcmi ph_se ph_seb ph_a ph_ab
    sp sp_b sn sn_b sz sz_b vdd vss}

select top cell
writeall force
gds write mdac1_switch
quit -noprompt
