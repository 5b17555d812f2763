# nepreg_divider layout

units microns
load nepreg_divider
box values 0 0 0 0

# List the row left to right. Each half is mirror symmetric about the centre, and each chain
# runs from the centre outwards, across on one long strap, and back to the centre.
set row {DUMMY_LEFT RT3 RB4 RT2 RB5 RT1 RB6 RB1 RT6 RB2 RT5 RB3 RT4 DUMMY_RIGHT}
set last [expr {[llength $row] - 1}]
set length 65

# Take the generated unit's outline: 1.41 um wide, 69.16 um tall with both heads, and the
# 0.48 um gap that the generator leaves between the units of an array
set pitch 1.89
set width 1.41
set height 69.16

# Return a column's centre
proc center {column} {
    global pitch width
    return [expr {$column * $pitch + $width / 2.0}]
}

# Place the units, each with its lower left at the row's bottom edge
set column 0
foreach name $row {
    box position [expr {$column * $pitch}] 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l $length nx 1 m 1 guard 0
    incr column
}
box values 0 0 0 0

# Set the strap bands over the heads, near to and far from the bodies
set top_near {67.2 67.8}
set top_far {68.3 68.9}
set bottom_near [list [expr {$height - 67.8}] [expr {$height - 67.2}]]
set bottom_far [list [expr {$height - 68.9}] [expr {$height - 68.3}]]

# Draw a via stack on a head from metal1 up to the given layer
proc landing {column band top_layer} {
    set x [center $column]
    lassign $band low high
    set middle [expr {($low + $high) / 2.0}]
    box values [expr {$x - 0.4}] [expr {$middle - 0.14}] [expr {$x + 0.4}] [expr {$middle + 0.14}]
    paint via1
    if {$top_layer eq "metal3"} {
        box values [expr {$x - 0.5}] $low [expr {$x + 0.5}] $high
        paint metal2
        box values [expr {$x - 0.4}] [expr {$middle - 0.14}] [expr {$x + 0.4}] [expr {$middle + 0.14}]
        paint via2
    }
}

# Join two heads with a strap on metal2 or metal3
proc strap {layer band from to} {
    lassign $band low high
    box values [expr {[center $from] - 0.5}] $low [expr {[center $to] + 0.5}] $high
    paint $layer
    landing $from $band $layer
    landing $to $band $layer
}

# Strap the upper half: out, RT1 to RT6, fb
strap metal2 $bottom_far 3 5
strap metal2 $top_near 1 3
strap metal3 $bottom_far 1 12
strap metal2 $top_near 10 12
strap metal2 $bottom_far 8 10

# Strap the lower half: fb, RB1 to RB6, vss
strap metal2 $bottom_near 7 9
strap metal2 $top_far 9 11
strap metal3 $bottom_near 2 11
strap metal2 $top_far 2 4
strap metal2 $bottom_near 4 6

# Ring the row with a substrate tap where the generator puts an array's guard ring
set left -0.565
set right [expr {$last * $pitch + $width + 0.565}]
set bottom -0.565
set top [expr {$height + 0.565}]
box values [expr {$left - 0.265}] [expr {$bottom - 0.265}] [expr {$right + 0.265}] [expr {$top + 0.265}]
paint pwell
foreach side [list \
        [list $left $bottom $left $top] [list $right $bottom $right $top] \
        [list $left $bottom $right $bottom] [list $left $top $right $top]] {
    lassign $side x1 y1 x2 y2
    box values [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    paint locali
    if {$x1 == $x2} {
        box values [expr {$x1 - 0.085}] [expr {$y1 + 0.395}] [expr {$x2 + 0.085}] [expr {$y2 - 0.395}]
    } else {
        box values [expr {$x1 + 0.395}] [expr {$y1 - 0.085}] [expr {$x2 - 0.395}] [expr {$y2 + 0.085}]
    }
    paint psubdiffcont
    box values [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    paint psubdiff
}

# Tie the dummies' heads and the foot of RB6 to the ring on locali
foreach column [list 0 $last] {
    set x [expr {$column * $pitch}]
    box values $x [expr {$bottom + 0.085}] [expr {$x + $width}] 0
    paint locali
    box values $x $height [expr {$x + $width}] [expr {$top - 0.085}]
    paint locali
}
set x [expr {[lsearch $row RB6] * $pitch}]
box values $x $height [expr {$x + $width}] [expr {$top - 0.085}]
paint locali

# Label the ports on metal2 over the top heads at the centre
foreach {name from to} {out 5 5 vss 6 6 fb 7 8} {
    box values [expr {[center $from] - 0.5}] [lindex $top_near 0] \
        [expr {[center $to] + 0.5}] [lindex $top_far 1]
    paint metal2
    foreach column [list $from $to] {
        set x [center $column]
        box values [expr {$x - 0.4}] [expr {[lindex $top_near 0] + 0.17}] \
            [expr {$x + 0.4}] [expr {[lindex $top_far 1] - 0.17}]
        paint via1
    }
    box values [expr {[center $from] - 0.5}] [lindex $top_near 0] \
        [expr {[center $to] + 0.5}] [lindex $top_far 1]
    label $name c metal2
    port make
}

# Save and write the GDS
select top cell
writeall force
gds write nepreg_divider.gds
quit -noprompt
