* model switch: tank switch conductance against its gate voltage

xswitch swb 0 antp antn tank_switch

* tank held 10 mV apart about the 0.45 V it sees when data falls
vantp antp 0 0.455
vantn antn 0 0.445

* gate ramped slowly; half the difference of the two pin currents cancels the gate's displacement current
vgate swb 0 pwl(0 0 1320n 1.32)

.save v(swb) i(vantp) i(vantn)
.tran 1n 1320n 0 1n

.control
set filetype=binary
run
write switch.raw v(swb) i(vantp) i(vantn)
.endc
.end
