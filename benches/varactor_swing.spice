* varactor: differential capacitance swing at 416 MHz over the vtune range
xlow 0 vtune_low antp_low antn_low varactor
xhigh 0 vtune_high antp_high antn_high varactor

* vtune at both ends of its range through the 10 kOhm source
vtune_low_source vtune_low_src 0 0.1
rtune_low vtune_low_src vtune_low 10k
vtune_high_source vtune_high_src 0 {vdd - 0.1}
rtune_high vtune_high_src vtune_high 10k

* tank pins at the running common mode, driven differentially, with their pads
vprobe_low_p antp_low 0 dc 0.45 ac 0.5
vprobe_low_n antn_low 0 dc 0.45 ac 0.5 180
vprobe_high_p antp_high 0 dc 0.45 ac 0.5
vprobe_high_n antn_high 0 dc 0.45 ac 0.5 180
cpad_low_p antp_low 0 0.3p
cpad_low_n antn_low 0 0.3p
cpad_high_p antp_high 0 0.3p
cpad_high_n antn_high 0 0.3p

.control
ac lin 1 416meg 416meg
let omega = 2 * pi * 416e6
let c_low = -imag(i(vprobe_low_p)) / omega
let c_high = -imag(i(vprobe_high_p)) / omega
let c_low_pf = real(c_low) * 1e12
let c_high_pf = real(c_high) * 1e12
let swing_pf = real(c_high - c_low) * 1e12
let loss_low_us = -real(i(vprobe_low_p)) * 1e6
let loss_high_us = -real(i(vprobe_high_p)) * 1e6
print c_low_pf c_high_pf swing_pf loss_low_us loss_high_us
.endc
.end
