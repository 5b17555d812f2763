# nepreg_divider layout

units microns
load nepreg_divider
box values 0 0 0 0

set resistor sky130::sky130_fd_pr__res_high_po_1p41
set nfet sky130::sky130_fd_pr__nfet_g5v0d10v5

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# Drop a via1 with its metal1 and metal2 pads
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via2 with its metal2 and metal3 pads
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Drop a via3 with its metal3 and metal4 pads
proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Run a horizontal or vertical wire of given width between two points
proc hwire {layer width x1 x2 y} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $width / 2.0}] \
        [expr {max($x1, $x2)}] [expr {$y + $width / 2.0}]
}
proc vwire {layer width x y1 y2} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y1, $y2)}] \
        [expr {$x + $width / 2.0}] [expr {max($y1, $y2)}]
}

# Ring an area with a substrate tap on locali, 0.565 um outside the given edges
proc ring {left bottom right top} {
    set left [expr {$left - 0.565}]
    set bottom [expr {$bottom - 0.565}]
    set right [expr {$right + 0.565}]
    set top [expr {$top + 0.565}]
    rect pwell [expr {$left - 0.265}] [expr {$bottom - 0.265}] [expr {$right + 0.265}] [expr {$top + 0.265}]
    foreach side [list \
            [list $left $bottom $left $top] [list $right $bottom $right $top] \
            [list $left $bottom $right $bottom] [list $left $top $right $top]] {
        lassign $side x1 y1 x2 y2
        rect locali [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        if {$x1 == $x2} {
            rect psubdiffcont [expr {$x1 - 0.085}] [expr {$y1 + 0.395}] [expr {$x2 + 0.085}] [expr {$y2 - 0.395}]
        } else {
            rect psubdiffcont [expr {$x1 + 0.395}] [expr {$y1 - 0.085}] [expr {$x2 - 0.395}] [expr {$y2 + 0.085}]
        }
        rect psubdiff [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
}

# Take the generated unit's outline: 1.41 um wide, l + 4.16 um tall with both heads, and the
# 0.48 um gap that the generator leaves between the units of an array
set pitch 1.89
set width 1.41
set heads 4.16

puts "nepreg_divider: placing the fine row"

# Put the trim segment RS at the centre of the fine row, RF1 to RF16 on its left and RF17 to
# RF32 on its right, every unit centred on y = 0
set fine_row {FINE_DUMMY_LEFT}
for {set k 1} {$k <= 16} {incr k} { lappend fine_row RF$k }
lappend fine_row RS
for {set k 17} {$k <= 32} {incr k} { lappend fine_row RF$k }
lappend fine_row FINE_DUMMY_RIGHT
set fine_last [expr {[llength $fine_row] - 1}]
set fine_length 6
set segment_length 8.865

# Return the centre of a fine-row column
proc fine {column} {
    global pitch width
    return [expr {$column * $pitch + $width / 2.0}]
}

# Return the lower edge of a unit centred on y = 0, on the 0.01 um grid
proc unit_bottom {length} {
    global heads
    return [format %.2f [expr {-floor(($length + $heads) * 50.0) / 100.0}]]
}

set column 0
foreach name $fine_row {
    set length [expr {$name eq "RS" ? $segment_length : $fine_length}]
    box position [expr {$column * $pitch}] [unit_bottom $length]
    magic::gencell $resistor $name l $length nx 1 m 1 guard 0
    incr column
}
box values 0 0 0 0
set segment_column [lsearch $fine_row RS]
set segment_bottom [unit_bottom $segment_length]
set segment_top [expr {$segment_bottom + $segment_length + $heads}]

# Set the head bands of the fine units and of RS
set fine_top_head 4.0
set fine_bottom_head -4.0
set segment_top_head 5.8
set segment_bottom_head -5.8

puts "nepreg_divider: wiring the fine string"

# Return the column left of a tap's gap
# Taps 1 to 15 lie between RF t and RF t+1, and taps 17 to 31 one column further right, past
# RS. Odd taps join two top heads and even taps two bottom heads.
proc tap_gap {tap} {
    return [expr {$tap <= 15 ? $tap : $tap + 1}]
}

# Bridge the two heads of each inner tap on metal1 and drop a via1 in the gap
# Tap 16 spans RS, so it keeps a place in the lists and is drawn next.
set tap_x {}
set tap_y {}
for {set tap 1} {$tap <= 31} {incr tap} {
    if {$tap == 16} {
        lappend tap_x 0
        lappend tap_y 0
        continue
    }
    set gap [tap_gap $tap]
    set y [expr {$tap % 2 ? $fine_top_head : $fine_bottom_head}]
    rect metal1 [expr {[fine $gap] + 0.5}] [expr {$y - 0.9}] [expr {[fine [expr {$gap + 1}]] - 0.5}] [expr {$y + 0.9}]
    set x [expr {[fine $gap] + $pitch / 2.0}]
    via1 $x $y
    lappend tap_x $x
    lappend tap_y $y
}

# Join RF16 and RF17 under RS on metal3, and take tap 16 down from the head of RF17
set left [fine 16]
set right [fine [expr {$segment_column + 1}]]
foreach x [list $left $right] {
    via1 $x $fine_bottom_head
    via2 $x $fine_bottom_head
}
hwire metal3 0.4 $left $right $fine_bottom_head
lset tap_x 15 $right
lset tap_y 15 $fine_bottom_head

# Take tap 0 down from the bottom head of RF1 and strap it to the bottom head of RS on metal3
set tap0_strap -7.6
set tap0_x [fine 1]
via1 $tap0_x $fine_bottom_head
vwire metal2 0.3 $tap0_x $fine_bottom_head $tap0_strap
via2 $tap0_x $tap0_strap
set x [fine $segment_column]
via1 $x $segment_bottom_head
vwire metal2 0.3 $x $segment_bottom_head $tap0_strap
via2 $x $tap0_strap
hwire metal3 0.4 $tap0_x $x $tap0_strap
set tap_x [linsert $tap_x 0 $tap0_x]
set tap_y [linsert $tap_y 0 $fine_bottom_head]

# Run tap 32 up from the bottom head of RF32 and across from the top head of RS on metal3
set tap32_line 8.3
set tap32_x [fine [expr {$fine_last - 1}]]
via1 $tap32_x $fine_bottom_head
vwire metal2 0.3 $tap32_x $fine_bottom_head $tap32_line
via2 $tap32_x $tap32_line
set x [fine $segment_column]
via1 $x $segment_top_head
vwire metal2 0.3 $x $segment_top_head $tap32_line
via2 $x $tap32_line
hwire metal3 0.6 $x $tap32_x $tap32_line

# Ring the fine row and tie the dummies' heads to the ring
set fine_right [expr {$fine_last * $pitch + $width}]
# RS's generated heads end a little beyond its nominal height, so the ring stands 0.05 um off.
set fine_bottom [expr {$segment_bottom - 0.05}]
set fine_top [expr {$segment_top + 0.05}]
ring 0 $fine_bottom $fine_right $fine_top
foreach column [list 0 $fine_last] {
    set x [expr {$column * $pitch}]
    rect locali [expr {$x + 0.08}] [expr {$fine_bottom - 0.565}] [expr {$x + 1.33}] -4.5
    rect locali [expr {$x + 0.08}] 4.5 [expr {$x + 1.33}] [expr {$fine_top + 0.565}]
}

puts "nepreg_divider: placing the halves"

# Order the halves' row so that both halves share their centroid and their second moment about
# the centre. The upper half sits at offsets -5.5, -3.5, 0.5, 1.5, 2.5 and 4.5 pitches and the
# lower half in the other six places. Each half runs as a serpentine from one bottom head to
# another, the upper half on the near strap bands and the lower half on the far ones.
set halves_row {DUMMY_LEFT RT1 RB1 RT2 RB2 RB3 RB4 RT3 RT4 RT5 RB5 RT6 RB6 DUMMY_RIGHT}
set halves_last [expr {[llength $halves_row] - 1}]
set half_length 65
set half_height [expr {$half_length + $heads}]

# Centre the row over RS, above the fine row and the tap 32 line
set halves_x [expr {[fine $segment_column] - $width / 2.0 - ($halves_last / 2.0) * $pitch}]
set halves_y 12.0

# Return a column's centre in the halves' row
proc half {column} {
    global pitch width halves_x
    return [expr {$halves_x + $column * $pitch + $width / 2.0}]
}

set column 0
foreach name $halves_row {
    box position [format %.3f [expr {$halves_x + $column * $pitch}]] $halves_y
    magic::gencell $resistor $name l $half_length nx 1 m 1 guard 0
    incr column
}
box values 0 0 0 0

# Set the strap bands over the heads, near to and far from the bodies
set top_near [list [expr {$halves_y + 67.2}] [expr {$halves_y + 67.8}]]
set top_far [list [expr {$halves_y + 68.3}] [expr {$halves_y + 68.9}]]
set bottom_near [list [expr {$halves_y + 1.36}] [expr {$halves_y + 1.96}]]
set bottom_far [list [expr {$halves_y + 0.26}] [expr {$halves_y + 0.86}]]

# Land a strap on a head with a via1
proc landing {column band} {
    set x [half $column]
    lassign $band low high
    set middle [expr {($low + $high) / 2.0}]
    rect via1 [expr {$x - 0.4}] [expr {$middle - 0.14}] [expr {$x + 0.4}] [expr {$middle + 0.14}]
}

# Join two heads with a strap on metal2
proc strap {band from to} {
    lassign $band low high
    rect metal2 [expr {[half $from] - 0.5}] $low [expr {[half $to] + 0.5}] $high
    landing $from $band
    landing $to $band
}

# Strap the upper half: out, RT1 to RT6, tap 32
strap $top_near 1 3
strap $bottom_near 3 7
strap $top_near 7 8
strap $bottom_near 8 9
strap $top_near 9 11

# Strap the lower half: tap 0, RB1 to RB6, vss
strap $top_far 2 4
strap $bottom_far 4 5
strap $top_far 5 6
strap $bottom_far 6 10
strap $top_far 10 12

# Ring the row and tie the dummies' heads and the foot of RB6 to the ring on locali
set halves_left [expr {$halves_x}]
set halves_right [expr {$halves_x + $halves_last * $pitch + $width}]
set halves_top [expr {$halves_y + $half_height}]
ring $halves_left $halves_y $halves_right $halves_top
foreach column [list 0 $halves_last] {
    set x [expr {$halves_x + $column * $pitch}]
    rect locali $x [expr {$halves_y - 0.565}] [expr {$x + $width}] $halves_y
    rect locali $x $halves_top [expr {$x + $width}] [expr {$halves_top + 0.565}]
}
set x [expr {$halves_x + 12 * $pitch}]
rect locali $x [expr {$halves_y - 0.565}] [expr {$x + $width}] $halves_y

puts "nepreg_divider: joining the halves to the segment and CX"

# Take the ends of the halves down from their bottom heads on metal2
set exit_y [expr {$halves_y + 1.0}]
foreach column {1 2 11} {
    via1 [half $column] $exit_y
}

# Drop tap 32 from RT6 onto the tap 32 line
vwire metal2 0.3 [half 11] $exit_y $tap32_line
via2 [half 11] $tap32_line

# Drop tap 0 from RB1 across the fine row onto the tap 0 strap, on metal3 over RF12's body
set tap0_jog 10.0
set tap0_drop [fine 12]
vwire metal2 0.3 [half 2] $exit_y $tap0_jog
via2 [half 2] $tap0_jog
hwire metal3 0.4 [expr {$tap0_drop - 0.2}] [expr {[half 2] + 0.2}] $tap0_jog
vwire metal3 0.4 $tap0_drop [expr {$tap0_jog + 0.2}] [expr {$tap0_strap - 0.2}]

# Place CX left of the halves, above the fine row, with its lower right corner fixed
# The size follows the schematic's CX, and a longer unit or more copies grow upwards. About a
# unit's centre the generator's bottom plate reaches w/2 + 0.93 um to each side and l/2 + 0.2 um
# up and down, with a via3 strip up to metal4 on its right edge, and the top plate starts
# w/2 + 0.535 um to the left. Copies stack in a column at l + 1.6 um, placed by the top one.
set cx_w 13
set cx_l 18
set cx_copies 1
set cx_right 16.43
set cx_bottom 10.3
set cx_x [expr {$cx_right - $cx_w / 2.0 - 0.93}]
set cx_y [expr {$cx_bottom + $cx_l / 2.0 + 0.2 + ($cx_copies - 1) * ($cx_l + 1.6)}]
box position [expr {$cx_x - $cx_w / 2.0 - 0.93}] [expr {$cx_y - $cx_l / 2.0 - 0.2}]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 CX w $cx_w l $cx_l nx 1 ny $cx_copies
box values 0 0 0 0

# Run out from RT1 to the bottom plate of CX on metal3
set out_y 10.6
vwire metal2 0.3 [half 1] $exit_y $out_y
via2 [half 1] $out_y
hwire metal3 0.4 [expr {$cx_right - 0.43}] [expr {[half 1] + 0.2}] $out_y

# Run the lowest top plate of CX down and across to the tap 32 line on metal4
set plate_x [expr {$cx_x - 1.0}]
set joint_x [expr {[fine $segment_column] + 0.6}]
vwire metal4 0.6 $plate_x [expr {$tap32_line - 0.3}] [expr {$cx_bottom + 1.2}]
hwire metal4 0.6 [expr {$plate_x - 0.3}] [expr {$joint_x + 0.2}] $tap32_line
via3 $joint_x $tap32_line

puts "nepreg_divider: placing the switch tree"

# Centre the pairs of level 0 on their two taps, and each pair of a higher level halfway
# between the pairs it selects from. A pair is one two-finger device with a shared drain: the
# left finger passes the even input on selb and the right finger the odd input on sel.
set level_x {}
set row {}
for {set pair 0} {$pair < 16} {incr pair} {
    set gap [expr {$pair <= 7 ? 2 * $pair + 0.5 : 2 * $pair + 1.5}]
    lappend row [expr {[fine 0] + ($gap + 0.5) * $pitch}]
}
lappend level_x $row
for {set level 1} {$level <= 4} {incr level} {
    set below [lindex $level_x end]
    set row {}
    for {set pair 0} {$pair < [llength $below] / 2} {incr pair} {
        lappend row [expr {([lindex $below [expr {2 * $pair}]] + [lindex $below [expr {2 * $pair + 1}]]) / 2.0}]
    }
    lappend level_x $row
}

# Set the row centres, level 0 nearest the fine row
set tree_top -11.0
set tree_pitch 5.0
proc tree_y {level} {
    global tree_top tree_pitch
    return [expr {$tree_top - $level * $tree_pitch}]
}

# Place every pair by its centre
for {set level 0} {$level <= 4} {incr level} {
    set pair 0
    foreach x [lindex $level_x $level] {
        box position [format %.3f [expr {$x - 1.46}]] [format %.3f [expr {[tree_y $level] - 1.465}]]
        magic::gencell $nfet T${level}_$pair w 1 l 0.5 nf 2
        incr pair
    }
}
box values 0 0 0 0

puts "nepreg_divider: wiring the switch tree"

# Find the source, drain and gate columns of a pair centred at x
set finger 0.79
set gate_offset 0.395

# Run each level's select lines, selb above the row and sel below it, out to the left edge
set line_left -3.0
set line_offset 1.3
for {set level 0} {$level <= 4} {incr level} {
    set y [tree_y $level]
    set right [expr {[lindex $level_x $level end] + 1.0}]
    hwire metal1 0.3 $line_left $right [expr {$y + $line_offset}]
    hwire metal1 0.3 $line_left $right [expr {$y - $line_offset}]

    # Take the left gate up from its top pad and the right gate down from its bottom pad
    foreach x [lindex $level_x $level] {
        set left [expr {$x - $gate_offset}]
        set right [expr {$x + $gate_offset}]
        rect metal1 [expr {$left - 0.155}] [expr {$y + 0.66}] [expr {$left + 0.155}] [expr {$y + $line_offset}]
        rect metal1 [expr {$right - 0.155}] [expr {$y - $line_offset}] [expr {$right + 0.155}] [expr {$y - 0.66}]
    }
}

# Drop a via1 on every source and drain column
for {set level 0} {$level <= 4} {incr level} {
    set y [tree_y $level]
    foreach x [lindex $level_x $level] {
        via1 [expr {$x - $finger}] $y
        via1 $x $y
        via1 [expr {$x + $finger}] $y
    }
}

# Bring each tap down to its source on metal2, with a short jog above level 0
set jog [expr {[tree_y 0] + 2.0}]
set y0 [tree_y 0]
for {set tap 0} {$tap < 32} {incr tap} {
    set x [lindex $tap_x $tap]
    set pair [expr {$tap / 2}]
    set source [expr {[lindex $level_x 0 $pair] + ($tap % 2 ? $finger : -$finger)}]
    vwire metal2 0.3 $x [lindex $tap_y $tap] $jog
    hwire metal2 0.3 [expr {min($x, $source) - 0.15}] [expr {max($x, $source) + 0.15}] $jog
    vwire metal2 0.3 $source $jog $y0
}

# Join each drain to its source one level down, with a jog halfway between the rows
for {set level 1} {$level <= 4} {incr level} {
    set y [tree_y $level]
    set jog [expr {$y + $tree_pitch / 2.0}]
    set pair 0
    foreach x [lindex $level_x $level] {
        foreach side {0 1} sign {-1 1} {
            set drain [lindex $level_x [expr {$level - 1}] [expr {2 * $pair + $side}]]
            set source [expr {$x + $sign * $finger}]
            vwire metal2 0.3 $drain [expr {$y + $tree_pitch}] $jog
            hwire metal2 0.3 [expr {min($drain, $source) - 0.15}] [expr {max($drain, $source) + 0.15}] $jog
            vwire metal2 0.3 $source $jog $y
        }
        incr pair
    }
}

# Take fb down from the drain of level 4
set fb_x [lindex $level_x 4 0]
set fb_bottom [expr {[tree_y 4] - 3.0}]
vwire metal2 0.3 $fb_x [tree_y 4] $fb_bottom

puts "nepreg_divider: labelling ports"

# Label each port on its metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin out metal3 [expr {[half 1] - 1.5}] [expr {$out_y - 0.2}] [expr {[half 1] - 0.5}] [expr {$out_y + 0.2}]
pin fb metal2 [expr {$fb_x - 0.15}] $fb_bottom [expr {$fb_x + 0.15}] [expr {$fb_bottom + 0.5}]
pin vss metal1 [expr {[half 12] - 0.5}] [expr {$halves_y + 0.3}] [expr {[half 12] + 0.5}] [expr {$halves_y + 1.8}]
for {set level 0} {$level <= 4} {incr level} {
    set y [tree_y $level]
    pin sel$level metal1 $line_left [expr {$y - $line_offset - 0.15}] [expr {$line_left + 0.5}] [expr {$y - $line_offset + 0.15}]
    pin selb$level metal1 $line_left [expr {$y + $line_offset - 0.15}] [expr {$line_left + 0.5}] [expr {$y + $line_offset + 0.15}]
}

# Save the cells and write the GDS
puts "nepreg_divider: writing nepreg_divider.gds"
select top cell
writeall force
gds write nepreg_divider.gds
quit -noprompt
