# Error amplifier layout

units microns
load nepreg_ea
box values 0 0 0 0

set pfet sky130::sky130_fd_pr__pfet_g5v0d10v5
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

# Run a horizontal or vertical wire of given width between two points
proc hwire {layer width x1 x2 y} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}
proc vwire {layer width x y1 y2} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# Place a generated MOS device by its centre
# The guard ring's centre line is the fixed bounding box, so devices abut ring on ring.
# Rows stacked with m sit 1.18 um apart inside one pmos ring.
proc device {kind name x y w l nf args} {
    set rows [expr {[dict exists $args m] ? [dict get $args m] : 1}]
    set halfwidth [expr {$nf * ($l + 0.29) / 2.0 + 0.67}]
    if {[string match *pfet* $kind]} {
        set halfheight [expr {$rows * ($w + 1.18) / 2.0 + 0.42}]
    } else {
        set halfheight [expr {$w / 2.0 + 0.965}]
    }
    box position [format %.3f [expr {$x - $halfwidth}]] [format %.3f [expr {$y - $halfheight}]]
    magic::gencell $kind $name w $w l $l nf $nf {*}$args
    select clear
}

# Find diffusion columns and gates of a device centred at x
proc strip {x nf l k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.29)} }
proc gate {x nf l g} { expr {$x + ($g - ($nf + 1) / 2.0) * ($l + 0.29)} }

# Cover the gate contact pads of fingers first..last on one side
# side is 1 for the top pads and -1 for the bottom ones; pmos pads start 0.205 um past the
# diffusion, nmos pads 0.16 um.
proc padbar {x y nf l w first last side {start 0.205}} {
    set half [expr {$l / 2.0 - 0.02}]
    set y1 [expr {$y + $side * ($w / 2.0 + $start)}]
    set y2 [expr {$y + $side * ($w / 2.0 + $start + 0.23)}]
    rect metal1 [expr {[gate $x $nf $l $first] - $half}] [expr {min($y1, $y2)}] \
        [expr {[gate $x $nf $l $last] + $half}] [expr {max($y1, $y2)}]
}

# Set the row centres
puts "nepreg_ea: placing devices"
set yP0 6.485
set yR2 18.505
set yR1 30.525
set yP3 42.545
set yN1 54.985
set yN2 62.915
set yL 80.415

# Set the nmos unit width, the sinks' and the cascodes' alike, and the offsets that follow it
# The rings of one nmos row share their sides, so the cascodes take the sinks' height.
set nw 6
set nh [expr {$nw / 2.0}]

# Place the tail source beside the pair, three bias units a side, aligned with its bottom
# Each unit has the bias cell's 8/4 um size, so the tail mirror ratio holds.
set yT [expr {$yP0 + 8.18}]
device $pfet MT1 -20.215 $yT 8 4 1 m 3 viagl 100
device $pfet MT2 20.215 $yT 8 4 1 m 3 viagr 100

# Place the input pair, dummy rows above and below
device $pfet PD0 0 $yP0 10 2 12 viagb 100
device $pfet PR2 0 $yR2 10 2 12 viagl 80 viagr 80
device $pfet PR1 0 $yR1 10 2 12 viagl 80 viagr 80
device $pfet PD3 0 $yP3 10 2 12 viagt 100

# Place the folding sinks, two rows crossed, and the nmos cascodes
# Neighbouring nmos rings are offset by 0.34 um, which keeps their n-tip implants 0.7 um
# apart while the two rings still share one diffusion.
device $nfet SD1 -14.955 $yN1 $nw 8 1 viagb 80
device $nfet SB1 -4.985 $yN1 $nw 8 1 viagb 80
device $nfet SA1 4.985 $yN1 $nw 8 1 viagb 80
device $nfet SD2 14.955 $yN1 $nw 8 1 viagb 80
device $nfet MCA -22.07 $yN2 $nw 1 2 viagt 80
device $nfet SD3 -14.955 $yN2 $nw 8 1 viagt 80
device $nfet SA2 -4.985 $yN2 $nw 8 1 viagt 80
device $nfet SB2 4.985 $yN2 $nw 8 1 viagt 80
device $nfet SD4 14.955 $yN2 $nw 8 1 viagt 80
device $nfet MCB 22.07 $yN2 $nw 1 2 viagt 80

# Fill the notch between offset rings with tap diffusion
set nmosBottom [expr {$yN1 - $nh - 1.11}]
set nmosTop [expr {$yN2 + $nh + 1.11}]
foreach x {-10.14 -0.17 9.8} {
    rect mvpsubdiff [expr {$x - 0.145}] $nmosBottom [expr {$x + 0.485}] $nmosTop
}
rect mvpsubdiff -20.255 [expr {$yN2 - $nh - 1.11}] -19.625 $nmosTop
rect mvpsubdiff 19.625 [expr {$yN2 - $nh - 1.11}] 20.255 $nmosTop

