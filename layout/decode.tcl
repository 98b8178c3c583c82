units microns
load mdac1_decode -force
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] paint.tcl]

source [file join [file dirname [info script]] row.tcl]

set ports {hi lo hi_ready lo_ready ph_a sp sp_b sn sn_b sz sz_b vdd vss}

# A 0.5 um nmos has no room for vias on its stripes, so the stripes run out sideways in metal1 to pads on
# either side. Its body is the substrate, tied by the rings of its neighbours, so every one is placed beside a
# ringed nmos: latch-up allows at most 20 um to a substrate tie (LU.b).
proc narrow {name x drain source gate} {
    set def [place $name sg13_lv_nmos w 0.5 l 0.13 nf 1 guard 0 conn_gates 1 topc 1 botc 0 viasrc 0 viadrn 0]
    set x [expr {$x + 2.0}]
    box position ${x}um 0um
    getcell $def child 0 0
    identify $name

    paint_box metal1 [expr {$x - 1.0}] -0.275 [expr {$x - 0.255}] 0.085
    paint_box metal1 [expr {$x + 0.255}] -0.275 [expr {$x + 1.0}] 0.085
    cut via1 [expr {$x - 0.8}] -0.095
    cut via1 [expr {$x + 0.8}] -0.095
    paint_box metal2 [expr {$x - 1.75}] -0.195 [expr {$x - 0.65}] 0.005
    paint_box metal2 [expr {$x + 0.65}] -0.195 [expr {$x + 1.75}] 0.005
    riser $drain [expr {$x - 1.6}] -0.095
    riser $source [expr {$x + 1.6}] -0.095
    paint_box metal2 $x 0.275 [expr {$x + 2.45}] 0.475
    riser $gate [expr {$x + 2.3}] 0.375
    return [expr {$x + 4.5}]
}


# Bus metal and label of one net of the select row, as finish_buses draws them. A net that the enable row
# shares takes its label there.
proc select_bus {net y reach} {
    global ports bus
    set from [expr {[tcl::mathfunc::min {*}$reach] - 0.3}]
    set to [expr {[tcl::mathfunc::max {*}$reach] + 0.3}]
    paint_box metal4 $from [expr {$y - 0.2}] $to [expr {$y + 0.2}]
    if {[info exists bus($net)]} {
        return
    }
    box values ${from}um [expr {$y - 0.2}]um [expr {$from + 0.4}]um [expr {$y + 0.2}]um
    label $net c metal4
    set index [lsearch $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
    }
}

# SELECT ROW
# The plus-one and zero selects and the enable inverter are drawn first at the bottom, then turned upside down
# above the other row, so that the two rows face each other across their buses. The nets of the enable path
# take the buses nearest their devices and share as few as possible between the rows.
set select_nets {en_b en sz_b sp z1 z2 p1 sp_b sz o_b a_b vss vdd}
set enable_nets {en_b hi lo e1 e2 sn n1 sn_b ph_a hi_ready lo_ready o a1 o1 o_b a_b vss vdd}
set top [expr {2 * 3.0 + [llength $select_nets] + [llength $enable_nets] - 1}]
# The devices are at most 2 um wide, so the buses start 3 um up rather than 8.
buses $select_nets 3.0

set x 0
set x [single xp5 sg13_lv_pmos 2 0.13 1 $x sp_b vdd sp vdd]
set x [single xp2 sg13_lv_pmos 2 0.13 1 $x sp p1 a_b vdd]
set x [narrow xp4 $x sp vss a_b]
set x [single xp6 sg13_lv_nmos 1 0.13 1 $x sp_b vss sp vss]
set x [narrow xp3 $x sp vss en_b]
set x [single xp1 sg13_lv_pmos 2 0.13 1 $x p1 vdd en_b vdd]

set x [single xe7 sg13_lv_pmos 1 0.13 1 $x en vdd en_b vdd]
set x [narrow xe8 $x en vss en_b]

set x [single xz4 sg13_lv_nmos 1.5 0.13 1 $x sz_b z1 en vss]
set x [single xz1 sg13_lv_pmos 1 0.13 1 $x sz_b vdd en vdd]
set x [single xz5 sg13_lv_nmos 1.5 0.13 1 $x z1 z2 a_b vss]
set x [single xz2 sg13_lv_pmos 1 0.13 1 $x sz_b vdd a_b vdd]
set x [single xz6 sg13_lv_nmos 1.5 0.13 1 $x z2 vss o_b vss]
set x [single xz3 sg13_lv_pmos 1 0.13 1 $x sz_b vdd o_b vdd]
set x [single xz7 sg13_lv_pmos 2 0.13 1 $x sz vdd sz_b vdd]
set x [single xz8 sg13_lv_nmos 1 0.13 1 $x sz vss sz_b vss]

