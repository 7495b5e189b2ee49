load fsk_unit -silent
box 0 0 0 0

source [file join [file dirname [info script]] shapes.tcl]

# the antn half is the mirror of the antp half about y = 0
proc mirrored {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer $x1 [expr {-$y2}] $x2 [expr {-$y1}]
}

proc place {x y} {
    box ${x}um ${y}um ${x}um ${y}um
}

# the unit is drawn like an LSB unit of cap_bank, with an odd switch
set nswitch 7
set npull 1
set bars 7
set rx 0
set row 7.88
set mim 11.2
set mx $row
set my 44.6
set myn -57.0
set cx1 [expr {$mx + 0.8}]
set cx2 [expr {$mx + $mim + 0.4}]
set cy [expr {$my + 0.8}]

# pull-down, series switch and mirrored pull-down on the axis
set pull [expr {$npull * 0.255 + 0.51}]
set half [expr {$nswitch * 0.255 + 0.51}]
set xpa [expr {$row + $pull}]
set xs [expr {$row + 2 * $pull + 2.2 + $half}]
set xpb [expr {$xs + $half + 2.2 + $pull}]
place [expr {$xpa - $pull}] -3.095
magic::gencell sg13g2::sg13_lv_nmos mpa w 5 l 0.13 nf $npull m 1 guard 1 topc 1 botc 0 \
    viasrc 0 viadrn 100 viagate 0 gate_ring 0 conn_gates 1 full_metal 0 glc 0 \
    set_y_to_guard 0.32 doports 0
place [expr {$xs - $half}] -3.09
magic::gencell sg13g2::sg13_lv_nmos ms w 5 l 0.13 nf $nswitch m 1 guard 1 topc 1 botc 1 \
    viasrc 100 viadrn 100 viagate 0 gate_ring 0 conn_gates 1 full_metal 0 glc 0 doports 0
place [expr {$xpb - $pull}] -3.095
magic::gencell sg13g2::sg13_lv_nmos mpb w 5 l 0.13 nf $npull m 1 guard 1 topc 1 botc 0 \
    viasrc 0 viadrn 100 viagate 0 gate_ring 0 conn_gates 1 full_metal 0 glc 0 \
    set_y_to_guard 0.32 doports 0
select cell mpb
upsidedown
select clear

# switch drains up to the platep bus, sources down to the platen bus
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

# gates: switch bars joined on the bare left ring side, then fsk on metal3 along the axis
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
pin fsk metal3 [expr {$xs - 0.3}] -0.3 [expr {$xs + 0.3}] 0.3 3

# vss rail over the ring rows, tied to each ring past the end of its gate bar
set rowend [expr {$xpb + $pull}]
mirrored metal1 [expr {$row - 1.0}] 3.4 [expr {$rowend + 0.3}] 3.75
foreach {centre fingers} [list $xpa $npull $xs $nswitch $xpb $npull] {
    set end [expr {$centre + $fingers * 0.255}]
    mirrored metal1 [expr {$end + 0.05}] 3.0 [expr {$end + 0.25}] 3.45
}

# 200 kOhm holding resistors, seven 55.715 um bars in series
# one generated cell placed twice, since regenerating it redraws the cell in place
set rcentre [expr {$rx + 3.19}]
place $rx 3.7
magic::gencell sg13g2::rppd rka w 0.5 l 55.715 nx $bars bar 0 guard 0 vias 0
set resistor [instance list celldef rka]
place $rx -60.28
getcell $resistor
identify rkb
select clear
for {set first 0} {$first < $bars - 1} {incr first} {
    set y [expr {$first % 2 == 0 ? 3.85 : 60.13}]
    set x1 [expr {$rcentre + ($first - 3) * 0.98 - 0.23}]
    mirrored metal1 $x1 [expr {$y - 0.145}] [expr {$x1 + 1.44}] [expr {$y + 0.145}]
}

# resistor top end to the pin's metal5 band
set x0 [expr {$rcentre - 3 * 0.98}]
mirrored metal1 [expr {$x0 - 0.23}] 60.0 [expr {$x0 + 0.23}] 60.7
foreach layer {metal1 metal2 metal3 metal4} {
    mirrored $layer [expr {$x0 - 0.6}] 60.6 [expr {$x0 + 0.6}] 61.8
}
foreach via {via1 via2 via3 via4} {
    mirrored $via [expr {$x0 - 0.45}] 60.75 [expr {$x0 + 0.45}] 61.65
}

# resistor bottom end to the plate bus
set xlast [expr {$rcentre + 3 * 0.98}]
mirrored via1 [expr {$xlast - 0.23}] 3.705 [expr {$xlast + 0.23}] 3.995
mirrored metal2 [expr {$xlast - 0.33}] 3.6 [expr {$xlast + 0.33}] 4.5

# plate bus across the row, stacked up to the top plate under the MIM
set busend [expr {max($xpb + $pull, $cx2)}]
mirrored metal2 [expr {$xlast - 0.33}] 4.4 $busend 6.4
foreach layer {metal3 metal4 metal5} {
    mirrored $layer $cx1 4.4 $cx2 6.4
}
foreach via {via2 via3 via4} {
    mirrored $via [expr {$cx1 + 0.1}] 4.5 [expr {$cx2 - 0.1}] 6.3
}
mirrored via5 [expr {$cx1 + 0.5}] 4.5 [expr {$cx2 - 0.5}] 6.3
mirrored metal6 $cx1 4.05 $cx2 [expr {$cy + 0.8}]

# unit capacitors, bottom plate on the pin
place $mx $my
magic::gencell sg13g2::cap_cmim ca w $mim l $mim nx 1 ny 1
place $mx $myn
magic::gencell sg13g2::cap_cmim cb w $mim l $mim nx 1 ny 1

# pin bands along the MIM tops
set bandend [expr {$busend + 0.5}]
pin antp metal5 [expr {$rx - 0.5}] 57.0 $bandend 64.0 4
pin antn metal5 [expr {$rx - 0.5}] -64.0 $bandend -57.0 5

# vss on the switch ring, vdd is not used
pin vss metal1 [expr {$xs - 0.3}] 3.4 [expr {$xs + 0.3}] 3.75 2
pin vdd metal1 [expr {$rx - 1.5}] -0.5 [expr {$rx - 0.5}] 0.5 1

gds write fsk_unit.gds
quit -noprompt
