units microns
load mdac1_amp -force
snap internal
box values 0 0 0 0

source [file join [file dirname [info script]] paint.tcl]

source [file join [file dirname [info script]] row.tcl]

# BUSES
# The clocks sit at the bottom, and the bias rails lie between the signal buses as shields. Each input and
# each output has a quiet rail on both sides, and the two of a pair share the one between them.
buses {ph_s ph_sb vdd inp vbp inn vss tail ap an bp bn o1p ld o1n vbpc outp cmfb outn vbnc}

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
# The nmos sits next to the diode switch, whose body is tied by the rings around it.
set x [single mshp sg13_lv_pmos 4 0.13 1 $x o1p o1n ph_sb vdd]
set x [single mshn sg13_lv_nmos 4 0.13 1 $x o1p o1n ph_s vss]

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
# The ph_s riser stands 2.3 um off the ld riser. At 0.7 um its 1.1 fF kicked the load gates at the end of
# sampling, and the stage-1 output common mode sat 25 mV under vcm at ff.
paint_box metal2 $x 0.1775 [expr {$x + 4.05}] 0.3775
riser ph_s [expr {$x + 3.9}] 0.2775
set x [expr {$x + 6.1}]

# FIRST-STAGE SIDES AND OUTPUT DRIVERS, RIGHT HALF
set x [single mpc2 sg13_lv_pmos 10 0.2 5 $x o1p an vbpc vdd]
set x [single mnc2 sg13_lv_nmos 8 0.5 4 $x o1p bn vbnc vss]
set x [single m22 sg13_lv_nmos 1 0.5 40 $x outn vss o1p vss]

# BUS METAL AND LABELS
finish_buses {inp inn outp outn o1p o1n ld cmfb ph_s ph_sb vbp vbpc vbnc vdd vss}

select top cell
writeall force
gds write mdac1_amp
quit -noprompt
