v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {doric_ref.sym} 0 0 0 0 {name=xref}
C {iopin.sym} 0 -300 0 0 {name=p1 lab=supply}
C {iopin.sym} 0 300 0 0 {name=p2 lab=ground}
C {opin.sym} 200 0 0 0 {name=p3 lab=reference}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=ptat_lsb}
C {ipin.sym} -200 -160 0 0 {name=p5 lab=ptat_b1}
C {ipin.sym} -200 -120 0 0 {name=p6 lab=ptat_b2}
C {ipin.sym} -200 -80 0 0 {name=p7 lab=ptat_b3}
C {ipin.sym} -200 -40 0 0 {name=p8 lab=ptat_msb}
C {ipin.sym} -200 0 0 0 {name=p14 lab=power_up}
C {ipin.sym} -200 40 0 0 {name=p9 lab=gain_lsb}
C {ipin.sym} -200 80 0 0 {name=p10 lab=gain_b1}
C {ipin.sym} -200 120 0 0 {name=p11 lab=gain_b2}
C {ipin.sym} -200 160 0 0 {name=p12 lab=gain_b3}
C {ipin.sym} -200 200 0 0 {name=p13 lab=gain_msb}
