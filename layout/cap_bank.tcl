load cap_bank -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the antn half is the mirror of the antp half about y = 0
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc place {x y} {
    box ${x}um ${y}um ${x}um ${y}um
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

# units: bit, rppd x, switch fingers, pull-down fingers, switch row start,
# MIM generator (w nx ny), MIM box x, MIM box y and its mirror, contact x range, contact bottom
set units {
    3 0     64 8 8.27  {23 2 2} 32.7   32.8 -32.2 8.7    56.1   8.8
    2 60    32 4 67.88 {23 1 2} 67.9   32.8 -32.2 68.7   91.3   8.8
    1 99    16 2 106.88 {23 1 1} 106.88 32.8 -57.0 107.68 130.28 33.6
    0 134.1 8  1 141.98 {16.3 1 1} 141.98 39.5 -57.0 142.78 158.68 40.3
}

foreach {bit rx nswitch npull row mim mx my myn cx1 cx2 cy} $units {

    # pull-down, series switch and mirrored pull-down on the axis
    set pull [expr {$npull * 0.255 + 0.51}]
    set half [expr {$nswitch * 0.255 + 0.51}]
    set xpa [expr {$row + $pull}]
    set xs [expr {$row + 2 * $pull + 2.2 + $half}]
    set xpb [expr {$xs + $half + 2.2 + $pull}]
    place [expr {$xpa - $pull}] -3.095
    magic::gencell sg13g2::sg13_lv_nmos mpa$bit w 5 l 0.13 nf $npull m 1 guard 1 topc 1 botc 0 \
        viasrc 0 viadrn 100 viagate 0 gate_ring 0 conn_gates 1 full_metal 0 glc 0 \
        set_y_to_guard 0.32 doports 0
    place [expr {$xs - $half}] -3.09
    magic::gencell sg13g2::sg13_lv_nmos ms$bit w 5 l 0.13 nf $nswitch m 1 guard 1 topc 1 botc 1 \
        viasrc 100 viadrn 100 viagate 0 gate_ring 0 conn_gates 1 full_metal 0 glc 0 doports 0
    place [expr {$xpb - $pull}] -3.095
    magic::gencell sg13g2::sg13_lv_nmos mpb$bit w 5 l 0.13 nf $npull m 1 guard 1 topc 1 botc 0 \
        viasrc 0 viadrn 100 viagate 0 gate_ring 0 conn_gates 1 full_metal 0 glc 0 \
        set_y_to_guard 0.32 doports 0
    select cell mpb$bit
    upsidedown
    select clear

    # switch drains up to the a bus, sources down to the b bus
    for {set k 0} {$k <= $nswitch} {incr k} {
        set x [expr {$xs + ($k - $nswitch / 2.0) * 0.51}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] 2.4 [expr {$x + 0.1}] 4.5
        } else {
            rect metal2 [expr {$x - 0.1}] -4.5 [expr {$x + 0.1}] -2.4
        }
    }

    # pull-down drains to their bus, sources to their own ring
    for {set k 0} {$k <= $npull} {incr k} {
        set offset [expr {($k - $npull / 2.0) * 0.51}]
        if {$k % 2 == 0} {
            rect metal2 [expr {$xpa + $offset - 0.1}] 2.3 [expr {$xpa + $offset + 0.1}] 4.5
            rect metal2 [expr {$xpb + $offset - 0.1}] -4.5 [expr {$xpb + $offset + 0.1}] -2.3
        } else {
            rect metal1 [expr {$xpa + $offset - 0.13}] -3.1 [expr {$xpa + $offset + 0.13}] -2.45
            rect metal1 [expr {$xpb + $offset - 0.13}] 2.45 [expr {$xpb + $offset + 0.13}] 3.1
        }
    }

    # gates: switch bars joined on the bare left ring side, then band on metal3 along the axis
    set left [expr {$xs - $half}]
    set inner [expr {$xs - $nswitch * 0.255}]
    rect metal1 [expr {$left - 0.11}] -2.8 [expr {$left + 0.11}] 2.8
    mirrored metal1 [expr {$left - 0.11}] 2.64 $inner 2.8
    rect metal1 [expr {$left - 1.1}] -0.35 [expr {$left - 0.11}] 0.35
    foreach layer {metal2 metal3} {
        rect $layer [expr {$left - 1.1}] -0.35 [expr {$left - 0.4}] 0.35
    }
    foreach via {via1 via2} {
        rect $via [expr {$left - 1.0}] -0.25 [expr {$left - 0.5}] 0.25
    }
    set bar [expr {$npull * 0.255}]
    foreach {centre side} [list $xpa 1 $xpb -1] {
        set edge [expr {$centre - $pull}]
        rect metal1 [expr {$edge - 1.09}] [expr {$side * 2.625 - 0.08}] [expr {$centre - $bar}] [expr {$side * 2.625 + 0.08}]
        set y1 [expr {$side > 0 ? 2.3 : -2.85}]
        set y2 [expr {$side > 0 ? 2.85 : -2.3}]
        foreach layer {metal1 metal2 metal3} {
            rect $layer [expr {$edge - 1.09}] $y1 [expr {$edge - 0.39}] $y2
        }
        foreach via {via1 via2} {
            rect $via [expr {$edge - 0.99}] [expr {$y1 + 0.1}] [expr {$edge - 0.49}] [expr {$y2 - 0.1}]
        }
        rect metal3 [expr {$edge - 1.09}] [expr {min($y1, -0.3)}] [expr {$edge - 0.39}] [expr {max($y2, 0.3)}]
    }
    rect metal3 [expr {$xpa - $pull - 1.09}] -0.3 [expr {$xpb - $pull - 0.39}] 0.3
    pin band$bit metal3 [expr {$xs - 0.3}] -0.3 [expr {$xs + 0.3}] 0.3

    # vss rail over the ring rows, tied to each ring past the end of its gate bar, so that
    # the ring rows stay narrow beside the bars; every pull-down source then reaches vss in metal
    set rowend [expr {$xpb + $pull}]
    mirrored metal1 [expr {$row - 1.0}] 3.4 [expr {$rowend + 0.3}] 3.75
    foreach {centre fingers} [list $xpa $npull $xs $nswitch $xpb $npull] {
        set end [expr {$centre + $fingers * 0.255}]
        mirrored metal1 [expr {$end + 0.05}] 3.0 [expr {$end + 0.25}] 3.45
    }
    foreach layer {metal1 metal2 metal3 metal4} {
        mirrored $layer [expr {$row - 1.0}] 3.35 [expr {$row - 0.3}] 3.95
    }
    foreach via {via1 via2 via3} {
        mirrored $via [expr {$row - 0.9}] 3.45 [expr {$row - 0.4}] 3.85
    }

    # 200 kOhm holding resistors, seven 55.715 um bars in series
    # one generated cell placed eight times, since regenerating it redraws the cell in place
    set rcentre [expr {$rx + 3.19}]
    foreach {name y} [list rka$bit 3.7 rkb$bit -60.28] {
        place $rx $y
        if {![info exists resistor]} {
            magic::gencell sg13g2::rppd $name w 0.5 l 55.715 nx 7 bar 0 guard 0 vias 0
            set resistor [instance list celldef $name]
        } else {
            getcell $resistor
            identify $name
        }
    }
    select clear
    foreach {first y} {0 3.85 2 3.85 4 3.85 1 60.13 3 60.13 5 60.13} {
        set x1 [expr {$rcentre + ($first - 3) * 0.98 - 0.23}]
        mirrored metal1 $x1 [expr {$y - 0.145}] [expr {$x1 + 1.44}] [expr {$y + 0.145}]
    }

    # resistor top end to the pin's metal5 band
    set x0 [expr {$rcentre - 2.94}]
    mirrored metal1 [expr {$x0 - 0.23}] 60.0 [expr {$x0 + 0.23}] 60.7
    foreach layer {metal1 metal2 metal3 metal4} {
        mirrored $layer [expr {$x0 - 0.6}] 60.6 [expr {$x0 + 0.6}] 61.8
    }
    foreach via {via1 via2 via3 via4} {
        mirrored $via [expr {$x0 - 0.45}] 60.75 [expr {$x0 + 0.45}] 61.65
    }

    # resistor bottom end to the bus
    set x6 [expr {$rcentre + 2.94}]
    mirrored via1 [expr {$x6 - 0.23}] 3.705 [expr {$x6 + 0.23}] 3.995
    mirrored metal2 [expr {$x6 - 0.33}] 3.6 [expr {$x6 + 0.33}] 4.5

    # bus from the resistor across the row, stacked up to the top plate under the MIM
    set busend [expr {max($xpb + $pull, $cx2)}]
    mirrored metal2 [expr {$x6 - 0.33}] 4.4 $busend 6.4
    foreach layer {metal3 metal4 metal5} {
        mirrored $layer $cx1 4.4 $cx2 6.4
    }
    foreach via {via2 via3 via4} {
        mirrored $via [expr {$cx1 + 0.1}] 4.5 [expr {$cx2 - 0.1}] 6.3
    }
    mirrored via5 [expr {$cx1 + 0.5}] 4.5 [expr {$cx2 - 0.5}] 6.3
    mirrored metal6 $cx1 4.05 $cx2 [expr {$cy + 0.8}]

    # unit capacitors, bottom plate on the pin
    lassign $mim w nx ny
    place $mx $my
    magic::gencell sg13g2::cap_cmim ca$bit w $w l $w nx $nx ny $ny
    place $mx $myn
    magic::gencell sg13g2::cap_cmim cb$bit w $w l $w nx $nx ny $ny
}

