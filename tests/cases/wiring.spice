* wiring case: antp has 100 fF and 2.5 fF to ground, antn 0.1 pF and 1 fF; the rest must not count
.subckt other antp vss
C0 antp vss 1p
.ends
.subckt ook_tx vdd vss data mode ibias vtune band0 band1 band2 band3 antp antn
Cw0 antn antp 75f
Cw1 antp vss 1e-13
Cw2 vss antp 2.5f
Cw3 antn vss 0.1p
Cw4 antn 0 1f
Cw5 antp band0 3f
Cw6 vdd vss 9p
X0 antp antn cap_cmim w=5u l=5u
.ends
