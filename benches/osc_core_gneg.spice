osc_core: differential negative conductance of the pair at the carrier with the running tail current

xcore tail 0 antp antn osc_core
vsupply vdd 0 {vdd}

* tail from a 20 uA reference through the tail mirror's 14 to 1 ratio
ireference vdd bias_ref 20u
xmbias_ref bias_ref bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmbias_out gate bias_ref 0 0 sg13_lv_nmos w=4u l=1u ng=1
xmref gate gate vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1
xmtail tail_sense gate vdd vdd sg13_lv_pmos w=28u l=0.3u ng=14
vsense tail_sense tail 0

* antenna loop and pads, which also hold antp and antn together at dc
.param fcarrier=416e6 lantenna=20n qantenna=30
.param rantenna={2*3.14159265*fcarrier*lantenna/qantenna}
lantenna antp antenna_mid {lantenna}
rantenna antenna_mid antn {rantenna}
cpadp antp 0 0.3p
cpadn antn 0 0.3p

* unit differential current into antp
itest antn antp dc 0 ac 1

.save v(antp) v(antn) v(tail) v(vdd) i(vsense)

.control
op
let tail_ua = i(vsense) * 1e6
let headroom_v = v(vdd) - v(tail)
let common_mode_v = v(antp)
print tail_ua headroom_v common_mode_v
ac lin 1 416e6 416e6
let omega = 2 * pi * 416e6
let ytotal = 1 / (v(antp) - v(antn))
* remove the antenna, the pads add only susceptance
let yantenna = 1 / (@rantenna[resistance] + j(omega * 20e-9))
let ycore = ytotal - yantenna
let gneg_ms = -real(ycore) * 1e3
let cdiff_ff = imag(ycore) / omega * 1e15 - 150
print gneg_ms cdiff_ff
.endc
.end
