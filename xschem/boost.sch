v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -440 -320 0 1 {name=p0 lab=vdd}
C {iopin.sym} -440 140 0 1 {name=p1 lab=vss}
C {ipin.sym} -60 100 0 0 {name=p2 lab=kick}
C {ipin.sym} -400 -90 0 0 {name=p3 lab=hold}
C {iopin.sym} 220 -60 1 0 {name=p4 lab=antp}
N -440 -320 270 -320 {lab=vdd}
N -440 140 -380 140 {lab=vss}
C {lab_pin.sym} -380 140 2 0 {name=l0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -240 0 1 {name=MDIODE l=0.18u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -270 -20 -320 {lab=vdd}
N -20 -240 -50 -240 {lab=vdd}
N -50 -240 -50 -320 {lab=vdd}
N -20 -210 -20 -180 {lab=mirror}
N -20 -180 -20 -150 {lab=mirror}
N 20 -240 60 -240 {lab=mirror}
N 60 -240 60 -180 {lab=mirror}
N -20 -180 60 -180 {lab=mirror}
T {one finger of the boost device;
l = 0.18u to cut the boost
device's leakage at ff_hot} -10 -310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -240 0 0 {name=MBOOST l=0.18u w=120u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 60 -240 180 -240 {lab=mirror}
N 220 -270 220 -320 {lab=vdd}
N 220 -240 250 -240 {lab=vdd}
N 250 -240 250 -320 {lab=vdd}
N 220 -210 220 -180 {lab=drive}
T {24 diode fingers, 1.2 mA
peak at ss_cold into antp} 280 -290 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 220 -150 0 0 {name=RLIMIT w=4u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 220 -120 220 -60 {lab=antp}
T {about 370 Ohm; above about 2.5 mA
it leaves the boost device too little
drain voltage, so the peak at ff_hot
stays near twice that at ss_cold} 40 -165 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -220 -240 0 1 {name=MLEAK l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -240 -270 -240 -320 {lab=vdd}
N -240 -240 -270 -240 {lab=vdd}
N -270 -240 -270 -320 {lab=vdd}
N -240 -210 -240 -150 {lab=mirror}
N -240 -150 -20 -150 {lab=mirror}
N -200 -240 -170 -240 {lab=vss}
C {lab_pin.sym} -170 -240 2 0 {name=l1 lab=vss}
T {always on; shunts the diode at
the end of the pulse, more so at ff;
l 0.4u holds ff_hot under 1.5 of steady} -235 -205 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} -20 -110 0 0 {name=RDIFF w=0.5u l=2.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N -20 -150 -20 -140 {lab=mirror}
N -20 -80 -20 -60 {lab=diff}
N -20 -60 -20 -40 {lab=diff}
T {about 1.4 kOhm; with the kick
capacitor, 12 ns above 0.52 mA
at ss_cold} -230 -135 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} -20 -10 0 0 {name=CKICK model=cap_cmim w=27u l=27u m=2 spiceprefix=X}
N -20 20 -20 100 {lab=kick}
N -60 100 -20 100 {lab=kick}
T {2 x 1.1 pF, as the largest MIM is 30 um;
charge per edge is about 24 times this
times vdd less the diode's threshold} -260 30 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -330 -90 0 0 {name=MCLAMP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -400 -90 -350 -90 {lab=hold}
N -310 -120 -310 -320 {lab=vdd}
N -310 -90 -285 -90 {lab=vdd}
N -285 -90 -285 -120 {lab=vdd}
N -285 -120 -310 -120 {lab=vdd}
N -310 -60 -20 -60 {lab=diff}
T {holds the differentiator at vdd while
data is low, so kick's rise cannot lift it} -440 -175 0 0 0.16 0.16 {}
