v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 80 -60 180 -60 {lab=tail}
N 180 -60 280 -60 {lab=tail}
N 50 -60 80 -60 {lab=tail}
N 280 -60 310 -60 {lab=tail}
N 180 -90 180 -60 {lab=tail}
N 80 -30 80 -60 {lab=tail}
N 280 -30 280 -60 {lab=tail}
N 80 0 50 0 {lab=tail}
N 50 0 50 -60 {lab=tail}
N 280 0 310 0 {lab=tail}
N 310 0 310 -60 {lab=tail}
N 120 0 140 0 {lab=antn}
N 140 0 220 50 {lab=antn}
N 220 50 280 50 {lab=antn}
N 240 0 220 0 {lab=antp}
N 220 0 140 50 {lab=antp}
N 140 50 80 50 {lab=antp}
N 80 30 80 50 {lab=antp}
N 80 50 80 100 {lab=antp}
N 80 100 80 150 {lab=antp}
N 80 150 80 170 {lab=antp}
N 280 30 280 50 {lab=antn}
N 280 50 280 100 {lab=antn}
N 280 100 280 150 {lab=antn}
N 280 150 280 170 {lab=antn}
N -20 100 80 100 {lab=antp}
N 280 100 380 100 {lab=antn}
N 120 200 140 200 {lab=antn}
N 140 200 220 150 {lab=antn}
N 220 150 280 150 {lab=antn}
N 240 200 220 200 {lab=antp}
N 220 200 140 150 {lab=antp}
N 140 150 80 150 {lab=antp}
N 80 230 80 260 {lab=vss}
N 280 230 280 260 {lab=vss}
N 80 200 50 200 {lab=vss}
N 50 200 50 260 {lab=vss}
N 280 200 310 200 {lab=vss}
N 310 200 310 260 {lab=vss}
N 50 260 80 260 {lab=vss}
N 80 260 180 260 {lab=vss}
N 180 260 280 260 {lab=vss}
N 280 260 310 260 {lab=vss}
N 180 260 180 290 {lab=vss}
C {iopin.sym} 180 -90 3 0 {name=p0 lab=tail}
C {iopin.sym} 180 290 1 0 {name=p1 lab=vss}
C {iopin.sym} -20 100 0 1 {name=p2 lab=antp}
C {iopin.sym} 380 100 0 0 {name=p3 lab=antn}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 1 {name=MP1 l=0.2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=MP2 l=0.2u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 1 {name=MN1 l=0.2u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 200 0 0 {name=MN2 l=0.2u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X}
T {PMOS pair, 100u / 0.2u, 20 fingers of 5u, well on tail
l 0.2u for a lower Vt, so the tail mirror keeps
about 0.19 V of headroom at ss_cold} 340 -40 0 0 0.2 0.2 {}
T {NMOS pair, 200u / 0.2u, 40 fingers of 5u
l 0.2u for a lower Vt; weak inversion at the running tail
(gm/Id about 29 at ss_cold), so G_neg now follows the tail
current, not the width; wide, so the boost pulse barely
lifts the common mode} 340 170 0 0 0.2 0.2 {}
