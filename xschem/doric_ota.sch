v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W=6.25u L=3u: 10 uA tail from vpg,
for 25 nV/rtHz} 240 -250 0 0 0.2 0.2 {}
T {M1, M2: W=160u L=2u, weak inversion
for low thermal and flicker noise} 290 -65 0 0 0.2 0.2 {}
T {M3, M4: W=16u L=5u, Vgs matches the
core driver, short L for the mirror pole} 320 35 0 0 0.2 0.2 {}
N 145 -300 300 -300 {lab=vdd}
N 120 -300 120 -250 {lab=vdd}
N 120 -220 145 -220 {lab=vdd}
N 145 -300 145 -220 {lab=vdd}
N -300 -220 80 -220 {lab=vbp}
N 120 -190 120 -150 {lab=tail}
N 195 -150 220 -150 {lab=tail}
N 0 -150 0 -110 {lab=tail}
N 220 -150 220 -110 {lab=tail}
N 0 -80 25 -80 {lab=tail}
N 25 -150 25 -80 {lab=tail}
N 195 -80 220 -80 {lab=tail}
N 195 -150 195 -80 {lab=tail}
N -300 -80 -40 -80 {lab=inp}
N 260 -80 450 -80 {lab=inn}
N 0 0 0 30 {lab=d1}
N 110 60 180 60 {lab=d1}
N 0 0 110 0 {lab=d1}
N 110 0 110 60 {lab=d1}
N 220 -10 220 30 {lab=out}
N 220 -10 450 -10 {lab=out}
N -25 60 0 60 {lab=vss}
N -25 60 -25 130 {lab=vss}
N 220 60 245 60 {lab=vss}
N 245 60 245 130 {lab=vss}
N 0 90 0 130 {lab=vss}
N 220 90 220 130 {lab=vss}
N 245 130 300 130 {lab=vss}
N -300 -300 120 -300 {lab=vdd}
N 120 -300 145 -300 {lab=vdd}
N 25 -150 120 -150 {lab=tail}
N 0 -150 25 -150 {lab=tail}
N 120 -150 195 -150 {lab=tail}
N 0 -50 0 0 {lab=d1}
N 40 60 110 60 {lab=d1}
N 220 -50 220 -10 {lab=out}
N -300 130 -25 130 {lab=vss}
N 220 130 245 130 {lab=vss}
N -25 130 0 130 {lab=vss}
N 0 130 220 130 {lab=vss}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 130 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -80 0 0 {name=p3 lab=inp}
C {ipin.sym} 450 -80 0 1 {name=p4 lab=inn}
C {opin.sym} 450 -10 0 0 {name=p5 lab=out}
C {ipin.sym} -300 -220 0 0 {name=p6 lab=vbp}
C {lab_wire.sym} 80 -150 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_wire.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -220 0 0 {name=MT l=3u w=6.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -80 0 0 {name=M1 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -80 0 1 {name=M2 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 60 0 1 {name=M3 l=5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 60 0 0 {name=M4 l=5u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
