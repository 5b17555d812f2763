# Nepreg compensation network

units microns
load nepreg_comp
box values 0 0 0 0

# The fast-path capacitor sits at the bottom, the Miller array at the top, and the nulling
# resistor lies across the gap between them, so the gate plate faces only the far edge.
set gap 2.5
set cf_side 28.285
set cf_pitch [expr {$cf_side + 1.6}]
set cf_top [expr {$cf_pitch + $cf_side + 0.4}]
set cc_l 11.25
set cc_pitch [expr {$cc_l + 1.6}]
set cc_bottom [expr {$cf_top + $gap}]
set cc_top [expr {$cc_bottom + 4 * $cc_pitch - 1.2}]
set rz_x 15.93
set rz_y [expr {$cf_top + $gap / 2.0}]

# The supply feed-forward capacitor stands left of the fast-path one, 2 um clear of its plates.
set cff_w 30
set cff_l 12.5
set cff_pitch [expr {$cff_l + 1.6}]
set cff_x [expr {-($cff_w + 1.86 + 2.0)}]

# Place the fast-path capacitor, two units in a column
box position 0 $cf_pitch
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cf w $cf_side l $cf_side nx 1 ny 2

# Place the supply feed-forward capacitor, four units in a column
box position $cff_x [expr {3 * $cff_pitch}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cff w $cff_w l $cff_l nx 1 ny 4

# Place the Miller capacitor, four units in a column
# The generator's box is that of the top unit, so the array hangs three unit pitches below it.
box position 0 [expr {$cc_bottom + 3 * $cc_pitch}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 cc w 30 l $cc_l nx 1 ny 4

# Place the nulling resistor and turn it to lie along the gap
# The turn keeps the lower left of the instance, so the position is offset to centre it.
box position [expr {$rz_x - 3.645}] [expr {$rz_y - 1.27}]
magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rz l 2 nx 1 m 1 viagr 100
select cell rz
clockwise 90
select clear

# Join the left head (mid) up to the Miller capacitor's bottom plate
set left [expr {$rz_x - 2.9}]
set right [expr {$rz_x - 1.1}]
box values [expr {$left + 0.1}] [expr {$rz_y + 0.2}] [expr {$right - 0.1}] [expr {$rz_y + 0.55}]
paint via1
box values $left [expr {$rz_y + 0.1}] $right [expr {$rz_y + 1.25}]
paint metal2
box values [expr {$left + 0.1}] [expr {$rz_y + 0.75}] [expr {$right - 0.1}] [expr {$rz_y + 1.15}]
paint via2
box values $left [expr {$rz_y + 0.65}] $right [expr {$cc_bottom + 0.5}]
paint metal3

# Join the right head (out) down to the fast-path capacitor's bottom plate
set left [expr {$rz_x + 1.1}]
set right [expr {$rz_x + 2.9}]
box values [expr {$left + 0.1}] [expr {$rz_y - 0.55}] [expr {$right - 0.1}] [expr {$rz_y - 0.2}]
paint via1
box values $left [expr {$rz_y - 1.25}] $right [expr {$rz_y - 0.1}]
paint metal2
box values [expr {$left + 0.1}] [expr {$rz_y - 1.15}] [expr {$right - 0.1}] [expr {$rz_y - 0.75}]
paint via2
box values $left [expr {$cf_top - 0.5}] $right [expr {$rz_y - 0.65}]
paint metal3

# Join the top plates of the two fa capacitors below the stack
# The strap stays 0.5 um below the ends of the bottom-plate strips, which reach down as far as
# the top-plate stubs.
set cff_stub [expr {$cff_x + $cff_w / 2.0 - 0.06}]
set cf_stub [expr {$cf_side / 2.0 - 0.06}]
box values $cff_stub -1.1 [expr {$cff_stub + 0.52}] -0.6
paint metal4
box values $cf_stub -1.1 [expr {$cf_stub + 0.52}] -0.6
paint metal4
box values $cff_stub -1.9 [expr {$cf_stub + 0.52}] -1.1
paint metal4

# Label gate and fa at the far ends of the stack
box values 14.5 [expr {$cc_top - 1.4}] 16.5 [expr {$cc_top - 0.4}]
paint metal4
label gate c metal4
port make
box values 14.5 1.0 16.5 3.0
paint metal4
label fa c metal4
port make

# Label out on the fast-path capacitor's bottom-plate strip
box values [expr {$cf_side + 1.36}] 1.0 [expr {$cf_side + 1.84}] 3.0
paint metal4
label out c metal4
port make

# Label vin on the feed-forward capacitor's bottom-plate strip
box values [expr {$cff_x + $cff_w + 1.36}] 1.0 [expr {$cff_x + $cff_w + 1.84}] 3.0
paint metal4
label vin c metal4
port make

# Label vss on the resistor's guard ring
box values [expr {$rz_x - 1.0}] [expr {$rz_y - 1.385}] [expr {$rz_x + 1.0}] [expr {$rz_y - 1.155}]
paint metal1
label vss c metal1
port make

# Write the cell
writeall force
gds write nepreg_comp.gds
quit -noprompt
