v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 200 -60 200 -30 {lab=antp}
N 200 30 200 60 {lab=antn}
N 100 0 180 0 {lab=swb}
N 200 0 240 0 {lab=vss}
N 240 0 240 60 {lab=vss}
C {ipin.sym} 100 0 0 0 {name=p0 lab=swb}
C {iopin.sym} 240 60 1 0 {name=p1 lab=vss}
C {iopin.sym} 200 -60 3 0 {name=p2 lab=antp}
C {iopin.sym} 200 60 1 0 {name=p3 lab=antn}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 0 0 0 {name=MSW l=0.13u w=105u ng=21 m=1 model=sg13_lv_nmos spiceprefix=X}
T {105u / 0.13u, 21 fingers of 5u
100 Ohm or less at ss_cold with only
vdd - 0.45 V of gate drive when data falls
(40u read 214 Ohm there);
odd finger count, so antp and antn
get equal diffusion} 230 -30 0 0 0.2 0.2 {}
