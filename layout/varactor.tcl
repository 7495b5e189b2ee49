load varactor -silent

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name x y} {
    box ${x}um ${y}um ${x}um ${y}um
}

# two-finger pmos in its own tapped well, abutting on the ring pitch
set pitch 3.38
set devices 18
set row [expr {$devices * $pitch}]

# each device is flipped about its bottom ring for the antn half
for {set i 0} {$i < $devices} {incr i} {
    set x [expr {$i * $pitch}]
    place mp$i $x 0
    magic::gencell sg13g2::sg13_lv_pmos mp$i w 5 l 0.8 nf 2 m 1 guard 1 gtc 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 gate_ring 0 conn_gates 1 full_metal 0 set_y_to_guard 0.32 doports 0
    place mn$i $x -6.19
    magic::gencell sg13g2::sg13_lv_pmos mn$i w 5 l 0.8 nf 2 m 1 guard 1 gtc 0 \
        topc 1 botc 0 viasrc 0 viadrn 0 viagate 0 gate_ring 0 conn_gates 1 full_metal 0 set_y_to_guard 0.32 doports 0
    select cell mn$i
    upsidedown
}
select clear

# source and drain columns down to the shared ring row (vtune)
for {set i 0} {$i < $devices} {incr i} {
    set centre [expr {$i * $pitch + 1.69}]
    foreach offset {-1.18 0 1.18} {
        set x1 [expr {$centre + $offset - 0.13}]
        set x2 [expr {$centre + $offset + 0.13}]
        rect metal1 $x1 -0.57 $x2 0.57
    }
}

# gate risers over the bare top ring to the gate buses
for {set i 0} {$i < $devices} {incr i} {
    set centre [expr {$i * $pitch + 1.69}]
    rect metal1 [expr {$centre - 0.4}] 5.64 [expr {$centre + 0.4}] 7.6
    rect metal1 [expr {$centre - 0.4}] -7.6 [expr {$centre + 0.4}] -5.64
}
foreach side {1 -1} {
    foreach layer {metal1 metal2} {
        rect $layer 0.6 [expr {$side * 6.8}] [expr {$row - 0.6}] [expr {$side * 8.8}]
    }
    rect via1 0.7 [expr {$side * 6.9}] [expr {$row - 0.7}] [expr {$side * 8.7}]
}

# vtune strap along the shared ring row
rect metal1 -3 -0.5 0 0.5
rect metal1 -3 -0.4 [expr {$row + 0.08}] 0.4

# coupling capacitors, bottom plate on the tank pin
place cp 31 35
magic::gencell sg13g2::cap_cmim cp w 21 l 21 nx 2 ny 2
place cn 31 -34.4
magic::gencell sg13g2::cap_cmim cn w 21 l 21 nx 2 ny 2

# the array leaves its two columns apart
rect metal6 29.0 14.0 31.8 33.0
rect metal6 29.0 -33.0 31.8 -14.0
rect metal5 30.2 20.0 31.2 50.0
rect metal5 30.2 -50.0 31.2 -20.0

# top plates down to the gate buses through a wide stack, so the vias add well under 0.1 Ohm
foreach side {1 -1} {
    foreach layer {metal1 metal2 metal3 metal4 metal5} {
        rect $layer 16.0 [expr {$side * 6.8}] 44.0 [expr {$side * 10.8}]
    }
    foreach via {via1 via2 via3 via4} {
        rect $via 16.2 [expr {$side * 7.0}] 43.8 [expr {$side * 10.6}]
    }
    rect via5 16.5 [expr {$side * 7.0}] 43.5 [expr {$side * 10.3}]
    rect metal6 16.0 [expr {$side * 6.5}] 44.0 [expr {$side * 14.0}]
}

# gate bias resistors, six 48.3 um bars in series each, ends towards the gate buses
place rp 63.56 9.56
magic::gencell sg13g2::rppd rp w 0.5 l 48.3 nx 6 bar 0 guard 0 vias 0
upsidedown
place rn 63.56 -58.72
getcell [instance list celldef rp]
identify rn
select clear

