v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/doric_core_gen.py, not by hand} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -160 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -120 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -100 0 0 {name=p6 lab=vbp}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MT l=3u w=6.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W=6.25u L=3u: 10 uA tail from vpg, for 25 nV/rtHz} 540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 150 0 0 {name=M1 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=tail}
T {W=160u L=2u: weak inversion pair, low thermal and flicker noise} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 150 0 0 {name=M2 l=2u w=160u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 150 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 180 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} 820 150 0 1 {name=l12 sig_type=std_logic lab=tail}
T {same as M1} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M3 l=10u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 330 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {W=16u L=10u: long load, Vgs matches the core driver} 140 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 300 0 0 {name=M4 l=10u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 300 0 0 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 820 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {same as M3} 940 290 0 0 0.2 0.2 {}
