* fsk search: both tones over a short pattern, for the band and vtune search
.include spice/ook_tx.spice
.include benches/fixture.spice
.param mode_ns=50

* mode rises at 50 ns with data low, then a 120 ns one and a 120 ns zero
vdata data_pwl 0 pwl(0 0 200n 0 200.1n {vdd} 320n {vdd} 320.1n 0)

.save v(antp) v(antn) v(data) v(mode) v(vdd)
.tran 60p 440n 0 60p

.control
set filetype=binary
run
write fsk_search.raw v(antp) v(antn) v(data) v(mode) v(vdd)
.endc
.end
