units microns
load mdac1_boot -force
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] paint.tcl]

source [file join [file dirname [info script]] row.tcl]

# BUSES
# The boosted nets top and bot are the highest, next to the capacitor on the right.
buses {ph_s ph_sb vdd vss vin x knee gate bot top}

# SWITCH SIDE
set x 0
set x [single m8 sg13_lv_pmos 1 0.13 1 $x x vdd ph_s vdd]
set x [single m7 sg13_lv_nmos 1 0.13 1 $x x bot ph_s vss]
set x [single m5 sg13_lv_nmos 2 0.13 1 $x knee vss ph_sb vss]
set x [single m6 sg13_lv_nmos 2 0.13 1 $x knee gate vdd vss]
set x [single m4 sg13_lv_nmos 4 0.13 1 $x vin bot gate vss]
set x [single m1 sg13_lv_nmos 2 0.13 1 $x vss bot ph_sb vss]

# BOOSTED SIDE
# Each pmos keeps its own n-well, tied by its ring to top, because the well rides on the boosted node.
set x [single m3 sg13_lv_pmos 4 0.13 1 $x gate top x top]
set x [single m2 sg13_lv_pmos 4 0.13 1 $x vdd top gate top]

# BOOT CAPACITOR
# Via4 must stay 0.81 um off the MIM, so both plates are taken down to the buses left of the plate.
set plate 24.3
set center_x [expr {$x + 1.0 + $plate / 2.0}]
set center_y [expr {$bus(top) - $plate / 2.0 + 1.5}]
magic::gencell sg13g2::cap_cmim cap w 23.1 l 23.1 guard 0
set def [instance list celldef cap]
select cell cap
delete
box position ${center_x}um ${center_y}um
getcell $def child 0 0
identify cb
set edge [expr {$center_x - $plate / 2.0}]

set tab_x [expr {$edge - 1.6}]
paint_box metal5 [expr {$tab_x - 0.4}] [expr {$bus(bot) - 0.4}] [expr {$edge + 0.5}] [expr {$bus(bot) + 0.4}]
paint_box via4 [expr {$tab_x - 0.15}] [expr {$bus(bot) - 0.15}] [expr {$tab_x + 0.15}] [expr {$bus(bot) + 0.15}]
lappend reach(bot) $tab_x

set top_x [expr {$edge - 3.6}]
paint_box metal6 [expr {$top_x - 1.0}] [expr {$bus(top) - 1.0}] [expr {$center_x}] [expr {$bus(top) + 1.0}]
paint_box metal5 [expr {$top_x - 0.5}] [expr {$bus(top) - 0.5}] [expr {$top_x + 0.5}] [expr {$bus(top) + 0.5}]
paint_box via5 [expr {$top_x - 0.31}] [expr {$bus(top) - 0.31}] [expr {$top_x + 0.31}] [expr {$bus(top) + 0.31}]
paint_box via4 [expr {$top_x - 0.15}] [expr {$bus(top) - 0.15}] [expr {$top_x + 0.15}] [expr {$bus(top) + 0.15}]
lappend reach(top) $top_x

# BUS METAL AND LABELS
finish_buses {vin gate ph_s ph_sb vdd vss}

select top cell
writeall force
gds write mdac1_boot
quit -noprompt
