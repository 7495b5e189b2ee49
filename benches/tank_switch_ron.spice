tank_switch: on resistance with the gate at vdd and the tank at the common mode it sees when data falls

xswitch swb 0 antp antn tank_switch
vsupply vdd 0 {vdd}

* swb from the driver's high output
rdrive vdd swb 1k

* tank held 10 mV apart about 0.45 V
.param vcommon=0.45 vdiff=0.01
vantp antp 0 {vcommon + vdiff/2}
vantn antn 0 {vcommon - vdiff/2}

.save v(swb) i(vantp)
.op

.control
run
let ron_ohm = 0.01 / (-i(vantp))
let gate_v = v(swb)
print gate_v ron_ohm
.endc
.end
