v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/doric_core_gen.py, not by hand} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {opin.sym} -400 -160 0 0 {name=p3 lab=vpg}
C {ipin.sym} -400 -140 0 0 {name=p4 lab=vdrv}
C {opin.sym} -400 -120 0 0 {name=p5 lab=ina}
C {opin.sym} -400 -100 0 0 {name=p6 lab=inb}
C {opin.sym} -400 -80 0 0 {name=p7 lab=top}
C {ipin.sym} -400 -60 0 0 {name=p8 lab=bot}
C {opin.sym} -400 -40 0 0 {name=p9 lab=ibias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPA l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sa}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W=5u L=3u: 8 uA at Vsg 1.25 V, small gate area keeps the vpg pole high} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 120 0 0 {name=MCA l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 sig_type=std_logic lab=sa}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=ina}
C {lab_pin.sym} 20 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {W=10u L=1u: cascode for PSRR, short L for headroom} 140 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPB l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l10 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 820 30 0 1 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 820 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {same as MPA, unit source} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 120 0 0 {name=MCB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 90 0 1 {name=l13 sig_type=std_logic lab=sb}
C {lab_pin.sym} 780 120 0 0 {name=l14 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 820 150 0 1 {name=l15 sig_type=std_logic lab=inb}
C {lab_pin.sym} 820 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {same as MCA} 940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPC l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 0 0 0 {name=l18 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1620 30 0 1 {name=l19 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1620 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {same as MPA, unit source} 1740 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 120 0 0 {name=MCC l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 90 0 1 {name=l21 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1580 120 0 0 {name=l22 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 1620 150 0 1 {name=l23 sig_type=std_logic lab=top}
C {lab_pin.sym} 1620 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {same as MCA} 1740 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPI l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l26 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 2420 30 0 1 {name=l27 sig_type=std_logic lab=si}
C {lab_pin.sym} 2420 0 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {same as MPA, unit source} 2540 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 120 0 0 {name=MCI l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 90 0 1 {name=l29 sig_type=std_logic lab=si}
C {lab_pin.sym} 2380 120 0 0 {name=l30 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 2420 150 0 1 {name=l31 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2420 120 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {same as MCA} 2540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 0 0 0 {name=MPM l=3u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3180 0 0 0 {name=l34 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 3220 30 0 1 {name=l35 sig_type=std_logic lab=sm}
C {lab_pin.sym} 3220 0 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {W=2.5u: half a unit, 4 uA sets vpg} 3340 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 120 0 0 {name=MCM l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 90 0 1 {name=l37 sig_type=std_logic lab=sm}
C {lab_pin.sym} 3180 120 0 0 {name=l38 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3220 150 0 1 {name=l39 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 3220 120 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {W=5u: matches the units Vsd} 3340 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 240 0 0 {name=MNC l=2u w=12.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 210 0 1 {name=l41 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 3180 240 0 0 {name=l42 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 3220 270 0 1 {name=l43 sig_type=std_logic lab=ndrv}
C {lab_pin.sym} 3220 240 0 1 {name=l44 sig_type=std_logic lab=vss}
T {W=12.8u L=2u: cascode, driver Vds kept off vdd} 3340 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 360 0 0 {name=MND l=10u w=12.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 330 0 1 {name=l45 sig_type=std_logic lab=ndrv}
C {lab_pin.sym} 3180 360 0 0 {name=l46 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 3220 390 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 360 0 1 {name=l48 sig_type=std_logic lab=vss}
T {W=12.8u L=10u: Vgs at 4 uA matches the OTA load} 3340 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 0 0 0 {name=MBP l=3u w=0.625u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -30 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3980 0 0 0 {name=l50 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 4020 30 0 1 {name=l51 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4020 0 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W=0.625u: 1 uA for the cascode bias} 4140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 80 0 0 {name=MBN0 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 50 0 1 {name=l53 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 3980 80 0 0 {name=l54 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 4020 110 0 1 {name=l55 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4020 80 0 1 {name=l56 sig_type=std_logic lab=vss}
T {W=4u L=2u: stacked diode, driver cascode gate} 4140 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 160 0 0 {name=MBN1 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 130 0 1 {name=l57 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3980 160 0 0 {name=l58 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4020 190 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 160 0 1 {name=l60 sig_type=std_logic lab=vss}
T {W=2u L=10u: mirror, long L} 4140 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 280 0 0 {name=MBN2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 250 0 1 {name=l61 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 3980 280 0 0 {name=l62 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4020 310 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 280 0 1 {name=l64 sig_type=std_logic lab=vss}
T {same as MBN1} 4140 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4800 120 0 0 {name=MBD l=12u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 90 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4780 120 0 0 {name=l66 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 4820 150 0 1 {name=l67 sig_type=std_logic lab=vpc}
C {lab_pin.sym} 4820 120 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {W=1u L=12u: weak diode, one cascode Vsg plus about 0.5 V} 4940 110 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5600 0 0 0 {name=Q10 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5620 -30 0 1 {name=l69 sig_type=std_logic lab=ina}
C {lab_pin.sym} 5580 0 0 0 {name=l70 sig_type=std_logic lab=ina}
C {lab_pin.sym} 5620 30 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 0 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5760 0 0 0 {name=Q11 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5780 -30 0 1 {name=l73 sig_type=std_logic lab=ina}
C {lab_pin.sym} 5740 0 0 0 {name=l74 sig_type=std_logic lab=ina}
C {lab_pin.sym} 5780 30 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5920 0 0 0 {name=Q12 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5940 -30 0 1 {name=l77 sig_type=std_logic lab=ina}
C {lab_pin.sym} 5900 0 0 0 {name=l78 sig_type=std_logic lab=ina}
C {lab_pin.sym} 5940 30 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5940 0 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6080 0 0 0 {name=Q13 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6100 -30 0 1 {name=l81 sig_type=std_logic lab=ina}
C {lab_pin.sym} 6060 0 0 0 {name=l82 sig_type=std_logic lab=ina}
C {lab_pin.sym} 6100 30 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6100 0 0 1 {name=l84 sig_type=std_logic lab=vss}
T {Q1, 4 units at 2 uA. Every npn13G2 has selft=0, since 0.25 to 2 uA heats nothing} 5600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 200 0 0 {name=R1 w=1u l=26.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 170 0 1 {name=l85 sig_type=std_logic lab=inb}
C {lab_pin.sym} 5600 230 0 1 {name=l86 sig_type=std_logic lab=q2}
T {w=1u l=26.2u: 6.8 kOhm, I0 = NF VT ln 8 / R1 = 8.1 uA} 5740 190 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5600 400 0 0 {name=Q200 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5620 370 0 1 {name=l87 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5580 400 0 0 {name=l88 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5620 430 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 400 0 1 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5760 400 0 0 {name=Q201 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5780 370 0 1 {name=l91 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5740 400 0 0 {name=l92 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5780 430 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 400 0 1 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5920 400 0 0 {name=Q202 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5940 370 0 1 {name=l95 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5900 400 0 0 {name=l96 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5940 430 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5940 400 0 1 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6080 400 0 0 {name=Q203 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6100 370 0 1 {name=l99 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6060 400 0 0 {name=l100 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6100 430 0 1 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6100 400 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6240 400 0 0 {name=Q204 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6260 370 0 1 {name=l103 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6220 400 0 0 {name=l104 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6260 430 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6260 400 0 1 {name=l106 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6400 400 0 0 {name=Q205 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6420 370 0 1 {name=l107 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6380 400 0 0 {name=l108 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6420 430 0 1 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 400 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6560 400 0 0 {name=Q206 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6580 370 0 1 {name=l111 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6540 400 0 0 {name=l112 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6580 430 0 1 {name=l113 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6580 400 0 1 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6720 400 0 0 {name=Q207 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6740 370 0 1 {name=l115 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6700 400 0 0 {name=l116 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6740 430 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6740 400 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5600 520 0 0 {name=Q208 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5620 490 0 1 {name=l119 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5580 520 0 0 {name=l120 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5620 550 0 1 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 520 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5760 520 0 0 {name=Q209 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5780 490 0 1 {name=l123 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5740 520 0 0 {name=l124 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5780 550 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 520 0 1 {name=l126 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5920 520 0 0 {name=Q210 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5940 490 0 1 {name=l127 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5900 520 0 0 {name=l128 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5940 550 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5940 520 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6080 520 0 0 {name=Q211 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6100 490 0 1 {name=l131 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6060 520 0 0 {name=l132 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6100 550 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6100 520 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6240 520 0 0 {name=Q212 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6260 490 0 1 {name=l135 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6220 520 0 0 {name=l136 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6260 550 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6260 520 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6400 520 0 0 {name=Q213 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6420 490 0 1 {name=l139 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6380 520 0 0 {name=l140 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6420 550 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 520 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6560 520 0 0 {name=Q214 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6580 490 0 1 {name=l143 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6540 520 0 0 {name=l144 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6580 550 0 1 {name=l145 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6580 520 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6720 520 0 0 {name=Q215 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6740 490 0 1 {name=l147 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6700 520 0 0 {name=l148 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6740 550 0 1 {name=l149 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6740 520 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5600 640 0 0 {name=Q216 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5620 610 0 1 {name=l151 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5580 640 0 0 {name=l152 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5620 670 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 640 0 1 {name=l154 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5760 640 0 0 {name=Q217 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5780 610 0 1 {name=l155 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5740 640 0 0 {name=l156 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5780 670 0 1 {name=l157 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 640 0 1 {name=l158 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5920 640 0 0 {name=Q218 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5940 610 0 1 {name=l159 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5900 640 0 0 {name=l160 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5940 670 0 1 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5940 640 0 1 {name=l162 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6080 640 0 0 {name=Q219 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6100 610 0 1 {name=l163 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6060 640 0 0 {name=l164 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6100 670 0 1 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6100 640 0 1 {name=l166 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6240 640 0 0 {name=Q220 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6260 610 0 1 {name=l167 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6220 640 0 0 {name=l168 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6260 670 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6260 640 0 1 {name=l170 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6400 640 0 0 {name=Q221 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6420 610 0 1 {name=l171 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6380 640 0 0 {name=l172 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6420 670 0 1 {name=l173 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 640 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6560 640 0 0 {name=Q222 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6580 610 0 1 {name=l175 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6540 640 0 0 {name=l176 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6580 670 0 1 {name=l177 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6580 640 0 1 {name=l178 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6720 640 0 0 {name=Q223 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6740 610 0 1 {name=l179 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6700 640 0 0 {name=l180 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6740 670 0 1 {name=l181 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6740 640 0 1 {name=l182 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5600 760 0 0 {name=Q224 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5620 730 0 1 {name=l183 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5580 760 0 0 {name=l184 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5620 790 0 1 {name=l185 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 760 0 1 {name=l186 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5760 760 0 0 {name=Q225 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5780 730 0 1 {name=l187 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5740 760 0 0 {name=l188 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5780 790 0 1 {name=l189 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 760 0 1 {name=l190 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5920 760 0 0 {name=Q226 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5940 730 0 1 {name=l191 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5900 760 0 0 {name=l192 sig_type=std_logic lab=q2}
C {lab_pin.sym} 5940 790 0 1 {name=l193 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5940 760 0 1 {name=l194 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6080 760 0 0 {name=Q227 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6100 730 0 1 {name=l195 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6060 760 0 0 {name=l196 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6100 790 0 1 {name=l197 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6100 760 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6240 760 0 0 {name=Q228 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6260 730 0 1 {name=l199 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6220 760 0 0 {name=l200 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6260 790 0 1 {name=l201 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6260 760 0 1 {name=l202 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6400 760 0 0 {name=Q229 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6420 730 0 1 {name=l203 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6380 760 0 0 {name=l204 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6420 790 0 1 {name=l205 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6420 760 0 1 {name=l206 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6560 760 0 0 {name=Q230 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6580 730 0 1 {name=l207 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6540 760 0 0 {name=l208 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6580 790 0 1 {name=l209 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6580 760 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6720 760 0 0 {name=Q231 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6740 730 0 1 {name=l211 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6700 760 0 0 {name=l212 sig_type=std_logic lab=q2}
C {lab_pin.sym} 6740 790 0 1 {name=l213 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6740 760 0 1 {name=l214 sig_type=std_logic lab=vss}
T {Q2, 32 units, area ratio 8} 5600 320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 1000 0 0 {name=R2 w=1u l=157u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 970 0 1 {name=l215 sig_type=std_logic lab=bot}
C {lab_pin.sym} 5600 1030 0 1 {name=l216 sig_type=std_logic lab=q3}
T {w=1u l=157u: 40.4 kOhm, equal tap voltage at -40 and 125 C at code 16} 5740 990 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 5600 1200 0 0 {name=Q30 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5620 1170 0 1 {name=l217 sig_type=std_logic lab=q3}
C {lab_pin.sym} 5580 1200 0 0 {name=l218 sig_type=std_logic lab=q3}
C {lab_pin.sym} 5620 1230 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5620 1200 0 1 {name=l220 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5760 1200 0 0 {name=Q31 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5780 1170 0 1 {name=l221 sig_type=std_logic lab=q3}
C {lab_pin.sym} 5740 1200 0 0 {name=l222 sig_type=std_logic lab=q3}
C {lab_pin.sym} 5780 1230 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5780 1200 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 5920 1200 0 0 {name=Q32 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 5940 1170 0 1 {name=l225 sig_type=std_logic lab=q3}
C {lab_pin.sym} 5900 1200 0 0 {name=l226 sig_type=std_logic lab=q3}
C {lab_pin.sym} 5940 1230 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 5940 1200 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 6080 1200 0 0 {name=Q33 model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 6100 1170 0 1 {name=l229 sig_type=std_logic lab=q3}
C {lab_pin.sym} 6060 1200 0 0 {name=l230 sig_type=std_logic lab=q3}
C {lab_pin.sym} 6100 1230 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 6100 1200 0 1 {name=l232 sig_type=std_logic lab=vss}
T {Q3, 4 units as Q1} 5600 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 7000 0 0 0 {name=CC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 7000 -30 0 1 {name=l233 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 7000 30 0 1 {name=l234 sig_type=std_logic lab=nz}
T {50u x 50u: 3.8 pF, dominant pole of the loop} 7140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 7000 200 0 0 {name=RZ w=1u l=30.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 7000 170 0 1 {name=l235 sig_type=std_logic lab=nz}
C {lab_pin.sym} 7000 230 0 1 {name=l236 sig_type=std_logic lab=vss}
T {w=1u l=30.7u: 8 kOhm, zero near 5 MHz for phase margin} 7140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 7200 400 0 0 {name=CW0 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 7200 370 0 1 {name=l237 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 7200 430 0 1 {name=l238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7320 400 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 7320 370 0 1 {name=l239 sig_type=std_logic lab=ina}
C {lab_pin.sym} 7320 430 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7440 400 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 7440 370 0 1 {name=l241 sig_type=std_logic lab=inb}
C {lab_pin.sym} 7440 430 0 1 {name=l242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7560 400 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 7560 370 0 1 {name=l243 sig_type=std_logic lab=top}
C {lab_pin.sym} 7560 430 0 1 {name=l244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7680 400 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 7680 370 0 1 {name=l245 sig_type=std_logic lab=bot}
C {lab_pin.sym} 7680 430 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 7800 400 0 0 {name=CW5 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 7800 370 0 1 {name=l247 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 7800 430 0 1 {name=l248 sig_type=std_logic lab=vss}
T {wire loads} 7200 320 0 0 0.2 0.2 {}
