v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIVIDER} -180 -240 0 0 0.4 0.4 {}
T {5 x 1u/20u rppd, 5.24 kOhm a unit: upper leg} 30 -120 0 0 0.2 0.2 {}
T {33 units, gain 38/33 = 1.1515 and 6 uA from vref} 30 80 0 0 0.2 0.2 {}
T {26u x 26u, 1.0 pF: phase lead in the macro loop} 150 -120 0 0 0.2 0.2 {}
N -200 -160 120 -160 {lab=out}
N 120 -160 120 -130 {lab=out}
N 120 -70 120 0 {lab=fb}
N 120 0 300 0 {lab=fb}
C {iopin.sym} -200 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 220 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=out}
C {opin.sym} 300 0 0 0 {name=p4 lab=fb}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RU[4:0] w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 sig_type=std_logic lab=out,upper[3:0]}
C {lab_pin.sym} 0 -70 0 0 {name=l2 sig_type=std_logic lab=upper[3:0],fb}
C {sg13g2_pr/cap_cmim.sym} 120 -100 0 0 {name=CF model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RL[32:0] w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 0 {name=l3 sig_type=std_logic lab=fb,lower[31:0]}
C {lab_pin.sym} 0 130 0 0 {name=l4 sig_type=std_logic lab=lower[31:0],vss}
C {lab_pin.sym} 120 0 0 1 {name=l5 sig_type=std_logic lab=fb}