# fixed capacitors across the axis, each top plate strapped on TopMetal1 to its own pin's band
# and each bottom plate on metal5 to the other band, so that no strap crosses another
place 189.3 0.3
magic::gencell sg13g2::cap_cmim cfp w 20 l 20 nx 2 ny 2
place 234.8 0.3
magic::gencell sg13g2::cap_cmim cfn w 20 l 20 nx 2 ny 2
rect metal6 187.5 -15.0 190.5 15.0
rect metal6 233.0 -15.0 236.0 15.0

# straps in two halves, below the 30 um width that would need slits
foreach {x1 x2} {168.3 187.5 190.5 209.7} {
    rect metal6 $x1 19.0 $x2 62.0
}
foreach {x1 x2} {167.5 188.0 190.0 210.5} {
    rect metal5 $x1 -64.0 $x2 -21.0
}
foreach {x1 x2} {213.8 233.0 236.0 255.2} {
    rect metal6 $x1 -62.0 $x2 -19.0
}
foreach {x1 x2} {213.0 233.5 235.5 256.0} {
    rect metal5 $x1 21.0 $x2 64.0
}

# vss line joining the units' rails
mirrored metal4 7.0 3.4 156.0 3.9

# pin bands along the MIM tops, a 20 um TopMetal2 band over metal5 to keep the straps near 0.01 Ohm;
# the labels sit at the centroid of the bank current at band 15
mirrored metal5 -0.5 57.0 256.5 64.0
mirrored metal6 -0.5 59.0 256.5 64.0
mirrored via5 0.0 59.45 256.0 61.0
mirrored metal7 -0.5 58.0 256.5 78.0
mirrored via6 0.5 61.4 255.5 63.6
pin antp metal7 154.0 66.0 156.0 70.0
pin antn metal7 154.0 -70.0 156.0 -66.0

# vss on the MSB switch ring, vdd is not used
pin vss metal1 49.18 -1.0 49.28 1.0
rect metal1 -5.0 -0.5 -4.0 0.5
pin vdd metal1 -5.0 -0.5 -4.0 0.5

gds write cap_bank.gds
quit -noprompt
