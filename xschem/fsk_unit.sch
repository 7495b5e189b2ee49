v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -260 0 -230 {lab=antp}
N -100 -260 0 -260 {lab=antp}
N -100 -260 -100 -230 {lab=antp}
N 0 -170 0 -130 {lab=platep}
N 0 -130 0 -100 {lab=platep}
N -100 -170 -100 -130 {lab=platep}
N -100 -130 0 -130 {lab=platep}
N 0 -130 120 -130 {lab=platep}
N 0 -40 0 0 {lab=platen}
N 0 0 0 30 {lab=platen}
N -100 0 0 0 {lab=platen}
N -100 0 -100 30 {lab=platen}
N 0 0 120 0 {lab=platen}
N 0 90 0 120 {lab=antn}
N -100 90 -100 120 {lab=antn}
N -100 120 0 120 {lab=antn}
N -60 -70 -40 -70 {lab=fsk}
C {iopin.sym} -400 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -230 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=fsk}
C {iopin.sym} -400 -130 0 0 {name=p4 lab=antp}
C {iopin.sym} -400 -100 0 0 {name=p5 lab=antn}
C {lab_pin.sym} 0 -260 1 0 {name=l1 lab=antp}
C {sg13g2_pr/cap_cmim.sym} 0 -200 2 0 {name=Ca model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 -200 0 0 {name=Rka w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -70 0 0 {name=Ms l=0.13u w=35u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -70 0 0 {name=l2 lab=fsk}
C {lab_pin.sym} 0 -70 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -100 0 0 {name=Mpa l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -100 0 0 {name=l4 lab=fsk}
C {lab_pin.sym} 120 -100 0 1 {name=l5 lab=vss}
C {lab_pin.sym} 120 -70 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 30 0 0 {name=Mpb l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 30 0 0 {name=l7 lab=fsk}
C {lab_pin.sym} 120 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 60 0 1 {name=l9 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=Cb model=cap_cmim w=11.2u l=11.2u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -100 60 0 0 {name=Rkb w=0.5u l=390u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 120 3 0 {name=l10 lab=antn}
C {lab_pin.sym} 0 -130 0 0 {name=l11 lab=platep}
C {lab_pin.sym} 0 0 0 0 {name=l12 lab=platen}
T {11.2u x 11.2u, 193 fF a side;
set for a 69 fF step extracted at tt,
60 to 78 fF over the corners} 40 -230 0 0 0.15 0.15 {}
T {35u / 0.13u, 7 fingers of 5u; odd count,
so both plates get equal diffusion;
21 Ohm at ss_cold, a switch Q near 190
on the 97 fF it puts across the pins} -330 -60 0 0 0.15 0.15 {}
T {5u, the bank LSB's pull-down;
holds the on plate at vss
for full gate drive} 150 -100 0 0 0.15 0.15 {}
T {200 kOhm, the bank's hold; the off
plate rests on its pin. At 416 MHz the
bars act as an RC line, about 15 uS
to vss at each end whatever the length} -300 -220 0 0 0.15 0.15 {}
T {5u, as Mpa} 150 30 0 0 0.15 0.15 {}
T {as Rka} -300 60 0 0 0.15 0.15 {}
T {as Ca} 40 60 0 0 0.15 0.15 {}
T {vdd is not used} -330 -265 0 0 0.15 0.15 {}
