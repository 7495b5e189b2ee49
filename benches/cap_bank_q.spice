* cap_bank: Q of the MSB unit and the LSB step at 416 MHz
xoff 0 vdd off0 off1 off2 off3 antp_off antn_off cap_bank
xmsb 0 vdd msb0 msb1 msb2 msb3 antp_msb antn_msb cap_bank
xlsb 0 vdd lsb0 lsb1 lsb2 lsb3 antp_lsb antn_lsb cap_bank

vsupply vdd 0 {vdd}

* band bits from the rails through 1 kOhm
roff0 off0 0 1k
roff1 off1 0 1k
roff2 off2 0 1k
roff3 off3 0 1k
rmsb0 msb0 0 1k
rmsb1 msb1 0 1k
rmsb2 msb2 0 1k
rmsb3 msb3 vdd 1k
rlsb0 lsb0 vdd 1k
rlsb1 lsb1 0 1k
rlsb2 lsb2 0 1k
rlsb3 lsb3 0 1k

* tank pins at the running common mode, driven differentially, with their pads
vprobe_off_p antp_off 0 dc 0.45 ac 0.5
vprobe_off_n antn_off 0 dc 0.45 ac 0.5 180
vprobe_msb_p antp_msb 0 dc 0.45 ac 0.5
vprobe_msb_n antn_msb 0 dc 0.45 ac 0.5 180
vprobe_lsb_p antp_lsb 0 dc 0.45 ac 0.5
vprobe_lsb_n antn_lsb 0 dc 0.45 ac 0.5 180
cpad_off_p antp_off 0 0.3p
cpad_off_n antn_off 0 0.3p
cpad_msb_p antp_msb 0 0.3p
cpad_msb_n antn_msb 0 0.3p
cpad_lsb_p antp_lsb 0 0.3p
cpad_lsb_n antn_lsb 0 0.3p

.control
ac lin 1 416meg 416meg
let omega = 2 * pi * 416e6
let y_off = -i(vprobe_off_p)
let y_msb = -i(vprobe_msb_p) - y_off
let y_lsb = -i(vprobe_lsb_p) - y_off
let msb_q = real(imag(y_msb) / real(y_msb))
let msb_step_pf = real(imag(y_msb) / omega) * 1e12
let msb_loss_us = real(real(y_msb)) * 1e6
let lsb_step_pf = real(imag(y_lsb) / omega) * 1e12
let off_pf = real(imag(y_off) / omega) * 1e12
let off_loss_us = real(real(y_off)) * 1e6
print msb_q msb_step_pf msb_loss_us lsb_step_pf off_pf off_loss_us
.endc
.end