# Place the pmos cascodes and the load mirror
device $pfet MQA -24.08 $yL 20 1 2 viagt 80
device $pfet ML 0 $yL 20 4 10 viagt 80
device $pfet MQB 24.08 $yL 20 1 2 viagt 80

puts "nepreg_ea: wiring the tail source"

# Join the gates of each stack and run pbias from the bottom pads to the left edge
foreach x {-20.215 20.215} {
    foreach y [list [expr {$yT - 4.59}] [expr {$yT + 4.59}]] {
        rect metal1 [expr {$x - 1.98}] [expr {$y - 0.385}] [expr {$x + 1.98}] [expr {$y + 0.385}]
    }
    via1 $x [expr {$yT - 13.5}]
}
hwire metal2 0.32 -26.04 20.375 [expr {$yT - 13.5}]

# Bridge the drains to the pair's tail ring and the sources to their own vin ring
foreach y [list [expr {$yT - 9.18}] $yT [expr {$yT + 9.18}]] {
    rect metal1 -18.185 [expr {$y - 0.25}] -14.295 [expr {$y + 0.25}]
    rect metal1 14.295 [expr {$y - 0.25}] 18.185 [expr {$y + 0.25}]
    rect metal1 -23.145 [expr {$y - 0.25}] -22.245 [expr {$y + 0.25}]
    rect metal1 22.245 [expr {$y - 0.25}] 23.145 [expr {$y + 0.25}]
}

# Take the sources out to the vin straps
foreach sign {-1 1} {
    via1 [expr {$sign * 22.36}] [expr {$yT + 2}]
    hwire metal2 0.32 [expr {min($sign * 22.2, $sign * 25.9)}] [expr {max($sign * 22.2, $sign * 25.9)}] \
        [expr {$yT + 2}]
    via2 [expr {$sign * 25.5}] [expr {$yT + 2}]
}

puts "nepreg_ea: wiring the input pair"

# Short every terminal of the dummy rows to their tail ring
rect metal1 -13.855 [expr {$yP0 - 6.125}] 13.855 [expr {$yP0 - 4.7}]
rect metal1 -13.855 [expr {$yP3 + 4.7}] 13.855 [expr {$yP3 + 6.125}]

# Run metal1 up both sides of the tail ring
rect metal1 -14.525 [expr {$yP0 - 6.125}] -14.295 [expr {$yP3 + 6.125}]
rect metal1 14.295 [expr {$yP0 - 6.125}] 14.525 [expr {$yP3 + 6.125}]

# Wire one active row of the pair
# Units A go to ref and units B to fb, both taken from the gate pads on the side facing the
# other row. The lower row's stubs sit on the right finger of each unit and the upper row's on
# the left, so that the two rows can reach both lines between them. The end dummies are tied
# on the outer side.
proc pairrow {y pattern side} {
    global yRef yFb
    set w 10
    set l 2
    set nf 12

    # Tie sources and dummy drains to the tail bus and the ring
    foreach k {0 1 2 4 6 8 10 11 12} { via1 [strip 0 $nf $l $k] $y }
    via1 -14.41 $y
    via1 14.41 $y
    hwire metal2 0.32 -14.57 14.57 $y

    # Take each unit's drain to fa or fbf and its gate to ref or fb
    set faEnd -11.7
    set fbfEnd 11.7
    foreach unit {1 2 3 4} {
        set drain [strip 0 $nf $l [expr {2 * $unit + 1}]]
        set stub [gate 0 $nf $l [expr {$side > 0 ? 2 * $unit + 2 : 2 * $unit + 1}]]
        padbar 0 $y $nf $l $w [expr {2 * $unit + 1}] [expr {2 * $unit + 2}] $side
        if {[lindex $pattern $unit] eq "A"} {
            via1 $drain [expr {$y + 3}]
            set faEnd [expr {max($faEnd, $drain + 0.16)}]
            set line $yRef
        } else {
            via1 $drain [expr {$y - 3}]
            set fbfEnd [expr {min($fbfEnd, $drain - 0.16)}]
            set line $yFb
        }
        vwire metal1 0.32 $stub [expr {$y + $side * 5.205}] $line
        via1 $stub $line
    }
    hwire metal2 0.32 -11.7 $faEnd [expr {$y + 3}]
    hwire metal2 0.32 $fbfEnd 11.7 [expr {$y - 3}]

    # Tie the end dummies' gates to their outer columns
    set near [expr {$y - $side * 5.205}]
    set far [expr {$y - $side * 5.435}]
    set edge [expr {$y - $side * 4.9}]
    set left [strip 0 $nf $l 0]
    set right [strip 0 $nf $l $nf]
    rect metal1 [expr {$left - 0.115}] [expr {min($near, $far)}] \
        [expr {[gate 0 $nf $l 2] + 0.98}] [expr {max($near, $far)}]
    rect metal1 [expr {$left - 0.115}] [expr {min($edge, $far)}] \
        [expr {$left + 0.115}] [expr {max($edge, $far)}]
    rect metal1 [expr {[gate 0 $nf $l 11] - 0.98}] [expr {min($near, $far)}] \
        [expr {$right + 0.115}] [expr {max($near, $far)}]
    rect metal1 [expr {$right - 0.115}] [expr {min($edge, $far)}] \
        [expr {$right + 0.115}] [expr {max($edge, $far)}]
}

