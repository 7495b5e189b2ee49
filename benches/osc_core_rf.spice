osc_core: pair loss and cpu time at the carrier under three descriptions of the devices

* variant 0 is the cell as signoff supplies it, the schematic or the extraction, with rfmode=0.
* variant 1 gives each schematic device rfmode=1 as one instance, and variant 2 gives rfmode=1
* to one instance per 5 um finger, as signoff simulates an extracted RF device.
.param variant=0
.param description={variant}

.subckt nfinger_rf d g s b
xf d g s b sg13_lv_nmos w=5u l=0.2u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u pre_layout=0 rfmode=1
.ends nfinger_rf
.subckt pfinger_rf d g s b
xf d g s b sg13_lv_pmos w=5u l=0.2u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u pre_layout=0 rfmode=1
.ends pfinger_rf
.subckt nfinger4_rf d g s b
x1 d g s b nfinger_rf
x2 d g s b nfinger_rf
x3 d g s b nfinger_rf
x4 d g s b nfinger_rf
.ends nfinger4_rf
.subckt pfinger4_rf d g s b
x1 d g s b pfinger_rf
x2 d g s b pfinger_rf
x3 d g s b pfinger_rf
x4 d g s b pfinger_rf
.ends pfinger4_rf
.subckt nmos40_rf d g s b
x1 d g s b nfinger4_rf
x2 d g s b nfinger4_rf
x3 d g s b nfinger4_rf
x4 d g s b nfinger4_rf
x5 d g s b nfinger4_rf
x6 d g s b nfinger4_rf
x7 d g s b nfinger4_rf
x8 d g s b nfinger4_rf
x9 d g s b nfinger4_rf
x10 d g s b nfinger4_rf
.ends nmos40_rf
.subckt pmos20_rf d g s b
x1 d g s b pfinger4_rf
x2 d g s b pfinger4_rf
x3 d g s b pfinger4_rf
x4 d g s b pfinger4_rf
x5 d g s b pfinger4_rf
.ends pmos20_rf

.subckt core_rf_single tail vss antp antn
xmp1 antp antn tail tail sg13_lv_pmos w=100u l=0.2u ng=20 rfmode=1
xmp2 antn antp tail tail sg13_lv_pmos w=100u l=0.2u ng=20 rfmode=1
xmn1 antp antn vss vss sg13_lv_nmos w=200u l=0.2u ng=40 rfmode=1
xmn2 antn antp vss vss sg13_lv_nmos w=200u l=0.2u ng=40 rfmode=1
.ends core_rf_single
.subckt core_rf_fingers tail vss antp antn
xmp1 antp antn tail tail pmos20_rf
xmp2 antn antp tail tail pmos20_rf
xmn1 antp antn vss vss nmos40_rf
xmn2 antn antp vss vss nmos40_rf
.ends core_rf_fingers

.if (description == 1)
xcore tail 0 antp antn core_rf_single
.elseif (description == 2)
xcore tail 0 antp antn core_rf_fingers
.else
xcore tail 0 antp antn osc_core
.endif
vsupply vdd 0 {vdd}

* tail as the tail mirror sets it
ireference vdd bias_ref 20u
xmbias_ref bias_ref bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmbias_out gate bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmref gate gate vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1
xmtail tail gate vdd vdd sg13_lv_pmos w=26u l=0.3u ng=13

* antenna, pads and the rest of the tank as one MIM
.param fcarrier=416e6 lantenna=20n qantenna=30
.param rantenna={2*3.14159265*fcarrier*lantenna/qantenna}
lantenna antp antenna_mid {lantenna}
rantenna antenna_mid antn {rantenna}
cpadp antp 0 0.3p
cpadn antn 0 0.3p
xtank antp antn cap_cmim w=67u l=67u

* the same MIM alone, so its admittance can be removed
vmim mim_ref 0 dc 0 ac 1
xmim mim_ref 0 cap_cmim w=67u l=67u

* unit differential test current, and a 1 ns kick that starts the transient
itest antn antp dc 0 ac 1 pulse(0 1m 1n 100p 100p 1n 1)

.save v(antp) v(antn) i(vmim)

.control
op
ac lin 1 416e6 416e6
let omega = 2 * pi * 416e6
let yantenna = 1 / (@rantenna[resistance] + j(omega * 20e-9))
let ymim = -i(vmim)
let ycore = 1 / (v(antp) - v(antn)) - yantenna - ymim
let gneg_ms = -real(ycore) * 1e3
let cdiff_ff = imag(ycore) / omega * 1e15 - 150
print gneg_ms cdiff_ff
tran 20p 150n 0 20p
let vdiff = v(antp) - v(antn)
meas tran peak_v max vdiff from=130n to=150n
meas tran trough_v min vdiff from=130n to=150n
meas tran first_s when vdiff=0 rise=30
meas tran last_s when vdiff=0 rise=50
let amplitude_mv = (peak_v - trough_v) / 2 * 1e3
let frequency_mhz = 20 / (last_s - first_s) / 1e6
print amplitude_mv frequency_mhz
.endc
.end
