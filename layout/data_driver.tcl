load data_driver -silent
box 0 0 0 0

source [file join [file dirname [info script]] shapes.tcl]

# pmos above and nmos below the row's gate track, gates joined top and bottom
proc mos {type name w nf cx yr} {
    global device
    set half [expr {$w / 2.0}]
    set width [expr {0.51 + 0.255 * $nf}]
    set height [expr {$half + 0.59}]
    if {$type eq "pmos"} {
        set cy [expr {$yr + 0.6 + $height}]
    } else {
        set cy [expr {$yr - 0.6 - $height}]
    }
    box [expr {$cx - $width}]um [expr {$cy - $height}]um [expr {$cx - $width}]um [expr {$cy - $height}]um
    magic::gencell sg13g2::sg13_lv_$type $name w $w l 0.13 nf $nf m 1 guard 1 topc 1 botc 1 \
        viasrc 0 viadrn 0 viagate 0 conn_gates 1 gate_ring 0 full_metal 1 doports 0
    set device($name) [list $type $half $nf $cx $cy]
}

proc strip {name k} {
    global device
    lassign $device($name) type half nf cx cy
    return [expr {$cx + ($k - $nf / 2.0) * 0.51}]
}

# strap heights about the channel centre
proc channel {name} {
    global device
    return [lindex $device($name) 4]
}

proc offset {name} {
    global device
    set half [lindex $device($name) 1]
    return [expr {min(0.45, $half - 0.35)}]
}

