* fsk tones: both tones and three edges of each direction, run at the step the converged reading sets
.include spice/ook_tx.spice
.include benches/fixture.spice
.param mode_ns=50

* mode rises at 50 ns with data low, then ones and zeros of 100 ns from 250 ns
vdata data_pwl 0 pwl(0 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0
+ 450n 0 450.1n {vdd} 550n {vdd} 550.1n 0
+ 650n 0 650.1n {vdd} 750n {vdd} 750.1n 0)

.save v(antp) v(antn) v(data) v(mode) v(vdd)
.tran {step} 850n 0 {step}

.control
set filetype=binary
run
write fsk_tones.raw v(antp) v(antn) v(data) v(mode) v(vdd)
.endc
.end
