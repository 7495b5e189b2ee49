* prbs search: the carrier over a long one and single ones, for the band and vtune search
.include spice/ook_tx.spice
.include benches/fixture.spice

* 200 ns low, a 250 ns one, then 0 1 0 1 0 1 0 at 62.5 ns
vdata data_pwl 0 pwl(0 0 200n 0 200.1n {vdd} 450n {vdd} 450.1n 0
+ 512.5n 0 512.6n {vdd} 575n {vdd} 575.1n 0
+ 637.5n 0 637.6n {vdd} 700n {vdd} 700.1n 0
+ 762.5n 0 762.6n {vdd} 825n {vdd} 825.1n 0)

.save v(antp) v(antn) v(data) v(vdd)
.tran 60p 850n 0 60p

.control
set filetype=binary
run
write prbs_search.raw v(antp) v(antn) v(data) v(vdd)
.endc
.end