# Run ref above and fb below the ring between the rows
# Each line runs from its own edge to its last unit, so both have the same length and the
# pair with its wiring looks the same turned half a turn with A and B exchanged.
set yRef [expr {($yR1 + $yR2) / 2.0 + 0.25}]
set yFb [expr {($yR1 + $yR2) / 2.0 - 0.25}]
pairrow $yR1 {D A B B A D} -1
pairrow $yR2 {D B A A B D} 1
hwire metal2 0.32 -15.7 [expr {[gate 0 12 2 9] + 0.16}] $yRef
hwire metal2 0.32 [expr {[gate 0 12 2 4] - 0.16}] 15.7 $yFb

# Run fa and fbf up to the sinks on twin trunks of equal length
foreach x {-11.45 11.45} {
    vwire metal3 0.4 $x [expr {$yR2 - 3.2}] [expr {$yN2 + 0.2}]
    via2 $x $yN2
}
foreach y [list [expr {$yR1 + 3}] [expr {$yR2 + 3}] [expr {$yN1 + 1.5}]] { via2 -11.45 $y }
foreach y [list [expr {$yR1 - 3}] [expr {$yR2 - 3}] [expr {$yN1 - 1.5}]] { via2 11.45 $y }

puts "nepreg_ea: wiring the sinks and nmos cascodes"

# Short the dummies to the substrate ring
foreach x {-14.955 14.955} {
    rect metal1 [expr {$x - 4.26}] [expr {$yN1 - $nh - 0.9}] [expr {$x + 4.26}] [expr {$yN1 - $nh + 0.1}]
    rect metal1 [expr {$x - 4.26}] [expr {$yN2 + $nh - 0.1}] [expr {$x + 4.26}] [expr {$yN2 + $nh + 0.9}]
}
rect metal1 -19.885 [expr {$yN1 - $nh - 1.08}] 19.885 [expr {$yN1 - $nh - 0.85}]
rect metal1 -24.145 [expr {$yN2 + $nh + 0.85}] 24.145 [expr {$yN2 + $nh + 1.08}]

# Tie the sink sources to vss through the dummies
foreach y [list $yN1 [expr {$yN2 - 1.5}]] {
    foreach x {-10.81 -0.84 0.84 10.81} { via1 $x $y }
    hwire metal2 0.32 -10.97 10.97 $y
}

# Collect fa and fbf in the lower row, crossing over
via1 9.13 [expr {$yN1 + 1.5}]
hwire metal2 0.32 -11.7 9.29 [expr {$yN1 + 1.5}]
via1 -9.13 [expr {$yN1 - 1.5}]
hwire metal2 0.32 -9.29 11.7 [expr {$yN1 - 1.5}]

# Collect fa and fbf in the upper row with the cascode sources
foreach x {-23.36 -20.78 -9.13 9.13 20.78 23.36} { via1 $x $yN2 }
hwire metal2 0.32 -23.52 -8.97 $yN2
hwire metal2 0.32 8.97 23.52 $yN2

# Join the sink gates for nbias and run it to the left edge
# A stub to the right crosses the fbf trunk as the exit crosses the fa one.
rect metal1 -8.965 [expr {$yN1 + $nh + 0.16}] 8.965 [expr {$yN1 + $nh + 0.39}]
rect metal1 -8.965 [expr {$yN2 - $nh - 0.39}] 8.965 [expr {$yN2 - $nh - 0.16}]
vwire metal1 0.32 0 [expr {$yN1 + $nh + 0.16}] [expr {$yN2 - $nh - 0.16}]
via1 0 [expr {$yN1 + $nh + 0.965}]
hwire metal2 0.32 -26.04 11.7 [expr {$yN1 + $nh + 0.965}]

# Join the cascode gates for ncasc and run it to the left edge
foreach x {-22.07 22.07} {
    padbar $x $yN2 2 1 $nw 1 2 1 0.16
    via1 $x [expr {$yN2 + $nh + 0.33}]
}
hwire metal2 0.32 -26.04 22.23 [expr {$yN2 + $nh + 0.33}]

