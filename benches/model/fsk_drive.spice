* model fsk drive: the fsk_unit's gate after data edges in FSK mode, loaded by the drawn unit
vsupply vdd 0 {vdd}
vcore vcore 0 {vdd}

* driver in FSK mode, its fsk output on a unit whose tank pins sit at the running common mode
xdriver vdd 0 data mode en enb swb kick hold fsk data_driver
xfsk vdd 0 fsk unit_p unit_n fsk_unit
vunit_p unit_p 0 0.3
vunit_n unit_n 0 0.3
xdata_buffer data data_pwl vcore 0 sg13g2_buf_2
xmode_buffer mode mode_pwl vcore 0 sg13g2_buf_2

* mode rises after 100 ns, then a 250 ns one
vmode mode_pwl 0 pwl(0 0 100n 0 100.1n {vdd})
vdata data_pwl 0 pwl(0 0 300n 0 300.1n {vdd} 550n {vdd} 550.1n 0)

.save v(data) v(mode) v(fsk)
.tran 5p 800n 0 20p

.control
set filetype=binary
run
write fsk_drive.raw v(data) v(mode) v(fsk)
.endc
.end
