v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -190 100 -160 {lab=antp}
N 100 -160 100 -130 {lab=antp}
N 100 -160 20 -160 {lab=antp}
N 20 -160 20 -90 {lab=antp}
N 20 -30 20 0 {lab=gate_p}
N 20 0 100 0 {lab=gate_p}
N 100 -70 100 0 {lab=gate_p}
N 100 0 180 0 {lab=gate_p}
N 100 0 100 70 {lab=gate_p}
N 220 -30 220 0 {lab=vtune}
N 220 0 220 30 {lab=vtune}
N 220 0 300 0 {lab=vtune}
N 300 0 380 0 {lab=vtune}
N 380 -30 380 0 {lab=vtune}
N 380 0 380 30 {lab=vtune}
N 300 0 300 -190 {lab=vtune}
N 500 -190 500 -160 {lab=antn}
N 500 -160 500 -130 {lab=antn}
N 500 -160 580 -160 {lab=antn}
N 580 -160 580 -90 {lab=antn}
N 580 -30 580 0 {lab=gate_n}
N 580 0 500 0 {lab=gate_n}
N 500 -70 500 0 {lab=gate_n}
N 420 0 500 0 {lab=gate_n}
N 500 0 500 70 {lab=gate_n}
N 100 130 100 190 {lab=vss}
N 100 190 300 190 {lab=vss}
N 300 190 500 190 {lab=vss}
N 500 130 500 190 {lab=vss}
N 300 190 300 230 {lab=vss}
C {iopin.sym} 300 230 1 0 {name=p4 lab=vss}
C {ipin.sym} 300 -190 1 0 {name=p2 lab=vtune}
C {iopin.sym} 100 -190 3 0 {name=p1 lab=antp}
C {iopin.sym} 500 -190 3 0 {name=p3 lab=antn}
C {sg13g2_pr/cap_cmim.sym} 100 -100 2 0 {name=Ccp model=cap_cmim w=21u l=21u m=4 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 -100 2 0 {name=Ccn model=cap_cmim w=21u l=21u m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=Mvp l=0.8u w=10u ng=2 m=18 model=sg13_lv_pmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 1 {name=Mvn l=0.8u w=10u ng=2 m=18 model=sg13_lv_pmos spiceprefix=X rfmode=1
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m rfmode=@rfmode"}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=Rbp w=0.5u l=289.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 500 100 0 0 {name=Rbn w=0.5u l=289.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 -60 0 0 {name=Rtp w=0.5u l=124u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 580 -60 0 0 {name=Rtn w=0.5u l=124u model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.66 pF, four 21 um plates;
gate swings 0.57 to 0.83 of the pin} -250 -135 0 0 0.2 0.2 {}
T {2.66 pF, mirror of Ccp} 600 -135 0 0 0.2 0.2 {}
T {64 kOhm, drawn as 5 bars of 24.8 um;
with Rbp rests the gate at 0.70 of the pin,
inside the coupling's range, so a common-mode
step leaves little for the bias to recover} -250 -80 0 0 0.2 0.2 {}
T {mirror of Rtp} 600 10 0 0 0.2 0.2 {}
T {18 two-finger devices, each in its own tapped well;
0.8 um keeps the inverted channel near 25 uS
and the swing at 0.30 pF at ff_hot} 130 -110 0 0 0.2 0.2 {}
T {150 kOhm, about 2 uS at the tank;
puts the inversion step inside the vtune range} -170 160 0 0 0.2 0.2 {}
T {mirror of Mvp} 420 40 0 0 0.2 0.2 {}