# Turn the row over so that its local y becomes top - y
box values -20um -20um [expr {$x + 20}]um 40um
select area
lassign [select bbox] x1 y1 x2 y2
upsidedown
move up [format %.3f [expr {$top - $y1 - $y2}]]um
select clear
foreach net [array names bus] {
    set select_bus_y($net) [expr {$top - $bus($net)}]
    set select_reach($net) $reach($net)
}
unset bus reach

# ENABLE, MINUS-ONE AND CODE ROW
buses $enable_nets 3.0

set x 0
set x [single xe6 sg13_lv_nmos 1.5 0.13 1 $x e2 vss lo_ready vss]
set x [single xe5 sg13_lv_nmos 1.5 0.13 1 $x e1 e2 hi_ready vss]
set x [single xe1 sg13_lv_pmos 1 0.13 1 $x en_b vdd ph_a vdd]
set x [single xe2 sg13_lv_pmos 1 0.13 1 $x en_b vdd hi_ready vdd]
set x [single xe3 sg13_lv_pmos 1 0.13 1 $x en_b vdd lo_ready vdd]
set x [single xe4 sg13_lv_nmos 1.5 0.13 1 $x en_b e1 ph_a vss]

set x [narrow xn3 $x sn vss en_b]
set x [single xn1 sg13_lv_pmos 2 0.13 1 $x n1 vdd en_b vdd]
set x [single xn2 sg13_lv_pmos 2 0.13 1 $x sn n1 o_b vdd]
set x [narrow xn4 $x sn vss o_b]
set x [single xn6 sg13_lv_nmos 1 0.13 1 $x sn_b vss sn vss]
set x [single xn5 sg13_lv_pmos 2 0.13 1 $x sn_b vdd sn vdd]

# The code gates keep hi and lo short, because the comparators drive them through small latches and their
# ready outputs must still follow them.
set x [single xo5 sg13_lv_pmos 1 0.13 1 $x o_b vdd o vdd]
set x [narrow xo6 $x o_b vss o]
set x [single xa2 sg13_lv_pmos 1 0.13 1 $x a_b vdd lo vdd]
set x [single xo2 sg13_lv_pmos 2 0.13 1 $x o o1 lo vdd]
set x [single xa4 sg13_lv_nmos 1 0.13 1 $x a1 vss lo vss]
set x [narrow xo4 $x o vss lo]
set x [narrow xo3 $x o vss hi]
set x [single xa3 sg13_lv_nmos 1 0.13 1 $x a_b a1 hi vss]
set x [single xo1 sg13_lv_pmos 2 0.13 1 $x o1 vdd hi vdd]
set x [single xa1 sg13_lv_pmos 1 0.13 1 $x a_b vdd hi vdd]

# LINKS BETWEEN THE ROWS
# Each shared net crosses between its two buses where both already run, in a column clear of every riser,
# so that neither bus grows longer.
set columns {}
foreach net [array names reach] {
    lappend columns {*}$reach($net)
}
foreach net [array names select_reach] {
    lappend columns {*}$select_reach($net)
}
foreach net {en_b a_b o_b vss vdd} {
    set low [expr {max([tcl::mathfunc::min {*}$reach($net)], [tcl::mathfunc::min {*}$select_reach($net)])}]
    set high [expr {min([tcl::mathfunc::max {*}$reach($net)], [tcl::mathfunc::max {*}$select_reach($net)])}]
    if {$low > $high} {
        lassign [list $high $low] low high
    }
    set link ""
    for {set x $low} {$x <= $high} {set x [expr {$x + 0.05}]} {
        set clear 1
        foreach column $columns {
            if {abs($x - $column) < 0.7} {
                set clear 0
                break
            }
        }
        if {$clear} {
            set link [expr {round($x * 200) / 200.0}]
            break
        }
    }
    if {$link eq ""} {
        error "no free column for the $net link"
    }
    lappend columns $link
    paint_box metal3 [expr {$link - 0.15}] [expr {$bus($net) - 0.15}] [expr {$link + 0.15}] [expr {$select_bus_y($net) + 0.15}]
    cut via3 $link $bus($net)
    cut via3 $link $select_bus_y($net)
    lappend reach($net) $link
    lappend select_reach($net) $link
}

# BUS METAL AND LABELS
foreach net [array names select_bus_y] {
    select_bus $net $select_bus_y($net) $select_reach($net)
}
finish_buses $ports

select top cell
writeall force
gds write mdac1_decode
quit -noprompt
