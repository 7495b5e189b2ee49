rc reader case, the reader test runs it with ngspice in a scratch folder
vsupply vdd 0 dc 1.2
vdata data 0 pulse(0 1.2 1n 0.2n 0.2n 4n 10n)
rseries data antp 1k
cload antp 0 1p
rsplit vdd antn 2k
rground antn 0 2k
.control
set filetype=binary
tran 0.5n 10n
write rc_reader.raw v(antp) v(antn) v(data) v(vdd) i(vsupply)
.endc
.end
