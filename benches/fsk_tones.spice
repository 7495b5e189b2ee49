* fsk tones: both tones and three edges of each direction, run at the step the converged reading sets
.include spice/ook_tx.spice
.include benches/fixture.spice
.param mode_ns=50

* mode rises at 50 ns with data low, then ones and zeros of 80 ns from 650 ns; the 600 ns lead lets
* the tones settle from the start (at tt they still climb by about 0.1 MHz 400 ns after it)
vdata data_pwl 0 pwl(0 0 650n 0 650.1n {vdd} 730n {vdd} 730.1n 0
+ 810n 0 810.1n {vdd} 890n {vdd} 890.1n 0
+ 970n 0 970.1n {vdd} 1050n {vdd} 1050.1n 0)

.save v(antp) v(antn) v(data) v(mode) v(vdd)
.tran {step} 1130n 0 {step}

.control
set filetype=binary
run
write fsk_tones.raw v(antp) v(antn) v(data) v(mode) v(vdd)
.endc
.end
