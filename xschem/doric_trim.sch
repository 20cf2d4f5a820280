v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/doric_trim_gen.py, not by hand} -600 -1100 0 0 0.2 0.2 {}
C {iopin.sym} -600 -980 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -960 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -940 0 0 {name=p3 lab=top}
C {iopin.sym} -600 -920 0 0 {name=p4 lab=bot}
C {opin.sym} -600 -900 0 0 {name=p5 lab=tap}
C {ipin.sym} -600 -880 0 0 {name=p6 lab=trim0}
C {ipin.sym} -600 -860 0 0 {name=p7 lab=trim1}
C {ipin.sym} -600 -840 0 0 {name=p8 lab=trim2}
C {ipin.sym} -600 -820 0 0 {name=p9 lab=trim3}
C {ipin.sym} -600 -800 0 0 {name=p10 lab=trim4}
T {Ladder of 31 equal rppd segments, tap 0 at bot and tap 31 at top} -60 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=R1 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 sig_type=std_logic lab=t1}
C {lab_pin.sym} 0 130 0 1 {name=l2 sig_type=std_logic lab=bot}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=R2 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l3 sig_type=std_logic lab=t2}
C {lab_pin.sym} 0 230 0 1 {name=l4 sig_type=std_logic lab=t1}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R3 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l5 sig_type=std_logic lab=t3}
C {lab_pin.sym} 0 330 0 1 {name=l6 sig_type=std_logic lab=t2}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R4 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l7 sig_type=std_logic lab=t4}
C {lab_pin.sym} 0 430 0 1 {name=l8 sig_type=std_logic lab=t3}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=R5 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 470 0 1 {name=l9 sig_type=std_logic lab=t5}
C {lab_pin.sym} 0 530 0 1 {name=l10 sig_type=std_logic lab=t4}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=R6 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l11 sig_type=std_logic lab=t6}
C {lab_pin.sym} 0 630 0 1 {name=l12 sig_type=std_logic lab=t5}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=R7 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 670 0 1 {name=l13 sig_type=std_logic lab=t7}
C {lab_pin.sym} 0 730 0 1 {name=l14 sig_type=std_logic lab=t6}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R8 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l15 sig_type=std_logic lab=t8}
C {lab_pin.sym} 0 830 0 1 {name=l16 sig_type=std_logic lab=t7}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=R9 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l17 sig_type=std_logic lab=t9}
C {lab_pin.sym} 0 930 0 1 {name=l18 sig_type=std_logic lab=t8}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R10 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 1 {name=l19 sig_type=std_logic lab=t10}
C {lab_pin.sym} 0 1030 0 1 {name=l20 sig_type=std_logic lab=t9}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=R11 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l21 sig_type=std_logic lab=t11}
C {lab_pin.sym} 0 1130 0 1 {name=l22 sig_type=std_logic lab=t10}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1200 0 0 {name=R12 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l23 sig_type=std_logic lab=t12}
C {lab_pin.sym} 0 1230 0 1 {name=l24 sig_type=std_logic lab=t11}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R13 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l25 sig_type=std_logic lab=t13}
C {lab_pin.sym} 0 1330 0 1 {name=l26 sig_type=std_logic lab=t12}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=R14 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l27 sig_type=std_logic lab=t14}
C {lab_pin.sym} 0 1430 0 1 {name=l28 sig_type=std_logic lab=t13}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=R15 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l29 sig_type=std_logic lab=t15}
C {lab_pin.sym} 0 1530 0 1 {name=l30 sig_type=std_logic lab=t14}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=R16 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1570 0 1 {name=l31 sig_type=std_logic lab=t16}
C {lab_pin.sym} 0 1630 0 1 {name=l32 sig_type=std_logic lab=t15}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1700 0 0 {name=R17 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 1 {name=l33 sig_type=std_logic lab=t17}
C {lab_pin.sym} 0 1730 0 1 {name=l34 sig_type=std_logic lab=t16}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R18 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1770 0 1 {name=l35 sig_type=std_logic lab=t18}
C {lab_pin.sym} 0 1830 0 1 {name=l36 sig_type=std_logic lab=t17}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1900 0 0 {name=R19 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1870 0 1 {name=l37 sig_type=std_logic lab=t19}
C {lab_pin.sym} 0 1930 0 1 {name=l38 sig_type=std_logic lab=t18}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2000 0 0 {name=R20 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1970 0 1 {name=l39 sig_type=std_logic lab=t20}
C {lab_pin.sym} 0 2030 0 1 {name=l40 sig_type=std_logic lab=t19}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=R21 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 1 {name=l41 sig_type=std_logic lab=t21}
C {lab_pin.sym} 0 2130 0 1 {name=l42 sig_type=std_logic lab=t20}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2200 0 0 {name=R22 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2170 0 1 {name=l43 sig_type=std_logic lab=t22}
C {lab_pin.sym} 0 2230 0 1 {name=l44 sig_type=std_logic lab=t21}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2300 0 0 {name=R23 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2270 0 1 {name=l45 sig_type=std_logic lab=t23}
C {lab_pin.sym} 0 2330 0 1 {name=l46 sig_type=std_logic lab=t22}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=R24 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2370 0 1 {name=l47 sig_type=std_logic lab=t24}
C {lab_pin.sym} 0 2430 0 1 {name=l48 sig_type=std_logic lab=t23}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2500 0 0 {name=R25 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2470 0 1 {name=l49 sig_type=std_logic lab=t25}
C {lab_pin.sym} 0 2530 0 1 {name=l50 sig_type=std_logic lab=t24}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2600 0 0 {name=R26 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l51 sig_type=std_logic lab=t26}
C {lab_pin.sym} 0 2630 0 1 {name=l52 sig_type=std_logic lab=t25}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=R27 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2670 0 1 {name=l53 sig_type=std_logic lab=t27}
C {lab_pin.sym} 0 2730 0 1 {name=l54 sig_type=std_logic lab=t26}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=R28 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 1 {name=l55 sig_type=std_logic lab=t28}
C {lab_pin.sym} 0 2830 0 1 {name=l56 sig_type=std_logic lab=t27}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 2900 0 0 {name=R29 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2870 0 1 {name=l57 sig_type=std_logic lab=t29}
C {lab_pin.sym} 0 2930 0 1 {name=l58 sig_type=std_logic lab=t28}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3000 0 0 {name=R30 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2970 0 1 {name=l59 sig_type=std_logic lab=t30}
C {lab_pin.sym} 0 3030 0 1 {name=l60 sig_type=std_logic lab=t29}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3100 0 0 {name=R31 w=4u l=3.58u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3070 0 1 {name=l61 sig_type=std_logic lab=top}
C {lab_pin.sym} 0 3130 0 1 {name=l62 sig_type=std_logic lab=t30}
T {W=4u L=3.58u: 250 Ohm, 0.4 % sigma, wide for matching} 180 3090 0 0 0.2 0.2 {}
T {Selector tree, level k switched by trimk (odd inputs) and trimk_b (even inputs)} 600 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 50 0 0 {name=MA0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 20 0 1 {name=l63 sig_type=std_logic lab=bot}
C {lab_pin.sym} 680 50 0 0 {name=l64 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 80 0 1 {name=l65 sig_type=std_logic lab=sel0_0}
C {lab_pin.sym} 720 50 0 1 {name=l66 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=MA1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 1 {name=l67 sig_type=std_logic lab=t1}
C {lab_pin.sym} 680 150 0 0 {name=l68 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 180 0 1 {name=l69 sig_type=std_logic lab=sel0_0}
C {lab_pin.sym} 720 150 0 1 {name=l70 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=MA2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 220 0 1 {name=l71 sig_type=std_logic lab=t2}
C {lab_pin.sym} 680 250 0 0 {name=l72 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 280 0 1 {name=l73 sig_type=std_logic lab=sel0_1}
C {lab_pin.sym} 720 250 0 1 {name=l74 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 350 0 0 {name=MA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l75 sig_type=std_logic lab=t3}
C {lab_pin.sym} 680 350 0 0 {name=l76 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 380 0 1 {name=l77 sig_type=std_logic lab=sel0_1}
C {lab_pin.sym} 720 350 0 1 {name=l78 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 450 0 0 {name=MA4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l79 sig_type=std_logic lab=t4}
C {lab_pin.sym} 680 450 0 0 {name=l80 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 480 0 1 {name=l81 sig_type=std_logic lab=sel0_2}
C {lab_pin.sym} 720 450 0 1 {name=l82 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 550 0 0 {name=MA5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 520 0 1 {name=l83 sig_type=std_logic lab=t5}
C {lab_pin.sym} 680 550 0 0 {name=l84 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 580 0 1 {name=l85 sig_type=std_logic lab=sel0_2}
C {lab_pin.sym} 720 550 0 1 {name=l86 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 650 0 0 {name=MA6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 620 0 1 {name=l87 sig_type=std_logic lab=t6}
C {lab_pin.sym} 680 650 0 0 {name=l88 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 680 0 1 {name=l89 sig_type=std_logic lab=sel0_3}
C {lab_pin.sym} 720 650 0 1 {name=l90 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 750 0 0 {name=MA7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 720 0 1 {name=l91 sig_type=std_logic lab=t7}
C {lab_pin.sym} 680 750 0 0 {name=l92 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 780 0 1 {name=l93 sig_type=std_logic lab=sel0_3}
C {lab_pin.sym} 720 750 0 1 {name=l94 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 850 0 0 {name=MA8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 820 0 1 {name=l95 sig_type=std_logic lab=t8}
C {lab_pin.sym} 680 850 0 0 {name=l96 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 880 0 1 {name=l97 sig_type=std_logic lab=sel0_4}
C {lab_pin.sym} 720 850 0 1 {name=l98 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 950 0 0 {name=MA9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 920 0 1 {name=l99 sig_type=std_logic lab=t9}
C {lab_pin.sym} 680 950 0 0 {name=l100 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 980 0 1 {name=l101 sig_type=std_logic lab=sel0_4}
C {lab_pin.sym} 720 950 0 1 {name=l102 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1050 0 0 {name=MA10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1020 0 1 {name=l103 sig_type=std_logic lab=t10}
C {lab_pin.sym} 680 1050 0 0 {name=l104 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 1080 0 1 {name=l105 sig_type=std_logic lab=sel0_5}
C {lab_pin.sym} 720 1050 0 1 {name=l106 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1150 0 0 {name=MA11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1120 0 1 {name=l107 sig_type=std_logic lab=t11}
C {lab_pin.sym} 680 1150 0 0 {name=l108 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 1180 0 1 {name=l109 sig_type=std_logic lab=sel0_5}
C {lab_pin.sym} 720 1150 0 1 {name=l110 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1250 0 0 {name=MA12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1220 0 1 {name=l111 sig_type=std_logic lab=t12}
C {lab_pin.sym} 680 1250 0 0 {name=l112 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 1280 0 1 {name=l113 sig_type=std_logic lab=sel0_6}
C {lab_pin.sym} 720 1250 0 1 {name=l114 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1350 0 0 {name=MA13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1320 0 1 {name=l115 sig_type=std_logic lab=t13}
C {lab_pin.sym} 680 1350 0 0 {name=l116 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 1380 0 1 {name=l117 sig_type=std_logic lab=sel0_6}
C {lab_pin.sym} 720 1350 0 1 {name=l118 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1450 0 0 {name=MA14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1420 0 1 {name=l119 sig_type=std_logic lab=t14}
C {lab_pin.sym} 680 1450 0 0 {name=l120 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 1480 0 1 {name=l121 sig_type=std_logic lab=sel0_7}
C {lab_pin.sym} 720 1450 0 1 {name=l122 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1550 0 0 {name=MA15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1520 0 1 {name=l123 sig_type=std_logic lab=t15}
C {lab_pin.sym} 680 1550 0 0 {name=l124 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 1580 0 1 {name=l125 sig_type=std_logic lab=sel0_7}
C {lab_pin.sym} 720 1550 0 1 {name=l126 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1650 0 0 {name=MA16 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1620 0 1 {name=l127 sig_type=std_logic lab=t16}
C {lab_pin.sym} 680 1650 0 0 {name=l128 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 1680 0 1 {name=l129 sig_type=std_logic lab=sel0_8}
C {lab_pin.sym} 720 1650 0 1 {name=l130 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1750 0 0 {name=MA17 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1720 0 1 {name=l131 sig_type=std_logic lab=t17}
C {lab_pin.sym} 680 1750 0 0 {name=l132 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 1780 0 1 {name=l133 sig_type=std_logic lab=sel0_8}
C {lab_pin.sym} 720 1750 0 1 {name=l134 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1850 0 0 {name=MA18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1820 0 1 {name=l135 sig_type=std_logic lab=t18}
C {lab_pin.sym} 680 1850 0 0 {name=l136 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 1880 0 1 {name=l137 sig_type=std_logic lab=sel0_9}
C {lab_pin.sym} 720 1850 0 1 {name=l138 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1950 0 0 {name=MA19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1920 0 1 {name=l139 sig_type=std_logic lab=t19}
C {lab_pin.sym} 680 1950 0 0 {name=l140 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 1980 0 1 {name=l141 sig_type=std_logic lab=sel0_9}
C {lab_pin.sym} 720 1950 0 1 {name=l142 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2050 0 0 {name=MA20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2020 0 1 {name=l143 sig_type=std_logic lab=t20}
C {lab_pin.sym} 680 2050 0 0 {name=l144 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 2080 0 1 {name=l145 sig_type=std_logic lab=sel0_10}
C {lab_pin.sym} 720 2050 0 1 {name=l146 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2150 0 0 {name=MA21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2120 0 1 {name=l147 sig_type=std_logic lab=t21}
C {lab_pin.sym} 680 2150 0 0 {name=l148 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 2180 0 1 {name=l149 sig_type=std_logic lab=sel0_10}
C {lab_pin.sym} 720 2150 0 1 {name=l150 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2250 0 0 {name=MA22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2220 0 1 {name=l151 sig_type=std_logic lab=t22}
C {lab_pin.sym} 680 2250 0 0 {name=l152 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 2280 0 1 {name=l153 sig_type=std_logic lab=sel0_11}
C {lab_pin.sym} 720 2250 0 1 {name=l154 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2350 0 0 {name=MA23 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2320 0 1 {name=l155 sig_type=std_logic lab=t23}
C {lab_pin.sym} 680 2350 0 0 {name=l156 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 2380 0 1 {name=l157 sig_type=std_logic lab=sel0_11}
C {lab_pin.sym} 720 2350 0 1 {name=l158 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2450 0 0 {name=MA24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2420 0 1 {name=l159 sig_type=std_logic lab=t24}
C {lab_pin.sym} 680 2450 0 0 {name=l160 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 2480 0 1 {name=l161 sig_type=std_logic lab=sel0_12}
C {lab_pin.sym} 720 2450 0 1 {name=l162 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2550 0 0 {name=MA25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2520 0 1 {name=l163 sig_type=std_logic lab=t25}
C {lab_pin.sym} 680 2550 0 0 {name=l164 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 2580 0 1 {name=l165 sig_type=std_logic lab=sel0_12}
C {lab_pin.sym} 720 2550 0 1 {name=l166 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2650 0 0 {name=MA26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2620 0 1 {name=l167 sig_type=std_logic lab=t26}
C {lab_pin.sym} 680 2650 0 0 {name=l168 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 2680 0 1 {name=l169 sig_type=std_logic lab=sel0_13}
C {lab_pin.sym} 720 2650 0 1 {name=l170 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2750 0 0 {name=MA27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2720 0 1 {name=l171 sig_type=std_logic lab=t27}
C {lab_pin.sym} 680 2750 0 0 {name=l172 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 2780 0 1 {name=l173 sig_type=std_logic lab=sel0_13}
C {lab_pin.sym} 720 2750 0 1 {name=l174 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2850 0 0 {name=MA28 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2820 0 1 {name=l175 sig_type=std_logic lab=t28}
C {lab_pin.sym} 680 2850 0 0 {name=l176 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 2880 0 1 {name=l177 sig_type=std_logic lab=sel0_14}
C {lab_pin.sym} 720 2850 0 1 {name=l178 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2950 0 0 {name=MA29 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2920 0 1 {name=l179 sig_type=std_logic lab=t29}
C {lab_pin.sym} 680 2950 0 0 {name=l180 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 2980 0 1 {name=l181 sig_type=std_logic lab=sel0_14}
C {lab_pin.sym} 720 2950 0 1 {name=l182 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 3050 0 0 {name=MA30 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3020 0 1 {name=l183 sig_type=std_logic lab=t30}
C {lab_pin.sym} 680 3050 0 0 {name=l184 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 720 3080 0 1 {name=l185 sig_type=std_logic lab=sel0_15}
C {lab_pin.sym} 720 3050 0 1 {name=l186 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 3150 0 0 {name=MA31 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 3120 0 1 {name=l187 sig_type=std_logic lab=top}
C {lab_pin.sym} 680 3150 0 0 {name=l188 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 720 3180 0 1 {name=l189 sig_type=std_logic lab=sel0_15}
C {lab_pin.sym} 720 3150 0 1 {name=l190 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 880 3140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 100 0 0 {name=MB0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l191 sig_type=std_logic lab=sel0_0}
C {lab_pin.sym} 1380 100 0 0 {name=l192 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1420 130 0 1 {name=l193 sig_type=std_logic lab=sel1_0}
C {lab_pin.sym} 1420 100 0 1 {name=l194 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 300 0 0 {name=MB1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l195 sig_type=std_logic lab=sel0_1}
C {lab_pin.sym} 1380 300 0 0 {name=l196 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1420 330 0 1 {name=l197 sig_type=std_logic lab=sel1_0}
C {lab_pin.sym} 1420 300 0 1 {name=l198 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MB2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l199 sig_type=std_logic lab=sel0_2}
C {lab_pin.sym} 1380 500 0 0 {name=l200 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1420 530 0 1 {name=l201 sig_type=std_logic lab=sel1_1}
C {lab_pin.sym} 1420 500 0 1 {name=l202 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 700 0 0 {name=MB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l203 sig_type=std_logic lab=sel0_3}
C {lab_pin.sym} 1380 700 0 0 {name=l204 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1420 730 0 1 {name=l205 sig_type=std_logic lab=sel1_1}
C {lab_pin.sym} 1420 700 0 1 {name=l206 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 900 0 0 {name=MB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l207 sig_type=std_logic lab=sel0_4}
C {lab_pin.sym} 1380 900 0 0 {name=l208 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1420 930 0 1 {name=l209 sig_type=std_logic lab=sel1_2}
C {lab_pin.sym} 1420 900 0 1 {name=l210 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1100 0 0 {name=MB5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l211 sig_type=std_logic lab=sel0_5}
C {lab_pin.sym} 1380 1100 0 0 {name=l212 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1420 1130 0 1 {name=l213 sig_type=std_logic lab=sel1_2}
C {lab_pin.sym} 1420 1100 0 1 {name=l214 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1300 0 0 {name=MB6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1270 0 1 {name=l215 sig_type=std_logic lab=sel0_6}
C {lab_pin.sym} 1380 1300 0 0 {name=l216 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1420 1330 0 1 {name=l217 sig_type=std_logic lab=sel1_3}
C {lab_pin.sym} 1420 1300 0 1 {name=l218 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 1290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1500 0 0 {name=MB7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l219 sig_type=std_logic lab=sel0_7}
C {lab_pin.sym} 1380 1500 0 0 {name=l220 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1420 1530 0 1 {name=l221 sig_type=std_logic lab=sel1_3}
C {lab_pin.sym} 1420 1500 0 1 {name=l222 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1700 0 0 {name=MB8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1670 0 1 {name=l223 sig_type=std_logic lab=sel0_8}
C {lab_pin.sym} 1380 1700 0 0 {name=l224 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1420 1730 0 1 {name=l225 sig_type=std_logic lab=sel1_4}
C {lab_pin.sym} 1420 1700 0 1 {name=l226 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1900 0 0 {name=MB9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 1 {name=l227 sig_type=std_logic lab=sel0_9}
C {lab_pin.sym} 1380 1900 0 0 {name=l228 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1420 1930 0 1 {name=l229 sig_type=std_logic lab=sel1_4}
C {lab_pin.sym} 1420 1900 0 1 {name=l230 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2100 0 0 {name=MB10 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2070 0 1 {name=l231 sig_type=std_logic lab=sel0_10}
C {lab_pin.sym} 1380 2100 0 0 {name=l232 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1420 2130 0 1 {name=l233 sig_type=std_logic lab=sel1_5}
C {lab_pin.sym} 1420 2100 0 1 {name=l234 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 2090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2300 0 0 {name=MB11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2270 0 1 {name=l235 sig_type=std_logic lab=sel0_11}
C {lab_pin.sym} 1380 2300 0 0 {name=l236 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1420 2330 0 1 {name=l237 sig_type=std_logic lab=sel1_5}
C {lab_pin.sym} 1420 2300 0 1 {name=l238 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2500 0 0 {name=MB12 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2470 0 1 {name=l239 sig_type=std_logic lab=sel0_12}
C {lab_pin.sym} 1380 2500 0 0 {name=l240 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1420 2530 0 1 {name=l241 sig_type=std_logic lab=sel1_6}
C {lab_pin.sym} 1420 2500 0 1 {name=l242 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 2490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2700 0 0 {name=MB13 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 1 {name=l243 sig_type=std_logic lab=sel0_13}
C {lab_pin.sym} 1380 2700 0 0 {name=l244 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1420 2730 0 1 {name=l245 sig_type=std_logic lab=sel1_6}
C {lab_pin.sym} 1420 2700 0 1 {name=l246 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 2690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2900 0 0 {name=MB14 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2870 0 1 {name=l247 sig_type=std_logic lab=sel0_14}
C {lab_pin.sym} 1380 2900 0 0 {name=l248 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 1420 2930 0 1 {name=l249 sig_type=std_logic lab=sel1_7}
C {lab_pin.sym} 1420 2900 0 1 {name=l250 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 2890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 3100 0 0 {name=MB15 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 3070 0 1 {name=l251 sig_type=std_logic lab=sel0_15}
C {lab_pin.sym} 1380 3100 0 0 {name=l252 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 1420 3130 0 1 {name=l253 sig_type=std_logic lab=sel1_7}
C {lab_pin.sym} 1420 3100 0 1 {name=l254 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 1580 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MC0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l255 sig_type=std_logic lab=sel1_0}
C {lab_pin.sym} 2080 200 0 0 {name=l256 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2120 230 0 1 {name=l257 sig_type=std_logic lab=sel2_0}
C {lab_pin.sym} 2120 200 0 1 {name=l258 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2280 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MC1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l259 sig_type=std_logic lab=sel1_1}
C {lab_pin.sym} 2080 600 0 0 {name=l260 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2120 630 0 1 {name=l261 sig_type=std_logic lab=sel2_0}
C {lab_pin.sym} 2120 600 0 1 {name=l262 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2280 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1000 0 0 {name=MC2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 970 0 1 {name=l263 sig_type=std_logic lab=sel1_2}
C {lab_pin.sym} 2080 1000 0 0 {name=l264 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2120 1030 0 1 {name=l265 sig_type=std_logic lab=sel2_1}
C {lab_pin.sym} 2120 1000 0 1 {name=l266 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2280 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1400 0 0 {name=MC3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1370 0 1 {name=l267 sig_type=std_logic lab=sel1_3}
C {lab_pin.sym} 2080 1400 0 0 {name=l268 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2120 1430 0 1 {name=l269 sig_type=std_logic lab=sel2_1}
C {lab_pin.sym} 2120 1400 0 1 {name=l270 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2280 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1800 0 0 {name=MC4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l271 sig_type=std_logic lab=sel1_4}
C {lab_pin.sym} 2080 1800 0 0 {name=l272 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2120 1830 0 1 {name=l273 sig_type=std_logic lab=sel2_2}
C {lab_pin.sym} 2120 1800 0 1 {name=l274 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2280 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2200 0 0 {name=MC5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2170 0 1 {name=l275 sig_type=std_logic lab=sel1_5}
C {lab_pin.sym} 2080 2200 0 0 {name=l276 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2120 2230 0 1 {name=l277 sig_type=std_logic lab=sel2_2}
C {lab_pin.sym} 2120 2200 0 1 {name=l278 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2280 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2600 0 0 {name=MC6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2570 0 1 {name=l279 sig_type=std_logic lab=sel1_6}
C {lab_pin.sym} 2080 2600 0 0 {name=l280 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 2120 2630 0 1 {name=l281 sig_type=std_logic lab=sel2_3}
C {lab_pin.sym} 2120 2600 0 1 {name=l282 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2280 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3000 0 0 {name=MC7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2970 0 1 {name=l283 sig_type=std_logic lab=sel1_7}
C {lab_pin.sym} 2080 3000 0 0 {name=l284 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 2120 3030 0 1 {name=l285 sig_type=std_logic lab=sel2_3}
C {lab_pin.sym} 2120 3000 0 1 {name=l286 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2280 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 400 0 0 {name=MD0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 370 0 1 {name=l287 sig_type=std_logic lab=sel2_0}
C {lab_pin.sym} 2780 400 0 0 {name=l288 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 2820 430 0 1 {name=l289 sig_type=std_logic lab=sel3_0}
C {lab_pin.sym} 2820 400 0 1 {name=l290 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2980 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1200 0 0 {name=MD1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l291 sig_type=std_logic lab=sel2_1}
C {lab_pin.sym} 2780 1200 0 0 {name=l292 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2820 1230 0 1 {name=l293 sig_type=std_logic lab=sel3_0}
C {lab_pin.sym} 2820 1200 0 1 {name=l294 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2980 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2000 0 0 {name=MD2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1970 0 1 {name=l295 sig_type=std_logic lab=sel2_2}
C {lab_pin.sym} 2780 2000 0 0 {name=l296 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 2820 2030 0 1 {name=l297 sig_type=std_logic lab=sel3_1}
C {lab_pin.sym} 2820 2000 0 1 {name=l298 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2980 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 2800 0 0 {name=MD3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2770 0 1 {name=l299 sig_type=std_logic lab=sel2_3}
C {lab_pin.sym} 2780 2800 0 0 {name=l300 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 2820 2830 0 1 {name=l301 sig_type=std_logic lab=sel3_1}
C {lab_pin.sym} 2820 2800 0 1 {name=l302 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 2980 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 800 0 0 {name=ME0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l303 sig_type=std_logic lab=sel3_0}
C {lab_pin.sym} 3480 800 0 0 {name=l304 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 3520 830 0 1 {name=l305 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3520 800 0 1 {name=l306 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 3680 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 2400 0 0 {name=ME1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 2370 0 1 {name=l307 sig_type=std_logic lab=sel3_1}
C {lab_pin.sym} 3480 2400 0 0 {name=l308 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 3520 2430 0 1 {name=l309 sig_type=std_logic lab=tap}
C {lab_pin.sym} 3520 2400 0 1 {name=l310 sig_type=std_logic lab=vss}
T {W=1u L=0.45u: no DC current, 2.9 kOhm at ss cold} 3680 2390 0 0 0.2 0.2 {}
T {Complements of the trim bits} 4300 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 50 0 0 {name=MP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 80 0 1 {name=l311 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 4280 50 0 0 {name=l312 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 4320 20 0 1 {name=l313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 50 0 1 {name=l314 sig_type=std_logic lab=vdd}
T {L=0.45u: drives switch gates only, no load current} 4480 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 150 0 0 {name=MN0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 120 0 1 {name=l315 sig_type=std_logic lab=trim0_b}
C {lab_pin.sym} 4280 150 0 0 {name=l316 sig_type=std_logic lab=trim0}
C {lab_pin.sym} 4320 180 0 1 {name=l317 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 150 0 1 {name=l318 sig_type=std_logic lab=vss}
T {L=0.45u: drives switch gates only, no load current} 4480 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 300 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 330 0 1 {name=l319 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 4280 300 0 0 {name=l320 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 4320 270 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 300 0 1 {name=l322 sig_type=std_logic lab=vdd}
T {L=0.45u: drives switch gates only, no load current} 4480 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 400 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 370 0 1 {name=l323 sig_type=std_logic lab=trim1_b}
C {lab_pin.sym} 4280 400 0 0 {name=l324 sig_type=std_logic lab=trim1}
C {lab_pin.sym} 4320 430 0 1 {name=l325 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 400 0 1 {name=l326 sig_type=std_logic lab=vss}
T {L=0.45u: drives switch gates only, no load current} 4480 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 550 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 580 0 1 {name=l327 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 4280 550 0 0 {name=l328 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 4320 520 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 550 0 1 {name=l330 sig_type=std_logic lab=vdd}
T {L=0.45u: drives switch gates only, no load current} 4480 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 650 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 620 0 1 {name=l331 sig_type=std_logic lab=trim2_b}
C {lab_pin.sym} 4280 650 0 0 {name=l332 sig_type=std_logic lab=trim2}
C {lab_pin.sym} 4320 680 0 1 {name=l333 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 650 0 1 {name=l334 sig_type=std_logic lab=vss}
T {L=0.45u: drives switch gates only, no load current} 4480 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 800 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 830 0 1 {name=l335 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 4280 800 0 0 {name=l336 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 4320 770 0 1 {name=l337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 800 0 1 {name=l338 sig_type=std_logic lab=vdd}
T {L=0.45u: drives switch gates only, no load current} 4480 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 900 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 870 0 1 {name=l339 sig_type=std_logic lab=trim3_b}
C {lab_pin.sym} 4280 900 0 0 {name=l340 sig_type=std_logic lab=trim3}
C {lab_pin.sym} 4320 930 0 1 {name=l341 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 900 0 1 {name=l342 sig_type=std_logic lab=vss}
T {L=0.45u: drives switch gates only, no load current} 4480 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 1050 0 0 {name=MP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 1080 0 1 {name=l343 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 4280 1050 0 0 {name=l344 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 4320 1020 0 1 {name=l345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4320 1050 0 1 {name=l346 sig_type=std_logic lab=vdd}
T {L=0.45u: drives switch gates only, no load current} 4480 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 1150 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 1120 0 1 {name=l347 sig_type=std_logic lab=trim4_b}
C {lab_pin.sym} 4280 1150 0 0 {name=l348 sig_type=std_logic lab=trim4}
C {lab_pin.sym} 4320 1180 0 1 {name=l349 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4320 1150 0 1 {name=l350 sig_type=std_logic lab=vss}
T {L=0.45u: drives switch gates only, no load current} 4480 1140 0 0 0.2 0.2 {}
T {Wire loads until the cell is drawn} 4300 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 1500 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4300 1470 0 1 {name=l351 sig_type=std_logic lab=top}
C {lab_pin.sym} 4300 1530 0 1 {name=l352 sig_type=std_logic lab=vss}
T {C=20f: route to the core} 4480 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 1620 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 4300 1590 0 1 {name=l353 sig_type=std_logic lab=bot}
C {lab_pin.sym} 4300 1650 0 1 {name=l354 sig_type=std_logic lab=vss}
T {C=20f: route to the core} 4480 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4300 1740 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 4300 1710 0 1 {name=l355 sig_type=std_logic lab=tap}
C {lab_pin.sym} 4300 1770 0 1 {name=l356 sig_type=std_logic lab=vss}
T {C=10f: route to the buffer gate} 4480 1730 0 0 0.2 0.2 {}
