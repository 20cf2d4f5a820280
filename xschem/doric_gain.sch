v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DIVIDER} -440 -640 0 0 0.4 0.4 {}
T {SELECTOR TREE} 300 -640 0 0 0.4 0.4 {}
T {COMPLEMENTS} 1980 -640 0 0 0.4 0.4 {}
T {WIRE LOADS} 1980 -120 0 0 0.4 0.4 {}
T {Gain code c selects tap g[c]. g[0] is nearest out, so a higher code leaves less below fb and gives a higher vref.
Code 16 leaves 4 units and 25 segments above fb and 32 units and 32 segments below, a gain of 1.1462,
which centres vref at 1.2000 V at tt, 27 C and 3.3 V (38/33 read 1.2056 V).} -440 -600 0 0 0.2 0.2 {}
T {1u/20u, 5.2 kOhm: the divider unit, 4 of the 5 upper units} 40 -500 0 0 0.15 0.15 {}
T {12u/7.7u, 173 Ohm, a unit / 30: with 16 segments of RF, 5/6 of the fifth upper unit at code 16} 40 -390 0 0 0.15 0.15 {}
T {12u/7.7u: 31 fine segments, 0.1 % of vref a step. Unit / segment moves 0.4 % over -40 to 125 C.
At 4u/2.4u the short segments left the macro's operating point from scratch singular at ss_cold, -40 C} 40 -200 0 0 0.15 0.15 {}
T {12u/7.7u: with 15 segments of RF, the 33rd lower unit and 2/30 more at code 16} 40 30 0 0 0.15 0.15 {}
T {1u/20u: 32 lower units, 38 units in all, 6 uA from vref} 40 250 0 0 0.15 0.15 {}
T {56u x 56u, 4.7 pF from out to g[16]: the tree's on half and the segments hang
about 1 pF on the fine section at 23 kOhm, which alone lags fb by 7 degrees or more at 4.5 MHz (ff_hot).
CS makes the string a compensated divider} 730 -530 0 0 0.15 0.15 {}
T {Level k passes odd inputs on gaink and even inputs on gaink_b} 300 -600 0 0 0.2 0.2 {}
T {2u/0.45u: no DC current. 2u keeps the five in series well under the divider's own 23 kOhm,
and L=0.45u keeps the gate charge that rides VDD small} 300 160 0 0 0.15 0.15 {}
T {31.5u x 31.5u, 1.49 pF from out to fb after the tree: with inn's 0.23 pF it puts
the zero on the pole (26.0 kOhm above fb, 171.6 kOhm below), whatever the tree leaves in series,
so fb follows vref at release} 1600 -500 0 0 0.15 0.15 {}
T {L=0.45u: drives switch gates only, no load current} 2100 -420 0 0 0.15 0.15 {}
T {Estimates until the cell is drawn} 1980 -90 0 0 0.2 0.2 {}
N -440 -700 2120 -700 {lab=vdd}
N 2120 -700 2200 -700 {lab=vdd}
N -440 700 -300 700 {lab=vss}
N -300 700 1700 700 {lab=vss}
N 1700 700 2120 700 {lab=vss}
N 2120 700 2200 700 {lab=vss}
N -440 -560 -300 -560 {lab=out}
N -300 -560 700 -560 {lab=out}
N 700 -560 1580 -560 {lab=out}
N 700 -560 700 -530 {lab=out}
N 1580 -560 1580 -530 {lab=out}
N -300 -560 -300 -530 {lab=out}
N -300 -470 -300 700 {lab=vss}
N 1580 -470 1580 -170 {lab=fb}
N 1540 -170 1580 -170 {lab=fb}
N 1580 -170 1580 -60 {lab=fb}
N 1580 -60 1580 30 {lab=fb}
N 1540 30 1580 30 {lab=fb}
N 1580 -60 1700 -60 {lab=fb}
N 1700 -60 1800 -60 {lab=fb}
N 1700 -60 1700 -30 {lab=fb}
N 1700 30 1700 700 {lab=vss}
N 2120 -670 2120 -700 {lab=vdd}
N 2120 -610 2120 -580 {lab=gain4_b,gain3_b,gain2_b,gain1_b,gain0_b}
N 2120 -580 2120 -550 {lab=gain4_b,gain3_b,gain2_b,gain1_b,gain0_b}
N 2080 -640 2080 -580 {lab=gain4,gain3,gain2,gain1,gain0}
N 2080 -580 2080 -520 {lab=gain4,gain3,gain2,gain1,gain0}
N 2120 -490 2120 700 {lab=vss}
C {iopin.sym} -440 -700 0 1 {name=p1 lab=vdd}
C {iopin.sym} -440 700 0 1 {name=p2 lab=vss}
C {ipin.sym} -440 -560 0 0 {name=p3 lab=out}
C {opin.sym} 1800 -60 0 0 {name=p4 lab=fb}
C {ipin.sym} -440 400 0 0 {name=p5 lab=gain0}
C {ipin.sym} -440 430 0 0 {name=p6 lab=gain1}
C {ipin.sym} -440 460 0 0 {name=p7 lab=gain2}
C {ipin.sym} -440 490 0 0 {name=p8 lab=gain3}
C {ipin.sym} -440 520 0 0 {name=p9 lab=gain4}
C {sg13g2_pr/rppd.sym} 0 -500 0 0 {name=RU[3:0] w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -530 0 1 {name=l1 sig_type=std_logic lab=out,u[2:0]}
C {lab_pin.sym} 0 -470 0 1 {name=l2 sig_type=std_logic lab=u[2:0],ua}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=RA[8:0] w=12u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 1 {name=l3 sig_type=std_logic lab=ua,a[7:0]}
C {lab_pin.sym} 0 -350 0 1 {name=l4 sig_type=std_logic lab=a[7:0],g[0]}
C {sg13g2_pr/rppd.sym} 0 -180 0 0 {name=RF[30:0] w=12u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -210 0 1 {name=l5 sig_type=std_logic lab=g[0:30]}
C {lab_pin.sym} 0 -150 0 1 {name=l6 sig_type=std_logic lab=g[1:31]}
C {sg13g2_pr/rppd.sym} 0 40 0 0 {name=RB[16:0] w=12u l=7.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 10 0 1 {name=l7 sig_type=std_logic lab=g[31],b[15:0]}
C {lab_pin.sym} 0 70 0 1 {name=l8 sig_type=std_logic lab=b[15:0],lb}
C {sg13g2_pr/rppd.sym} 0 260 0 0 {name=RL[31:0] w=1u l=20u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 1 {name=l9 sig_type=std_logic lab=lb,l[30:0]}
C {lab_pin.sym} 0 290 0 1 {name=l10 sig_type=std_logic lab=l[30:0],vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -200 0 0 {name=MAO[15:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -230 0 1 {name=l11 sig_type=std_logic lab=g[31:1:2]}
C {lab_pin.sym} 300 -200 0 0 {name=l12 sig_type=std_logic lab=gain0}
C {lab_pin.sym} 340 -170 0 1 {name=l13 sig_type=std_logic lab=n0[15:0]}
C {lab_pin.sym} 340 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MAE[15:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l15 sig_type=std_logic lab=g[30:0:2]}
C {lab_pin.sym} 300 0 0 0 {name=l16 sig_type=std_logic lab=gain0_b}
C {lab_pin.sym} 340 30 0 1 {name=l17 sig_type=std_logic lab=n0[15:0]}
C {lab_pin.sym} 340 0 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 -200 0 0 {name=MBO[7:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -230 0 1 {name=l19 sig_type=std_logic lab=n0[15:1:2]}
C {lab_pin.sym} 600 -200 0 0 {name=l20 sig_type=std_logic lab=gain1}
C {lab_pin.sym} 640 -170 0 1 {name=l21 sig_type=std_logic lab=n1[7:0]}
C {lab_pin.sym} 640 -200 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 620 0 0 0 {name=MBE[7:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l23 sig_type=std_logic lab=n0[14:0:2]}
C {lab_pin.sym} 600 0 0 0 {name=l24 sig_type=std_logic lab=gain1_b}
C {lab_pin.sym} 640 30 0 1 {name=l25 sig_type=std_logic lab=n1[7:0]}
C {lab_pin.sym} 640 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -200 0 0 {name=MCO[3:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -230 0 1 {name=l27 sig_type=std_logic lab=n1[7:1:2]}
C {lab_pin.sym} 900 -200 0 0 {name=l28 sig_type=std_logic lab=gain2}
C {lab_pin.sym} 940 -170 0 1 {name=l29 sig_type=std_logic lab=n2[3:0]}
C {lab_pin.sym} 940 -200 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 0 0 0 {name=MCE[3:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l31 sig_type=std_logic lab=n1[6:0:2]}
C {lab_pin.sym} 900 0 0 0 {name=l32 sig_type=std_logic lab=gain2_b}
C {lab_pin.sym} 940 30 0 1 {name=l33 sig_type=std_logic lab=n2[3:0]}
C {lab_pin.sym} 940 0 0 1 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 -200 0 0 {name=MDO[1:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -230 0 1 {name=l35 sig_type=std_logic lab=n2[3:1:2]}
C {lab_pin.sym} 1200 -200 0 0 {name=l36 sig_type=std_logic lab=gain3}
C {lab_pin.sym} 1240 -170 0 1 {name=l37 sig_type=std_logic lab=n3[1:0]}
C {lab_pin.sym} 1240 -200 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1220 0 0 0 {name=MDE[1:0] l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 1 {name=l39 sig_type=std_logic lab=n2[2:0:2]}
C {lab_pin.sym} 1200 0 0 0 {name=l40 sig_type=std_logic lab=gain3_b}
C {lab_pin.sym} 1240 30 0 1 {name=l41 sig_type=std_logic lab=n3[1:0]}
C {lab_pin.sym} 1240 0 0 1 {name=l42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 -200 0 0 {name=MEO l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -230 0 1 {name=l43 sig_type=std_logic lab=n3[1]}
C {lab_pin.sym} 1500 -200 0 0 {name=l44 sig_type=std_logic lab=gain4}
C {lab_pin.sym} 1540 -200 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1520 0 0 0 {name=MEE l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 1 {name=l46 sig_type=std_logic lab=n3[0]}
C {lab_pin.sym} 1500 0 0 0 {name=l47 sig_type=std_logic lab=gain4_b}
C {lab_pin.sym} 1540 0 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1580 -500 0 0 {name=CF model=cap_cmim w=31.5u l=31.5u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 700 -500 0 0 {name=CS model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -470 0 1 {name=l55 sig_type=std_logic lab=g[16]}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -640 0 0 {name=MPI[4:0] l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -640 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -520 0 0 {name=MNI[4:0] l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -520 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -580 0 0 {name=l51 sig_type=std_logic lab=gain4,gain3,gain2,gain1,gain0}
C {lab_pin.sym} 2120 -580 0 1 {name=l52 sig_type=std_logic lab=gain4_b,gain3_b,gain2_b,gain1_b,gain0_b}
C {sg13g2_pr/cap_cpara.sym} -300 -500 0 0 {name=CWO model=cparasitic C=20f spiceprefix=X}
T {C=20f: route to the buffer's output and the pin} -280 -510 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1700 0 0 0 {name=CWF model=cparasitic C=10f spiceprefix=X}
T {C=10f: route to the buffer's gate} 1720 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1980 0 0 0 {name=CWT[31:0] model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1980 -30 0 0 {name=l53 sig_type=std_logic lab=g[31:0]}
C {lab_pin.sym} 1980 30 0 0 {name=l54 sig_type=std_logic lab=vss}
T {C=2f each: taps to the first level} 2000 -10 0 0 0.15 0.15 {}