puts "nepreg_ea: wiring the pmos cascodes and the mirror"

# Run metal1 along the top ring
rect metal1 -26.04 [expr {$yL + 10.895}] 26.04 [expr {$yL + 11.125}]

# Collect the mirror sources on a vin bus
foreach k {0 1 3 5 7 9 10} { via1 [strip 0 10 4 $k] [expr {$yL + 6}] }
hwire metal2 0.32 -25.9 25.9 [expr {$yL + 6}]

# Tie the end dummies' gates to the ring
rect metal1 -21.565 [expr {$yL + 10.205}] [expr {[gate 0 10 4 1] + 1.98}] [expr {$yL + 10.9}]
rect metal1 -21.565 [expr {$yL + 9.9}] -21.335 [expr {$yL + 10.3}]
rect metal1 [expr {[gate 0 10 4 10] - 1.98}] [expr {$yL + 10.205}] 21.565 [expr {$yL + 10.9}]
rect metal1 21.335 [expr {$yL + 9.9}] 21.565 [expr {$yL + 10.3}]

# Join the mirror drains to the cascode sources
foreach x {-25.37 -22.79 -12.87 12.87} { via1 $x [expr {$yL + 2}] }
hwire metal2 0.32 -25.53 13.03 [expr {$yL + 2}]
foreach x {-4.29 4.29 22.79 25.37} { via1 $x [expr {$yL - 2}] }
hwire metal2 0.32 -4.45 25.53 [expr {$yL - 2}]

# Join the mirror gates for md and take md to the cascode's drain
padbar 0 $yL 10 4 20 2 9 -1
via1 16.6 [expr {$yL - 10.365}]
hwire metal2 0.32 16.44 24.24 [expr {$yL - 10.365}]
vwire metal2 0.32 24.08 [expr {$yL - 10.525}] [expr {$yL - 9.5}]

# Join the cascode gates for pcasc and run it to the left edge
foreach x {-24.08 24.08} {
    padbar $x $yL 2 1 20 1 2 1
    via1 $x [expr {$yL + 10.365}]
}
hwire metal2 0.32 -26.04 24.24 [expr {$yL + 10.365}]

puts "nepreg_ea: wiring between the rows"

# Take gate and md from the nmos cascodes straight up to the pmos ones
foreach sign {-1 1} {
    set lower [expr {$sign * 22.07}]
    set upper [expr {$sign * 24.08}]
    via1 $lower [expr {$yN2 + 1.3}]
    via2 $lower [expr {$yN2 + 1.3}]
    via1 $upper [expr {$yL - 9.5}]
    via2 $upper [expr {$yL - 9.5}]
    vwire metal3 0.4 $lower [expr {$yN2 + 1.1}] [expr {$yN2 + 6.2}]
    hwire metal3 0.4 [expr {min($lower, $upper) - 0.2}] [expr {max($lower, $upper) + 0.2}] [expr {$yN2 + 6}]
    vwire metal3 0.4 $upper [expr {$yN2 + 5.8}] [expr {$yL - 9.3}]
}

# Strap vin from the mirror down to both tail halves
foreach x {-25.5 25.5} {
    vwire metal3 0.8 $x [expr {$yT + 1.6}] [expr {$yL + 6.4}]
    via2 $x [expr {$yL + 6}]
}

puts "nepreg_ea: labelling ports"

# Label each port on its metal
proc pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
pin vin metal1 -1 [expr {$yL + 10.9}] 1 [expr {$yL + 11.12}]
pin vss metal1 -1 [expr {$yN1 - $nh - 1.075}] 1 [expr {$yN1 - $nh - 0.855}]
pin ref metal2 -15.7 [expr {$yRef - 0.135}] -15.4 [expr {$yRef + 0.135}]
pin fb metal2 15.4 [expr {$yFb - 0.135}] 15.7 [expr {$yFb + 0.135}]
pin gate metal3 -24.23 [expr {$yN2 + 6.3}] -23.93 [expr {$yN2 + 7.5}]
pin fa metal3 -11.6 [expr {$yN1 - 6}] -11.3 [expr {$yN1 - 4}]
pin pbias metal2 -26.04 [expr {$yT - 13.635}] -25.74 [expr {$yT - 13.365}]
pin pcasc metal2 -26.04 [expr {$yL + 10.23}] -25.74 [expr {$yL + 10.5}]
pin nbias metal2 -26.04 [expr {$yN1 + $nh + 0.83}] -25.74 [expr {$yN1 + $nh + 1.1}]
pin ncasc metal2 -26.04 [expr {$yN2 + $nh + 0.195}] -25.74 [expr {$yN2 + $nh + 0.465}]

# Save the cells and write the GDS
puts "nepreg_ea: writing nepreg_ea.gds"
writeall force
gds write nepreg_ea.gds
quit -noprompt
