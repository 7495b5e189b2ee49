load osc_core -silent
box 0 0 0 0

source [file join [file dirname [info script]] shapes.tcl]

# one unit of 5 um fingers centred on x y, in its own tie ring
proc unit {type name nf x y} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w 5 l 0.2 nf $nf m 1 guard 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 gate_ring 0 full_metal 1 doports 0
    select cell $name
    set b [box values]
    set half_w [expr {([lindex $b 2] - [lindex $b 0]) / 2.0}]
    set half_h [expr {([lindex $b 3] - [lindex $b 1]) / 2.0}]
    move to [expr {$x - $half_w}]um [expr {$y - $half_h}]um
    select clear
}

proc strip_via {x y1 y2} {
    rect via1 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# gate bar widened to hold single vias above the inner strips
proc gate_vias {x y nf} {
    set reach [expr {0.29 * $nf}]
    rect metal1 [expr {$x - $reach}] [expr {$y - 0.105}] [expr {$x + $reach}] [expr {$y + 0.105}]
    for {set k 1} {$k < $nf} {incr k} {
        set xv [expr {$x - $reach + 0.58 * $k}]
        rect via1 [expr {$xv - 0.1}] [expr {$y - 0.1}] [expr {$xv + 0.1}] [expr {$y + 0.1}]
    }
}

proc ring_via {x y} {
    rect metal1 [expr {$x - 0.125}] [expr {$y - 0.5}] [expr {$x + 0.125}] [expr {$y + 0.5}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.45}] [expr {$x + 0.1}] [expr {$y + 0.45}]
}

# interdigitated row, A and B alternating between end dummies
# M2 carries the B drain and A gate net on top, the sources and ring in the middle and the
# A drain and B gate net below, so a half turn maps each row onto itself with antp and antn swapped
proc pair_row {type prefix count y} {
    set pitch 3.34
    set first [expr {-($count - 1) / 2.0 * $pitch}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$first + $i * $pitch}]
        unit $type ${prefix}$i 4 $x $y
        foreach k {0 2 4} {
            strip_via [expr {$x - 1.16 + 0.58 * $k}] [expr {$y - 0.45}] [expr {$y + 0.45}]
        }
        if {$i % 2 == 0} {
            foreach k {1 3} {
                strip_via [expr {$x - 1.16 + 0.58 * $k}] [expr {$y - 2.3}] [expr {$y - 1.1}]
            }
            gate_vias $x [expr {$y + 2.72}] 4
        } else {
            foreach k {1 3} {
                strip_via [expr {$x - 1.16 + 0.58 * $k}] [expr {$y + 1.1}] [expr {$y + 2.3}]
            }
            gate_vias $x [expr {$y - 2.72}] 4
        }
        ring_via [expr {$x - 1.67}] $y
    }
    set last [expr {$first + ($count - 1) * $pitch}]
    ring_via [expr {$last + 1.67}] $y

    foreach side {-1 1} {
        set edge [expr {$side < 0 ? $first - 1.67 : $last + 1.67}]
        set x [expr {$edge + $side * 1.09}]
        unit $type ${prefix}dummy[expr {$side < 0 ? 0 : 1}] 2 $x $y
        foreach k {0 1 2} {
            strip_via [expr {$x - 0.58 + 0.58 * $k}] [expr {$y - 0.45}] [expr {$y + 0.45}]
        }
        rect metal1 [expr {$x - 0.58}] [expr {$y + 2.64}] [expr {$x + 0.58}] [expr {$y + 3.1}]
        rect metal1 [expr {$x - 0.58}] [expr {$y - 3.1}] [expr {$x + 0.58}] [expr {$y - 2.64}]
        ring_via [expr {$x + $side * 1.09}] $y
    }

    set span [expr {$last + 1.5}]
    set full [expr {$last + 1.67 + 2.18 + 0.2}]
    rect metal2 -$span [expr {$y + 0.95}] $span [expr {$y + 2.95}]
    rect metal2 -$full [expr {$y - 0.65}] $full [expr {$y + 0.65}]
    rect metal2 -$span [expr {$y - 2.95}] $span [expr {$y - 0.95}]
    return $span
}

# NMOS pair to vss, PMOS pair from the tail above it
set nmos_span [pair_row sg13_lv_nmos mn 20 0]
set ptop 8.6
set pmos_span [pair_row sg13_lv_pmos mp 10 $ptop]

# straps between the rows, antn and antp alternating over the PMOS units
for {set i 0} {$i < 10} {incr i} {
    set x [expr {(-4.5 + $i) * 3.34}]
    if {$i % 2 == 0} {
        rect metal3 [expr {$x - 0.6}] 1.05 [expr {$x + 0.6}] [expr {$ptop + 2.85}]
        rect via2 [expr {$x - 0.5}] 1.15 [expr {$x + 0.5}] 2.75
        rect via2 [expr {$x - 0.5}] [expr {$ptop + 1.15}] [expr {$x + 0.5}] [expr {$ptop + 2.75}]
    } else {
        rect metal3 [expr {$x - 0.6}] -2.85 [expr {$x + 0.6}] [expr {$ptop - 1.05}]
        rect via2 [expr {$x - 0.5}] -2.75 [expr {$x + 0.5}] -1.15
        rect via2 [expr {$x - 0.5}] [expr {$ptop - 2.75}] [expr {$x + 0.5}] [expr {$ptop - 1.05 - 0.1}]
    }
}

# ports
pin tail metal2 -1.0 [expr {$ptop - 0.5}] 1.0 [expr {$ptop + 0.5}] 1
pin vss metal2 -1.0 -0.5 1.0 0.5 2
pin antp metal2 [expr {$nmos_span - 2.0}] -2.9 [expr {$nmos_span - 0.1}] -1.0 3
pin antn metal2 [expr {-$nmos_span + 0.1}] 1.0 [expr {-$nmos_span + 2.0}] 2.9 4

gds write osc_core.gds
quit -noprompt
