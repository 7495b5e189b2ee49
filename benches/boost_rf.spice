* boost_rf: loss that the resting boost puts on antp at the carrier under three descriptions

* variant 0 is the cell as signoff supplies it, the schematic or the extraction, with rfmode=0.
* variant 1 gives the boost device rfmode=1 as one instance, and variant 2 gives rfmode=1
* to one instance per 5 um finger, as signoff simulates an extracted RF device.
.param variant=0
.param description={variant}

.subckt boost_finger_rf d g s b
xf d g s b sg13_lv_pmos w=5u l=0.18u ng=1 pre_layout=0 rfmode=1
.ends boost_finger_rf
.subckt boost_fingers_rf d g s b
x1 d g s b boost_finger_rf
x2 d g s b boost_finger_rf
x3 d g s b boost_finger_rf
x4 d g s b boost_finger_rf
x5 d g s b boost_finger_rf
x6 d g s b boost_finger_rf
x7 d g s b boost_finger_rf
x8 d g s b boost_finger_rf
x9 d g s b boost_finger_rf
x10 d g s b boost_finger_rf
x11 d g s b boost_finger_rf
x12 d g s b boost_finger_rf
.ends boost_fingers_rf

* the drawn boost with only its boost device replaced
.subckt boost_rf_single vdd vss kick hold antp
xmdiode mirror mirror vdd vdd sg13_lv_pmos w=5u l=0.18u ng=1
xmboost drive mirror vdd vdd sg13_lv_pmos w=120u l=0.18u ng=24 rfmode=1
xrlimit drive antp vss rppd w=4u l=5.5u b=0
xmleak mirror vss vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xrdiff mirror diff vss rppd w=0.5u l=2.5u b=0
xckick diff kick cap_cmim w=27u l=27u m=2
xmclamp diff hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends boost_rf_single
.subckt boost_rf_fingers vdd vss kick hold antp
xmdiode mirror mirror vdd vdd sg13_lv_pmos w=5u l=0.18u ng=1
xhalf1 drive mirror vdd vdd boost_fingers_rf
xhalf2 drive mirror vdd vdd boost_fingers_rf
xrlimit drive antp vss rppd w=4u l=5.5u b=0
xmleak mirror vss vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xrdiff mirror diff vss rppd w=0.5u l=2.5u b=0
xckick diff kick cap_cmim w=27u l=27u m=2
xmclamp diff hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
.ends boost_rf_fingers

.if (description == 1)
xboost vdd 0 kick hold antp boost_rf_single
.elseif (description == 2)
xboost vdd 0 kick hold antp boost_rf_fingers
.else
xboost vdd 0 kick hold antp boost
.endif
vsupply vdd 0 {vdd}

* the state in a one once the pulse is over: kick low, hold high
vkick kick 0 0
vhold hold 0 {vdd}

* antp at the running common mode, probed at the carrier
vtest antp 0 dc 0.4 ac 1

.control
op
ac lin 1 416e6 416e6
let omega = 2 * pi * 416e6
let yboost = -i(vtest)
let loss_us = real(yboost) * 1e6
let cload_ff = imag(yboost) / omega * 1e15
let differential_us = loss_us / 4
print loss_us cload_ff differential_us
.endc
.end