proc via {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc m2 {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
}

proc track {x1 x2 y} {
    m2 [expr {$x1 - 0.15}] [expr {$y - 0.15}] [expr {$x2 + 0.15}] [expr {$y + 0.15}]
}

proc riser {x y1 y2} {
    m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# inner gate bar widened under a via, then taken to the row's gate track
# a single finger's outer bar is widened too, since alone it is under the metal1 area rule
proc gate {name yr} {
    global device
    lassign $device($name) type half nf cx cy
    set y [expr {$type eq "pmos" ? $cy - $half - 0.22 : $cy + $half + 0.22}]
    rect metal1 [expr {$cx - 0.2}] [expr {$y - 0.105}] [expr {$cx + 0.2}] [expr {$y + 0.105}]
    via $cx $y
    riser $cx $y $yr
    if {$nf == 1} {
        set y [expr {2 * $cy - $y}]
        rect metal1 [expr {$cx - 0.2}] [expr {$y - 0.105}] [expr {$cx + 0.2}] [expr {$y + 0.105}]
    }
}

# outer source strips tie the ring, inner ones reach them by a strap at height y
proc sources_to_ring {name y} {
    global device
    lassign $device($name) type half nf cx cy
    set x [strip $name 0]
    rect metal1 [expr {$x - 0.5}] [expr {$cy - 0.2}] $x [expr {$cy + 0.2}]
    if {$nf % 2 == 0} {
        set x [strip $name $nf]
        rect metal1 $x [expr {$cy - 0.2}] [expr {$x + 0.5}] [expr {$cy + 0.2}]
    }
    if {$nf >= 4} {
        strips_at $name 0 $y
        track [strip $name 0] [strip $name $nf] $y
    }
}

# vias on the even (0) or odd (1) strips at height y
proc strips_at {name parity y} {
    global device
    set nf [lindex $device($name) 2]
    for {set k $parity} {$k <= $nf} {incr k 2} {
        via [strip $name $k] $y
    }
}

# guard ring to the rail above (pmos) or below (nmos)
proc tie {name rail} {
    global device
    lassign $device($name) type half nf cx cy
    set edge [expr {$type eq "pmos" ? $cy + $half + 0.6 : $cy - $half - 0.6}]
    rect metal1 [expr {$cx - 0.3}] [expr {min($edge, $rail)}] [expr {$cx + 0.3}] [expr {max($edge, $rail)}]
}

# one inverter device on a rail: sources to the ring, drains strapped out to the output riser
proc single {name output} {
    global device
    set type [lindex $device($name) 0]
    set sign [expr {$type eq "pmos" ? 1 : -1}]
    sources_to_ring $name [expr {[channel $name] + $sign * [offset $name]}]
    set y [expr {[channel $name] - $sign * [offset $name]}]
    strips_at $name 1 $y
    track [strip $name 1] $output $y
    return $y
}

# stacked pair side by side, rail device first: its drains meet the inner device's sources
proc stacked {outer inner output} {
    global device
    set type [lindex $device($outer) 0]
    set sign [expr {$type eq "pmos" ? 1 : -1}]
    sources_to_ring $outer [expr {[channel $outer] - $sign * [offset $outer]}]
    set y [expr {[channel $outer] + $sign * [offset $outer]}]
    strips_at $outer 1 $y
    strips_at $inner 0 $y
    track [strip $outer 1] [strip $inner [lindex $device($inner) 2]] $y
    set y [expr {[channel $inner] - $sign * [offset $inner]}]
    strips_at $inner 1 $y
    track [strip $inner 1] $output $y
    return $y
}

proc nwell_over {names} {
    global device
    set left 1e9
    set right -1e9
    set low 1e9
    set high -1e9
    foreach name $names {
        lassign $device($name) type half nf cx cy
        set width [expr {0.51 + 0.255 * $nf + 0.46}]
        set height [expr {$half + 0.59 + 0.46}]
        set left [expr {min($left, $cx - $width)}]
        set right [expr {max($right, $cx + $width)}]
        set low [expr {min($low, $cy - $height)}]
        set high [expr {max($high, $cy + $height)}]
    }
    rect nwell $left $low $right $high
}

proc rails {yr vdd_from vdd_to vss_from vss_to} {
    rect metal1 $vdd_from [expr {$yr + 5.6}] $vdd_to [expr {$yr + 6.2}]
    rect metal1 $vss_from [expr {$yr - 6.2}] $vss_to [expr {$yr - 5.6}]
}

set vdd_spine -1.8
set vss_spine 35.68
set right_edge 34.68

# swb row: data and mode, data_b, data_d, swb
set row 0
mos pmos mp1d 3 4 1.53 $row
mos pmos mp1m 3 4 5.59 $row
mos nmos mn1d 3 1 1.53 $row
mos nmos mn1m 3 1 5.59 $row
mos pmos mp2 3 4 10.65 $row
mos nmos mn2 3 2 10.65 $row
mos pmos mpswb 3.5 4 17.74 $row
mos nmos mnswb2 3 4 15.71 $row
mos nmos mnswb1 3 4 19.77 $row

foreach name {mp1d mn1d mp1m mn1m} { gate $name $row }
track -0.75 1.53 $row
set data_b 8.12
riser $data_b [stacked mp1d mp1m $data_b] [single mn1d $data_b]
single mn1m $data_b

foreach name {mp2 mn2} { gate $name $row }
track $data_b 10.65 $row
set data_d 13.18
riser $data_d [single mp2 $data_d] [single mn2 $data_d]

foreach name {mpswb mnswb2 mnswb1} { gate $name $row }
track $data_d 19.77 $row
set swb 22.3
riser $swb [single mpswb $swb] [stacked mnswb2 mnswb1 $swb]

rails $row $vdd_spine 19.58 -0.5 $vss_spine
foreach name {mp1d mp1m mp2 mpswb} { tie $name [expr {$row + 5.65}] }
foreach name {mn1d mn1m mn2 mnswb2 mnswb1} { tie $name [expr {$row - 5.65}] }
nwell_over {mp1d mp1m mp2 mpswb}
pin swb metal2 $swb -0.15 $right_edge 0.15 7

# fsk row: data and mode, data_low, fsk_b, fsk
set row 13
mos pmos mpf1 2 1 1.02 $row
mos nmos mnf1 1 1 1.02 $row
mos pmos mpf2d 2 2 4.81 $row
mos pmos mpf2m 2 2 7.85 $row
mos nmos mnf2d 2 2 4.81 $row
mos nmos mnf2m 2 2 7.85 $row
mos pmos mpfsk1 3.5 4 12.40 $row
mos pmos mpfsk2 3.5 4 16.46 $row
mos nmos mnfsk 2 2 16.46 $row

riser -0.6 0 $row
foreach name {mpf1 mnf1} { gate $name $row }
track -0.6 1.02 $row
set data_low 2.79
riser $data_low [single mpf1 $data_low] [single mnf1 $data_low]

foreach name {mpf2d mnf2d mpf2m mnf2m} { gate $name $row }
track $data_low 4.81 $row
set fsk_b 9.87
riser $fsk_b [single mpf2d $fsk_b] [stacked mnf2d mnf2m $fsk_b]
single mpf2m $fsk_b

foreach name {mpfsk1 mpfsk2 mnfsk} { gate $name $row }
track $fsk_b 16.46 $row
set fsk 18.99
riser $fsk [stacked mpfsk1 mpfsk2 $fsk] [single mnfsk $fsk]

rails $row $vdd_spine 18.5 -0.5 $vss_spine
foreach name {mpf1 mpf2d mpf2m mpfsk1 mpfsk2} { tie $name [expr {$row + 5.65}] }
foreach name {mnf1 mnf2d mnf2m mnfsk} { tie $name [expr {$row - 5.65}] }
nwell_over {mpf1 mpf2d mpf2m mpfsk1 mpfsk2}
pin fsk metal2 $fsk [expr {$row - 0.15}] $right_edge [expr {$row + 0.15}] 10

# mode on metal3 over the metal2 tracks to the nor and nand gates
foreach {x y} {5.59 0 7.85 13} {
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
rect metal3 5.39 -0.2 5.79 6.7
rect metal3 -0.9 6.3 8.05 6.7
rect metal3 7.65 6.3 8.05 13.2

# boost row: data_b, hold, kick
set row -13
mos pmos mphold1 2.5 4 10.65 $row
mos pmos mphold2 2.5 4 14.71 $row
mos nmos mnhold 3 1 14.71 $row
mos pmos mpkick 1 1 23.83 $row
mos nmos mnkick2 2.5 4 19.77 $row
mos nmos mnkick1 2.5 4 23.83 $row

riser $data_b 0 $row
foreach name {mphold1 mphold2 mnhold} { gate $name $row }
track $data_b 14.71 $row
set hold 17.24
riser $hold [stacked mphold1 mphold2 $hold] [single mnhold $hold]

foreach name {mpkick mnkick2 mnkick1} { gate $name $row }
track $hold 23.83 $row
set kick 26.36
riser $kick [single mpkick $kick] [stacked mnkick2 mnkick1 $kick]

rails $row $vdd_spine 25.08 8.68 $vss_spine
foreach name {mphold1 mphold2 mpkick} { tie $name [expr {$row + 5.65}] }
foreach name {mnhold mnkick2 mnkick1} { tie $name [expr {$row - 5.65}] }
nwell_over {mphold1 mphold2 mpkick}
pin kick metal2 $kick [expr {$row - 0.15}] $right_edge [expr {$row + 0.15}] 8

# mirror row: hold, enb, en
set row -26
mos pmos mpenb 2.5 2 22.30 $row
mos nmos mnenb2 2 2 19.26 $row
mos nmos mnenb1 2 2 22.30 $row
mos pmos mpen1 2 4 26.85 $row
mos pmos mpen2 2 4 30.91 $row
mos nmos mnen 3 1 30.91 $row

riser $hold -13 [expr {$row - 7.0}]
foreach name {mpenb mnenb2 mnenb1} { gate $name $row }
track $hold 22.30 $row
set enb 24.32
riser $enb [single mpenb $enb] [expr {$row - 7.0}]
stacked mnenb2 mnenb1 $enb

foreach name {mpen1 mpen2 mnen} { gate $name $row }
track $enb 30.91 $row
set en 33.44
riser $en [stacked mpen1 mpen2 $en] [single mnen $en]

rails $row $vdd_spine 32.58 17.78 $vss_spine
foreach name {mpenb mpen1 mpen2} { tie $name [expr {$row + 5.65}] }
foreach name {mnenb2 mnenb1 mnen} { tie $name [expr {$row - 5.65}] }
nwell_over {mpenb mpen1 mpen2}
pin en metal2 $en [expr {$row - 0.15}] $right_edge [expr {$row + 0.15}] 5
pin enb metal2 [expr {$enb - 0.15}] [expr {$row - 7.3}] [expr {$enb + 0.15}] [expr {$row - 6.7}] 6
pin hold metal2 [expr {$hold - 0.15}] [expr {$row - 7.3}] [expr {$hold + 0.15}] [expr {$row - 6.7}] 9

# supply spines on metal2 join the rails of the four rows
foreach row {13 0 -13 -26} {
    set y [expr {$row + 5.9}]
    rect via1 [expr {$vdd_spine + 0.1}] [expr {$y - 0.2}] [expr {$vdd_spine + 0.5}] [expr {$y + 0.2}]
    set y [expr {$row - 5.9}]
    rect via1 [expr {$vss_spine - 0.5}] [expr {$y - 0.2}] [expr {$vss_spine - 0.1}] [expr {$y + 0.2}]
}
m2 $vdd_spine -20.4 [expr {$vdd_spine + 0.6}] 19.2
m2 [expr {$vss_spine - 0.6}] -32.2 $vss_spine 7.4

pin vdd metal1 $vdd_spine 5.6 -0.6 6.2 1
pin vss metal1 35.08 -6.2 $vss_spine -5.6 2
pin data metal2 -0.9 -0.15 -0.3 0.15 3
pin mode metal3 -0.9 6.3 -0.3 6.7 4

gds write data_driver.gds
quit -noprompt