foreach side {1 -1} {
    foreach {x1 x2 y} {64.56 66.0 9.71 66.52 67.96 9.71 63.58 65.02 58.57 65.54 66.98 58.57 67.5 68.94 58.57} {
        rect metal1 $x1 [expr {$side * $y - 0.145}] $x2 [expr {$side * $y + 0.145}]
    }
    rect metal1 [expr {$row - 1}] [expr {$side * 6.8}] 64.3 [expr {$side * 7.8}]
    rect metal2 63.5 [expr {$side * 7.0}] 64.12 [expr {$side * 9.97}]
    rect via1 63.4 [expr {$side * 6.9}] 64.2 [expr {$side * 7.7}]
    rect via1 63.58 [expr {$side * 9.565}] 64.04 [expr {$side * 9.855}]
}

# tank pin bias resistors, between the caps and the gate bias resistors
set tank_bars 5
set tank_bar_length 24.8

set bar_pitch 0.98
set tank_x 54.2
set tank_y 9.56
set tank_height [expr {$tank_bar_length + 0.86}]
place rtp $tank_x $tank_y
magic::gencell sg13g2::rppd rtp w 0.5 l $tank_bar_length nx $tank_bars bar 0 guard 0 vias 0
place rtn $tank_x [expr {-$tank_y - $tank_height}]
getcell [instance list celldef rtp]
identify rtn
select clear

# the first bar starts on the gate bus, so the last ends at the top for an odd count
set head_low [expr {$tank_y + 0.15}]
set head_high [expr {$tank_y + $tank_height - 0.15}]
set last [expr {$tank_bars - 1}]
set last_x [expr {$tank_x + 0.25 + $last * $bar_pitch}]
set end_y [expr {$last % 2 ? $head_low : $head_high}]
set plate_low [expr {min($end_y - 0.5, 56.5)}]
set plate_high [expr {max($end_y + 0.5, 12.9)}]

# a strap that ends inside the 0.6 um seam between the two rows of plates leaves a metal5 notch, so it spans the seam
if {abs($end_y - 34.7) < 1.2} {
    set plate_low [expr {min($plate_low, 34.1)}]
    set plate_high [expr {max($plate_high, 35.3)}]
}
foreach side {1 -1} {
    for {set k 0} {$k < $last} {incr k} {
        set x [expr {$tank_x + 0.25 + $k * $bar_pitch}]
        set y [expr {$k % 2 ? $head_low : $head_high}]
        rect metal1 [expr {$x - 0.23}] [expr {$side * $y - 0.145}] \
            [expr {$x + $bar_pitch + 0.23}] [expr {$side * $y + 0.145}]
    }

    # first bar down onto the gate bus
    set x [expr {$tank_x + 0.25}]
    rect metal1 [expr {$x - 0.23}] [expr {$side * 8.5}] [expr {$x + 0.23}] [expr {$side * ($head_low + 0.145)}]

    # last bar out to a via stack, then across on metal5 to the bottom plate
    rect metal1 [expr {$last_x - 0.23}] [expr {$side * $end_y - 0.145}] \
        [expr {$last_x + 1.0}] [expr {$side * $end_y + 0.145}]
    foreach layer {metal1 metal2 metal3 metal4} {
        rect $layer [expr {$last_x + 0.7}] [expr {$side * $end_y - 0.5}] \
            [expr {$last_x + 1.7}] [expr {$side * $end_y + 0.5}]
    }
    foreach via {via1 via2 via3 via4} {
        rect $via [expr {$last_x + 0.8}] [expr {$side * $end_y - 0.4}] \
            [expr {$last_x + 1.6}] [expr {$side * $end_y + 0.4}]
    }
    rect metal5 52.2 [expr {$side * $plate_low}] [expr {$last_x + 1.7}] [expr {$side * $plate_high}]
}

# substrate tie and vss strap
rect metal1 68.48 -9.86 69.9 9.86
rect psubdiff 68.6 -5.0 69.8 5.0
rect psubdiffcont 68.8 -4.8 69.6 4.8

# ports
proc port {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}
port vss metal1 68.6 -1.0 69.8 1.0
port vtune metal1 -3.0 -0.5 -2.0 0.5
port antp metal5 8.3 30.0 8.8 31.0
port antn metal5 8.3 -31.0 8.8 -30.0

gds write varactor.gds
quit -noprompt
