load tank_switch -silent
box 0 0 0 0

source [file join [file dirname [info script]] shapes.tcl]

# switch, 21 fingers of 5 um, substrate ring on vss
magic::gencell sg13g2::sg13_lv_nmos msw w 5 l 0.13 nf 21 m 1 guard 1 gtc 0 topc 1 botc 1 \
    viasrc 0 viadrn 0 viagate 0 conn_gates 1 gate_ring 0 full_metal 0 doports 0
select cell msw
set bbox [box values]
set cx [expr {([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]
set cy [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]
select clear

# even strips to antp over the upper half, odd strips to antn over the lower half
set pitch 0.51
set first [expr {$cx - 10.5 * $pitch}]
for {set k 0} {$k <= 21} {incr k} {
    set x [expr {$first + $k * $pitch}]
    if {$k % 2 == 0} {
        rect via1 [expr {$x - 0.1}] [expr {$cy + 0.45}] [expr {$x + 0.1}] [expr {$cy + 2.2}]
    } else {
        rect via1 [expr {$x - 0.1}] [expr {$cy - 2.2}] [expr {$x + 0.1}] [expr {$cy - 0.45}]
    }
}
set left [expr {$first - 0.3}]
set right [expr {$first + 21 * $pitch + 0.3}]
pin antp metal2 $left [expr {$cy + 0.3}] $right [expr {$cy + 2.35}] 3
pin antn metal2 $left [expr {$cy - 2.35}] $right [expr {$cy - 0.3}] 4

# the top ring side has no contacts, so the gate bar can rise over it to a via the macro reaches
rect metal1 [expr {$cx - 0.3}] [expr {$cy + 2.64}] [expr {$cx + 0.3}] [expr {$cy + 4.0}]
rect via1 [expr {$cx - 0.2}] [expr {$cy + 3.5}] [expr {$cx + 0.2}] [expr {$cy + 3.9}]
pin swb metal2 [expr {$cx - 0.4}] [expr {$cy + 3.4}] [expr {$cx + 0.4}] [expr {$cy + 4.0}] 1
pin vss metal1 [expr {$cx - 1.0}] [expr {$cy - 3.17}] [expr {$cx + 1.0}] [expr {$cy - 3.01}] 2

gds write tank_switch.gds
quit -noprompt
