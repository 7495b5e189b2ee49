load boost -silent
box 0 0 0 0

source [file join [file dirname [info script]] shapes.tcl]

# kit PMOS centred on x y, gates joined top and bottom, no vias of its own
proc pmos {name w l nf x y} {
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_pmos $name w $w l $l nf $nf m 1 guard 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 gate_ring 0 full_metal 1 doports 0
    centre $name $x $y
}

proc rppd {name w l guard x y} {
    box 0 0 0 0
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard $guard doports 0
    centre $name $x $y
}

proc via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# gate bar widened for a via or for the metal1 area rule
proc bar {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.105}] [expr {$x + 0.2}] [expr {$y + 0.105}]
}

proc m2 {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
}

# kick capacitor, two 27 um plates strapped by the generator
box 0 0 0 0
magic::gencell sg13g2::cap_cmim ckick w 27 l 27 nx 1 ny 2 doports 0
centre ckick -16 0

# devices in one row above it: clamp, resistor, leak, diode, boost device, drain resistor
set row 34
pmos mclamp 4 0.13 1 -21 $row
rppd rdiff 0.5 2.5 0 -12 $row
pmos mleak 0.5 0.4 1 -8.3 $row
pmos mdiode 5 0.18 1 -4.5 $row
pmos mboost 5 0.18 24 5.5 $row
rppd rlimit 4 5.5 0 17.5 $row

# top plate up to metal2 beside the clamp
rect metal6 -16.82 27.7 -15.18 32.0
rect metal5 -16.5 30.7 -15.5 31.7
rect via5 -16.35 30.85 -15.65 31.55
rect metal4 -16.4 30.8 -15.6 31.6
rect metal3 -16.4 30.8 -15.6 31.6
rect via4 -16.2 31.0 -15.8 31.4
rect via3 -16.2 31.0 -15.8 31.4
rect via2 -16.2 31.0 -15.8 31.4
m2 -16.4 30.8 -15.6 31.6

# differentiator node: clamp drain, top plate, resistor foot
via -20.745 33.0
m2 -20.895 31.0 -20.595 33.1
m2 -20.895 31.0 -11.85 31.4
m2 -12.15 31.0 -11.85 32.7

# clamp: source to its ring, hold on the top gate bar
rect metal1 -21.75 33.8 -21.385 34.2
bar -21 36.22
via -21 36.22
m2 -21.15 36.12 -20.85 38.6
bar -21 31.78

# leak: source to its ring, gate to the substrate tie, drain up to the mirror track
rect metal1 -9.19 33.9 -8.82 34.1
bar -8.3 33.53
via -8.3 33.53
m2 -10.75 33.38 -8.15 33.68
m2 -10.75 32.9 -10.45 33.68
via -10.6 33.0
rect psubdiff -10.9 31.6 -10.3 32.6
rect psubdiffcont -10.75 31.8 -10.45 32.4
rect metal1 -10.9 31.6 -10.3 33.3
via -7.91 34.0
m2 -8.06 33.9 -7.76 37.5

# diode: drain on its gate bar, source to its ring
rect metal1 -4.35 36.43 -4.09 36.62
rect metal1 -4.78 36.615 -4.09 36.825
rect metal1 -5.28 33.8 -4.91 34.2
bar -4.5 36.72
via -4.5 36.72
m2 -4.65 36.62 -4.35 37.5
bar -4.5 31.28

# boost device: sources up, drains down, outer sources tie the ring
set first -1.22
for {set k 0} {$k <= 24} {incr k} {
    set x [expr {$first + 0.56 * $k}]
    if {$k % 2 == 0} {
        via $x 35.3
    } else {
        via $x 32.7
    }
}
m2 [expr {$first - 0.15}] 34.8 [expr {$first + 13.59}] 35.8
m2 [expr {$first + 0.41}] 32.2 16.9 33.2
rect metal1 -1.72 33.8 -1.35 34.2
rect metal1 12.35 33.8 12.72 34.2
foreach x {-0.5 2.5 5.5 8.5 11.5} {
    bar $x 36.72
    via $x 36.72
    m2 [expr {$x - 0.15}] 36.62 [expr {$x + 0.15}] 37.5
}

# mirror track from the resistor head over the gates
m2 -12.15 35.3 -11.85 37.5
m2 -12.15 37.2 11.65 37.5

# drain resistor: foot from the drains, head to antp
m2 15.9 30.85 16.9 33.2

# vdd rail under the row
rect metal1 -22.0 30.0 13.0 30.6
rect metal1 -21.2 30.6 -20.8 31.45
rect metal1 -8.5 30.6 -8.1 33.2
rect metal1 -4.7 30.6 -4.3 30.95
rect metal1 5.3 30.6 5.7 30.95

# ports
pin vdd metal1 -22.0 30.0 -21.4 30.6 1
pin vss metal1 -10.9 31.6 -10.3 32.0 2
pin kick metal5 -31.0 -2.0 -29.6 2.0 3
pin hold metal2 -21.15 38.0 -20.85 38.6 4
pin antp metal2 18.5 36.8 22.0 37.2 5
m2 17.0 36.8 22.0 37.2

gds write boost.gds
quit -noprompt
