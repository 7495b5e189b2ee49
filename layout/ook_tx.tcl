gds readonly true
foreach leaf {cap_bank varactor fsk_unit osc_core tank_switch boost data_driver tail_mirror} {
    gds read $leaf.gds
}
load ook_tx -silent
box 0 0 0 0

source [file join [file dirname [info script]] shapes.tcl]

set metals {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set vias {via1 via2 via3 via4 via5 via6}
set insets {0.1 0.1 0.1 0.1 0.5 1.0}

# metals from level lo to level hi over one box, with the vias between them
proc stack {x1 y1 x2 y2 lo hi} {
    global metals vias insets
    for {set level $lo} {$level <= $hi} {incr level} {
        rect [lindex $metals [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set inset [lindex $insets [expr {$level - 1}]]
        rect [lindex $vias [expr {$level - 1}]] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# the antn half of a shape is its mirror about the tank axis
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc mirrored_stack {x1 y1 x2 y2 lo hi} {
    stack $x1 $y1 $x2 $y2 $lo $hi
    stack $x1 [expr {-$y2}] $x2 [expr {-$y1}] $lo $hi
}

proc leaf {name cell orientation x y} {
    if {$orientation eq ""} {
        getcell $cell child 0 0 parent ${x}um ${y}um
    } else {
        getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    }
    identify $name
    select clear
}

# floor plan: the antenna edge on the left, the tank axis at y = 0
set width 494.0
set top 82.0
leaf xbank cap_bank h 259.5 0
leaf xvaractor varactor "" 278.0 0
leaf xfsk fsk_unit "" 351.5 0
leaf xcore osc_core 270 388.15 0
leaf xswitch tank_switch "" 395.0 -27.0
leaf xboost boost h 417.0 17.0
leaf xdriver data_driver h 487.68 20.0
leaf xtail tail_mirror "" 470.0 -30.0

# substrate ring on vss
foreach {x1 y1 x2 y2} [list 0 -$top $width [expr {1.0 - $top}] 0 [expr {$top - 1.0}] $width $top \
        0 -$top 1.0 $top [expr {$width - 1.0}] -$top $width $top] {
    rect psubdiff $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
}
foreach {x1 y1 x2 y2} [list 0.2 [expr {0.2 - $top}] [expr {$width - 0.2}] [expr {0.8 - $top}] \
        0.2 [expr {$top - 0.8}] [expr {$width - 0.2}] [expr {$top - 0.2}] \
        0.2 [expr {0.2 - $top}] 0.8 [expr {$top - 0.2}] \
        [expr {$width - 0.8}] [expr {0.2 - $top}] [expr {$width - 0.2}] [expr {$top - 0.2}]] {
    rect psubdiffcont $x1 $y1 $x2 $y2
}

# tank buses on TopMetal2, continuing the bank's bands to the edge and past the core
set busend 403.0
mirrored metal7 0 58.0 $busend 78.0

# a second TopMetal2 strip over the fixed capacitors, behind a slit to stay under 30 um wide,
# dropped onto their straps so that the tank current leaves TopMetal2 beside them and not
# along the bank's band; metal5 straps get a TopMetal1 cover, all in the bank's own frame
proc bank {x} {
    return [expr {259.5 - $x}]
}
mirrored metal7 0 23.0 [bank 166.5] 52.5
foreach {x1 x2 side plate} {
    168.3 187.5 1 top 190.5 209.7 1 top 213.0 233.5 1 bottom 235.5 256.0 1 bottom
    167.5 188.0 -1 bottom 190.0 210.5 -1 bottom 213.8 233.0 -1 top 236.0 255.2 -1 top
} {
    set left [bank $x2]
    set right [bank $x1]
    if {$plate eq "bottom"} {
        rect metal6 $left [expr {$side * 23.5}] $right [expr {$side * 59.5}]
        rect via5 [expr {$left + 0.5}] [expr {$side * 24.5}] [expr {$right - 0.5}] [expr {$side * 56.0}]
    }
    rect via6 [expr {$left + 1.0}] [expr {$side * 24.0}] [expr {$right - 1.0}] [expr {$side * 51.5}]
}

# varactor and fsk_unit pins up to the buses along one metal5 band
mirrored metal5 286.2 57.0 371.93 64.0
mirrored via5 286.7 60.0 371.43 63.5
mirrored metal6 286.2 59.5 371.93 66.0
mirrored via6 287.2 60.5 370.93 65.0

# core rails up to the buses, the boost's drain joining the antp pad
rect metal2 389.1 33.0 391.1 55.2
rect metal2 385.2 -55.2 387.2 -33.0
rect metal3 389.1 18.0 391.1 55.2
rect via2 389.2 18.2 391.0 33.0
rect metal3 385.2 -55.2 387.2 -18.0
rect via2 385.3 -33.0 387.1 -18.2
mirrored_stack 385.2 53.0 395.4 55.2 2 5
mirrored metal5 385.2 53.0 395.4 64.0
mirrored via5 385.7 60.0 394.9 63.5
mirrored metal6 385.2 59.5 395.4 66.0
mirrored via6 386.2 60.5 394.4 65.0
rect metal2 394.8 53.8 396.0 54.2
rect metal2 394.8 -54.2 396.0 -53.8

# tank switch strips to the core rails on metal3
rect metal3 389.1 -23.61 406.52 -21.56
rect via2 396.0 -23.4 406.0 -21.8
rect via2 389.2 -23.4 391.0 -21.8
rect metal3 385.2 -26.26 406.52 -24.21
rect via2 396.0 -26.05 406.0 -24.4

# band lines: metal4 along the axis out of the bank, metal3 down past its end,
# metal4 under the antn bus to the far edge
foreach {bit column track x} {3 251.95 2.2 266.3 2 192.35 0.9 267.7 1 137.75 -0.9 269.1 0 107.25 -2.2 270.5} {
    set channel [expr {-67.0 - 2.0 * (3 - $bit)}]
    rect via3 [expr {$column - 0.15}] [expr {$track - 0.15}] [expr {$column + 0.15}] [expr {$track + 0.15}]
    rect metal4 [expr {$column - 0.35}] [expr {$track - 0.25}] [expr {$x + 0.3}] [expr {$track + 0.25}]
    rect metal3 [expr {$x - 0.3}] [expr {$channel - 0.3}] [expr {$x + 0.3}] [expr {$track + 0.25}]
    rect via3 [expr {$x - 0.15}] [expr {$track - 0.15}] [expr {$x + 0.15}] [expr {$track + 0.15}]
    rect via3 [expr {$x - 0.15}] [expr {$channel - 0.15}] [expr {$x + 0.15}] [expr {$channel + 0.15}]
    rect metal4 [expr {$x - 0.3}] [expr {$channel - 0.3}] [expr {$width - 1.5}] [expr {$channel + 0.3}]
    pin band$bit metal4 [expr {$width - 1.5}] [expr {$channel - 0.3}] $width [expr {$channel + 0.3}] [expr {7 + $bit}]
}

# vtune from the varactor's strap down to the bottom edge
rect metal1 273.0 -0.5 276.0 0.5
rect via1 273.1 -0.4 273.9 0.4
rect metal2 273.0 -$top 274.0 0.5
pin vtune metal2 273.0 -$top 274.0 [expr {1.5 - $top}] 6

# tail from the mirror to the core's tail rail
rect via2 474.8 -30.36 475.2 -30.16
rect metal3 474.6 -30.6 475.4 -29.9
rect via3 474.75 -30.55 475.25 -30.05
rect metal4 378.9 -31.0 475.4 -29.9
rect via3 379.05 -30.9 380.05 -30.0
rect metal3 378.9 -31.0 380.2 -17.8
rect via2 379.0 -18.9 380.1 -18.0

# en and enb from the driver down to the mirror
rect via2 453.35 -6.1 453.65 -5.9
rect metal3 453.2 -21.3 453.8 -5.7
rect metal3 453.2 -21.3 465.8 -20.7
rect metal3 465.2 -23.2 465.8 -20.7
rect via2 465.35 -22.95 465.65 -22.75
rect via2 463.26 -13.1 463.46 -12.7
rect metal3 463.06 -18.3 463.66 -12.5
rect metal3 463.06 -18.3 467.5 -17.7
rect metal3 466.9 -27.1 467.5 -17.7
rect via2 467.1 -26.9 467.3 -26.4

# ibias from the mirror down to the bottom edge
rect via2 470.9 -24.5 471.3 -24.3
rect metal3 470.7 -$top 471.3 -24.1
pin ibias metal3 470.7 -$top 471.3 [expr {1.5 - $top}] 5

# swb, hold and fsk leave the driver's outputs on metal4 and turn on metal3 in the gap
# between the boost and the driver
rect via2 453.45 19.9 453.85 20.1
stack 453.3 19.7 454.0 20.3 3 4
rect metal4 448.5 19.7 454.0 20.3
rect via3 448.65 19.85 448.95 20.15
rect metal3 448.5 -16.3 449.1 20.3
rect metal3 400.57 -16.3 449.1 -15.7
rect metal3 400.57 -20.5 401.17 -15.7
rect via2 400.67 -20.4 401.07 -20.0

rect via2 470.34 -12.3 470.54 -11.9
stack 470.1 -12.4 470.8 -11.8 3 4
rect metal4 449.7 -12.4 470.8 -11.8
rect via3 449.85 -12.25 450.15 -11.95
rect metal3 449.7 -12.4 450.3 56.9
rect metal3 437.7 56.3 450.3 56.9
rect metal2 437.7 55.3 438.3 56.9
rect via2 437.8 56.15 438.2 56.6

rect via2 453.45 32.9 453.85 33.1
stack 453.3 32.7 454.0 33.3 3 4
rect metal4 450.9 32.7 454.0 33.3
rect via3 451.05 32.85 451.35 33.15
rect metal3 450.9 -45.3 451.5 33.3
rect via3 451.05 -45.15 451.35 -44.85
rect metal4 373.0 -45.3 451.5 -44.7
rect via3 373.15 -45.15 373.45 -44.85
rect metal3 373.0 -45.3 373.6 0.3
rect metal3 369.2 -0.3 373.6 0.3

# kick on metal5 from the driver into the boost's capacitor plate
rect via2 453.45 6.9 453.85 7.1
stack 453.2 6.6 454.2 7.4 3 5
rect metal5 445.0 6.0 454.2 8.0

# data and mode out to the far edge on metal3
rect via2 487.1 19.9 487.5 20.1
rect metal3 486.9 19.7 $width 20.3
pin data metal3 [expr {$width - 1.5}] 19.7 $width 20.3 3
rect metal3 488.4 26.3 $width 26.7
pin mode metal3 [expr {$width - 1.5}] 26.3 $width 26.7 4

# vdd: the driver's spine, down to the mirror and over to the boost
rect metal2 488.88 -31.15 489.48 47.6
rect metal2 457.4 -31.15 489.48 -30.7
rect metal1 457.4 -30.5 458.65 -29.5
rect metal2 457.4 -31.15 458.0 -29.7
rect via1 457.55 -30.15 457.85 -29.85
rect metal2 438.3 46.8 489.48 47.6
rect via1 438.5 47.1 438.9 47.5
rect metal2 489.48 36.0 $width 38.0
pin vdd metal2 [expr {$width - 1.5}] 36.0 $width 38.0 1

# vss: bank, core, varactor and boost to the ring; the driver's rail to the far side
mirrored metal4 252.0 3.4 262.0 3.9
rect metal4 261.0 3.4 262.0 $top
rect metal4 261.0 -$top 262.0 -3.4
mirrored_stack 261.0 [expr {$top - 1.0}] 262.0 $top 1 4
rect metal2 387.5 35.5 388.8 37.0
rect metal2 374.0 36.0 388.8 37.0
stack 374.0 36.0 375.0 37.0 2 3
rect metal3 374.0 36.0 375.0 $top
stack 374.0 [expr {$top - 1.0}] 375.0 $top 1 3
rect metal1 346.6 -1.0 349.3 1.0
stack 348.3 -1.0 349.3 1.0 1 3
rect metal3 348.3 -1.0 349.3 $top
stack 348.3 [expr {$top - 1.0}] 349.3 $top 1 3
rect metal1 371.5 3.4 372.7 3.75
stack 371.9 3.4 372.7 4.2 1 3
rect metal3 371.9 3.4 372.7 37.0
rect metal3 371.9 36.0 375.0 37.0
rect via2 426.3 50.1 426.6 50.5
rect metal3 426.1 49.9 426.8 $top
stack 426.1 [expr {$top - 1.0}] 426.8 $top 1 3
rect metal1 487.68 13.8 $width 14.4
pin vss metal1 [expr {$width - 1.0}] 0 $width 2.0 2

# antenna pins at the left edge
pin antp metal7 0 23.0 2.0 78.0 11
pin antn metal7 0 -78.0 2.0 -23.0 12

gds write ook_tx.gds
lef write ../lef/ook_tx.lef
quit -noprompt
