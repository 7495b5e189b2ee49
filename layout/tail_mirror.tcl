load tail_mirror -silent
box 0 0 0 0

source [file join [file dirname [info script]] shapes.tcl]

# kit device centred on x y, gates joined top and bottom, no vias of its own
proc place {type name w l nf x y} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 guard 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 gate_ring 0 full_metal 1 doports 0
    centre $name $x $y
}

proc via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# gate bar widened under a via
proc gate_via {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.105}] [expr {$x + 0.2}] [expr {$y + 0.105}]
    via $x $y
}

# one row of 1 um fingers: a dummy at each end, the reference pair in the middle,
# the tail fingers split evenly on both sides of it so that a gradient cancels
set tail_fingers 28
set fingers [expr {$tail_fingers + 4}]
set mid [expr {$fingers / 2}]
# the reference drain must fall on a drain strip (an even one)
if {$mid % 2} { error "tail_fingers must be a multiple of 4" }
place sg13_lv_pmos row 1 0.3 $fingers 0 0
set pitch 0.68
set first [expr {-$mid * $pitch}]
for {set k 0} {$k <= $fingers} {incr k} {
    set x [expr {$first + $k * $pitch}]
    if {$k % 2 == 1 || $k == 0 || $k == $fingers} {
        via $x 0.285
    } elseif {$k == $mid} {
        rect metal1 [expr {$x - 0.13}] 0.43 [expr {$x + 0.13}] 0.64
    } else {
        via $x -0.285
    }
}
rect metal2 [expr {$first - 0.15}] 0.12 [expr {-$first + 0.15}] 0.40

# outer source strips tie the ring
rect metal1 [expr {$first - 0.5}] -0.2 [expr {$first - 0.13}] 0.2
rect metal1 [expr {-$first + 0.13}] -0.2 [expr {-$first + 0.5}] 0.2

# reference drain on the gate bar, gate taken up at the same place
set xref [expr {$first + $mid * $pitch}]
gate_via $xref 0.72
rect metal2 [expr {$xref - 0.15}] 0.615 [expr {$xref + 0.15}] 5.15

# switches and pull-up above the row
place sg13_lv_pmos moff 1 0.13 1 -6.2 5
place sg13_lv_pmos mcutp 2 0.13 1 -2.8 5
place sg13_lv_nmos mcut 2 0.13 1 1 5

# gate track
foreach x {-5.945 -3.055 0.745} {
    via $x 5.0
}
rect metal2 -6.1 4.85 0.9 5.15

# ibias track
foreach x {-2.545 1.255} {
    via $x 5.6
}

# pull-up source to its ring, rings to the row ring
rect metal1 -6.95 4.8 -6.585 5.2
rect metal1 -5.36 4.7 -3.64 4.9
rect metal1 -6.35 1.1 -6.05 3.9

# single-finger gate bars are under the metal1 area rule
foreach {x y} {-6.2 4.28 1 3.78 -2.8 6.22} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.105}] [expr {$x + 0.2}] [expr {$y + 0.105}]
}

# en to the pull-up and the NMOS switch
gate_via -6.2 5.72
gate_via 1 6.22
rect metal2 -6.35 5.62 -6.05 7.3
rect metal2 0.85 6.12 1.15 7.3
rect metal2 -6.35 7.0 1.15 7.3

# enb to the PMOS switch
gate_via -2.8 3.78
rect metal2 -2.95 3.0 -2.65 3.88

# ports
pin vdd metal1 -6.35 2.0 -6.05 2.6 1
pin vss metal1 1.68 4.6 1.84 5.4 2
pin ibias metal2 -2.7 5.45 1.4 5.75 3
pin en metal2 -3.0 7.0 -2.0 7.3 4
pin enb metal2 -2.95 2.8 -2.65 3.1 5
pin tail metal2 [expr {$first + 2 * $pitch - 0.15}] -0.40 [expr {-$first + 1.8}] -0.12 6
rect metal2 [expr {$first + 2 * $pitch - 0.15}] -0.40 [expr {-$first + 1.8}] -0.12

gds write tail_mirror.gds
quit -noprompt
