tank_switch: off-state loss across the tank and cpu time under three descriptions of the switch

* variant 0 is the cell as signoff supplies it, the schematic or the extraction, with rfmode=0.
* variant 1 gives the schematic device rfmode=1 as one instance, and variant 2 gives rfmode=1
* to one instance per 5 um finger, as signoff simulates an extracted RF device.
.param variant=0
.param description={variant}

.subckt finger_rf d g s b
xf d g s b sg13_lv_nmos w=5u l=0.13u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u pre_layout=0 rfmode=1
.ends finger_rf
.subckt finger7_rf d g s b
x1 d g s b finger_rf
x2 s g d b finger_rf
x3 d g s b finger_rf
x4 s g d b finger_rf
x5 d g s b finger_rf
x6 s g d b finger_rf
x7 d g s b finger_rf
.ends finger7_rf
.subckt switch_rf_single swb vss antp antn
xmsw antp swb antn vss sg13_lv_nmos w=105u l=0.13u ng=21 rfmode=1
.ends switch_rf_single
.subckt switch_rf_fingers swb vss antp antn
x1 antp swb antn vss finger7_rf
x2 antn swb antp vss finger7_rf
x3 antp swb antn vss finger7_rf
.ends switch_rf_fingers

.if (description == 1)
xswitch swb 0 antp antn switch_rf_single
.elseif (description == 2)
xswitch swb 0 antp antn switch_rf_fingers
.else
xswitch swb 0 antp antn tank_switch
.endif
vsupply vdd 0 {vdd}

* swb held low by the driver, tank at a running common mode
rdrive swb 0 1k
vcommon common 0 0.35
rbiasp common antp 100k
rbiasn common antn 100k

* antenna, pads and the rest of the tank as one MIM
.param fcarrier=416e6 lantenna=20n qantenna=30
.param rantenna={2*3.14159265*fcarrier*lantenna/qantenna}
lantenna antp antenna_mid {lantenna}
rantenna antenna_mid antn {rantenna}
cpadp antp 0 0.3p
cpadn antn 0 0.3p
xtank antp antn cap_cmim w=69u l=69u

* the same MIM alone, so its admittance can be removed
vmim mim_ref 0 dc 0 ac 1
xmim mim_ref 0 cap_cmim w=69u l=69u

* unit differential test current; in the transient a 300 uA carrier drives the tank
itest antn antp dc 0 ac 1 sin(0 300u 416e6)

.save v(antp) v(antn) i(vmim)

.control
op
ac lin 1 416e6 416e6
let omega = 2 * pi * 416e6
let yantenna = 1 / (@rantenna[resistance] + j(omega * 20e-9))
let ymim = -i(vmim)
let ybias = 1 / 200e3
let yswitch = 1 / (v(antp) - v(antn)) - yantenna - ymim - ybias
let loss_us = real(yswitch) * 1e6
let cdiff_ff = imag(yswitch) / omega * 1e15 - 150
print loss_us cdiff_ff
tran 20p 150n 0 20p
let vdiff = v(antp) - v(antn)
meas tran peak_v max vdiff from=130n to=150n
meas tran trough_v min vdiff from=130n to=150n
let amplitude_mv = (peak_v - trough_v) / 2 * 1e3
print amplitude_mv
.endc
.end
