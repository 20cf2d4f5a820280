v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DRIVER AND MASTER} -120 -500 0 0 0.4 0.4 {}
T {CASCODE BIAS} 330 -500 0 0 0.4 0.4 {}
T {BRANCHES A, B, C AND BIAS OUTPUT} 860 -500 0 0 0.4 0.4 {}
T {LOOP COMPENSATION} -560 0 0 0 0.4 0.4 {}
T {W=2.5u L=3u: half a unit,
4 uA sets vpg} -130 -320 0 1 0.2 0.2 {}
T {W=5u L=1u: matches the Vsd of the units} -130 -195 0 1 0.2 0.2 {}
T {W=12.8u L=2u: cascode,
keeps the driver's Vds off vdd} -130 -80 0 1 0.2 0.2 {}
T {W=12.8u L=5u: Vgs at 4 uA matches the
OTA load and leaves the OTA pair headroom} 60 110 0 0 0.2 0.2 {}
T {50u x 50u: 3.8 pF,
dominant pole of the loop} -340 100 0 0 0.2 0.2 {}
T {w=1u l=30.7u: 8 kOhm,
zero near 5 MHz for phase margin} -340 210 0 0 0.2 0.2 {}
T {W=0.625u: 1 uA
for the cascode bias} 370 -330 0 1 0.2 0.2 {}
T {W=16u L=1u: stacked diode at low
overdrive, leaves MNC 0.1 V at ss, 125 C, 2.7 V} 350 -50 0 1 0.2 0.2 {}
T {MBN1, MBN2: W=6u L=10u,
mirror, long L, low Vgs for ncas} 450 120 0 0 0.2 0.2 {}
T {W=1u L=12u: weak diode, one cascode
Vsg plus about 0.5 V} 650 -130 0 0 0.2 0.2 {}
T {MPA, MPB, MPC, MPI: W=5u L=3u, 8 uA at Vsg 1.25 V,
small gate area keeps the vpg pole high} 1960 -330 0 0 0.2 0.2 {}
T {MCA, MCB, MCC, MCI: W=10u L=1u,
cascodes for PSRR, short L for headroom} 1960 -200 0 0 0.2 0.2 {}
T {4 units at 2 uA} 1000 140 0 0 0.2 0.2 {}
T {32 units,
area ratio 8} 1300 140 0 0 0.2 0.2 {}
T {4 units as Q1} 1600 140 0 0 0.2 0.2 {}
T {Every npn13G2 has selft=0: a unit at 0.25 to 2 uA heats nothing,
and the thermal node stalls the solver cold and at zero current} 880 320 0 0 0.2 0.2 {}
T {The layout's dummies (30 npn13G2, 4 PMOS, 2 rppd, every terminal
on a supply) are not drawn here: LVS drops them} 880 370 0 0 0.2 0.2 {}
T {w=1u l=26.2u: 6.8 kOhm,
I0 = NF VT ln 8 / R1 = 8.1 uA} 1190 20 0 1 0.2 0.2 {}
T {six segments as R1, 157.2u in all: equal
tap voltage at -40 and 125 C at code 16} 1650 20 0 0 0.2 0.2 {}
T {trim ladder between top and bot} 1620 -70 0 0 0.2 0.2 {}
N 1830 -400 1900 -400 {lab=vdd}
N 1780 -360 2100 -360 {lab=vpg}
N 1480 -240 1780 -240 {lab=vpc}
N 20 -400 20 -330 {lab=vdd}
N 10 -300 20 -300 {lab=vdd}
N 10 -400 10 -300 {lab=vdd}
N 60 -360 60 -300 {lab=vpg}
N 20 -270 20 -210 {lab=sm}
N 60 -240 60 -180 {lab=vpc}
N 10 -180 20 -180 {lab=vdd}
N 10 -300 10 -180 {lab=vdd}
N 20 -120 20 -90 {lab=vpg}
N 20 -120 100 -120 {lab=vpg}
N 100 -360 100 -120 {lab=vpg}
N 360 -60 380 -60 {lab=ncas}
N 20 -30 20 30 {lab=ndrv}
N -450 60 -20 60 {lab=vdrv}
N 20 90 20 300 {lab=vss}
N 20 60 30 60 {lab=vss}
N 30 60 30 300 {lab=vss}
N -450 60 -450 90 {lab=vdrv}
N -450 150 -450 190 {lab=nz}
N -450 250 -450 300 {lab=vss}
N 420 -400 420 -330 {lab=vdd}
N 420 -300 430 -300 {lab=vdd}
N 430 -400 430 -300 {lab=vdd}
N 380 -360 380 -300 {lab=vpg}
N 420 -120 420 -90 {lab=ncas}
N 360 -120 420 -120 {lab=ncas}
N 360 -120 360 -60 {lab=ncas}
N 420 0 420 30 {lab=nb}
N 420 0 520 0 {lab=nb}
N 520 0 520 60 {lab=nb}
N 520 60 580 60 {lab=nb}
N 410 60 420 60 {lab=vss}
N 410 60 410 300 {lab=vss}
N 420 90 420 300 {lab=vss}
N 620 90 620 300 {lab=vss}
N 620 60 630 60 {lab=vss}
N 630 60 630 300 {lab=vss}
N 620 -400 620 -210 {lab=vdd}
N 620 -180 630 -180 {lab=vdd}
N 630 -400 630 -180 {lab=vdd}
N 620 -120 620 30 {lab=vpc}
N 560 -120 620 -120 {lab=vpc}
N 560 -180 560 -120 {lab=vpc}
N 560 -180 580 -180 {lab=vpc}
N 920 -400 920 -330 {lab=vdd}
N 920 -300 930 -300 {lab=vdd}
N 930 -400 930 -300 {lab=vdd}
N 880 -360 880 -300 {lab=vpg}
N 920 -270 920 -210 {lab=sa}
N 880 -240 880 -180 {lab=vpc}
N 920 -180 930 -180 {lab=vdd}
N 930 -300 930 -180 {lab=vdd}
N 1220 -400 1220 -330 {lab=vdd}
N 1220 -300 1230 -300 {lab=vdd}
N 1230 -400 1230 -300 {lab=vdd}
N 1180 -360 1180 -300 {lab=vpg}
N 1220 -270 1220 -210 {lab=sb}
N 1180 -240 1180 -180 {lab=vpc}
N 1220 -180 1230 -180 {lab=vdd}
N 1230 -300 1230 -180 {lab=vdd}
N 1520 -400 1520 -330 {lab=vdd}
N 1520 -300 1530 -300 {lab=vdd}
N 1530 -400 1530 -300 {lab=vdd}
N 1480 -360 1480 -300 {lab=vpg}
N 1520 -270 1520 -210 {lab=sc}
N 1480 -240 1480 -180 {lab=vpc}
N 1520 -180 1530 -180 {lab=vdd}
N 1530 -300 1530 -180 {lab=vdd}
N 1820 -400 1820 -330 {lab=vdd}
N 1820 -300 1830 -300 {lab=vdd}
N 1830 -400 1830 -300 {lab=vdd}
N 1780 -360 1780 -300 {lab=vpg}
N 1820 -270 1820 -210 {lab=si}
N 1780 -240 1780 -180 {lab=vpc}
N 1820 -180 1830 -180 {lab=vdd}
N 1830 -300 1830 -180 {lab=vdd}
N 920 90 920 120 {lab=ina}
N 920 -100 1000 -100 {lab=ina}
N 880 90 880 150 {lab=ina}
N 880 90 920 90 {lab=ina}
N 920 150 920 300 {lab=vss}
N 1220 -100 1220 10 {lab=inb}
N 1220 -100 1300 -100 {lab=inb}
N 1220 90 1220 120 {lab=q2}
N 1180 90 1180 150 {lab=q2}
N 1180 90 1220 90 {lab=q2}
N 1220 150 1220 300 {lab=vss}
N 1520 -150 1520 -100 {lab=top}
N 1520 -100 1600 -100 {lab=top}
N 1520 -20 1600 -20 {lab=bot}
N 1520 90 1520 120 {lab=q3}
N 1480 90 1480 150 {lab=q3}
N 1480 90 1520 90 {lab=q3}
N 1520 150 1520 300 {lab=vss}
N 1820 -150 1820 -100 {lab=ibias}
N 1820 -100 1900 -100 {lab=ibias}
N 10 -400 20 -400 {lab=vdd}
N -700 -400 10 -400 {lab=vdd}
N 20 -150 20 -120 {lab=vpg}
N 60 -360 100 -360 {lab=vpg}
N -450 300 20 300 {lab=vss}
N 20 300 30 300 {lab=vss}
N -700 60 -450 60 {lab=vdrv}
N -700 300 -450 300 {lab=vss}
N 20 -400 420 -400 {lab=vdd}
N 420 -400 430 -400 {lab=vdd}
N 100 -360 380 -360 {lab=vpg}
N 420 -270 420 -120 {lab=ncas}
N 60 -60 360 -60 {lab=ncas}
N 420 -30 420 0 {lab=nb}
N 460 60 520 60 {lab=nb}
N 30 300 410 300 {lab=vss}
N 410 300 420 300 {lab=vss}
N 420 300 620 300 {lab=vss}
N 620 300 630 300 {lab=vss}
N 430 -400 620 -400 {lab=vdd}
N 620 -400 630 -400 {lab=vdd}
N 620 -150 620 -120 {lab=vpc}
N 60 -240 560 -240 {lab=vpc}
N 560 -240 560 -180 {lab=vpc}
N 630 -400 920 -400 {lab=vdd}
N 920 -400 930 -400 {lab=vdd}
N 380 -360 880 -360 {lab=vpg}
N 560 -240 880 -240 {lab=vpc}
N 930 -400 1220 -400 {lab=vdd}
N 1220 -400 1230 -400 {lab=vdd}
N 880 -360 1180 -360 {lab=vpg}
N 880 -240 1180 -240 {lab=vpc}
N 1230 -400 1520 -400 {lab=vdd}
N 1520 -400 1530 -400 {lab=vdd}
N 1180 -360 1480 -360 {lab=vpg}
N 1180 -240 1480 -240 {lab=vpc}
N 1530 -400 1820 -400 {lab=vdd}
N 1820 -400 1830 -400 {lab=vdd}
N 1480 -360 1780 -360 {lab=vpg}
N 920 -150 920 -100 {lab=ina}
N 920 -100 920 90 {lab=ina}
N 630 300 920 300 {lab=vss}
N 1220 -150 1220 -100 {lab=inb}
N 1220 70 1220 90 {lab=q2}
N 920 300 1220 300 {lab=vss}
N 1220 300 1520 300 {lab=vss}
C {iopin.sym} -700 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 300 0 1 {name=p2 lab=vss}
C {opin.sym} 2100 -360 0 0 {name=p3 lab=vpg}
C {ipin.sym} -700 60 0 0 {name=p4 lab=vdrv}
C {opin.sym} 1000 -100 0 0 {name=p5 lab=ina}
C {opin.sym} 1300 -100 0 0 {name=p6 lab=inb}
C {opin.sym} 1600 -100 0 0 {name=p7 lab=top}
C {ipin.sym} 1600 -20 0 1 {name=p8 lab=bot}
C {opin.sym} 1900 -100 0 0 {name=p9 lab=ibias}
C {lab_wire.sym} 20 -225 0 1 {name=l1 sig_type=std_logic lab=sm}
C {lab_wire.sym} 920 -225 0 1 {name=l2 sig_type=std_logic lab=sa}
C {lab_wire.sym} 1220 -225 0 1 {name=l3 sig_type=std_logic lab=sb}
C {lab_wire.sym} 1520 -225 0 1 {name=l4 sig_type=std_logic lab=sc}
C {lab_wire.sym} 1820 -225 0 1 {name=l5 sig_type=std_logic lab=si}
C {lab_wire.sym} 300 -60 0 0 {name=l6 sig_type=std_logic lab=ncas}
C {lab_wire.sym} 500 0 0 0 {name=l7 sig_type=std_logic lab=nb}
C {lab_wire.sym} 1000 -240 0 0 {name=l8 sig_type=std_logic lab=vpc}
C {lab_wire.sym} 20 0 0 1 {name=l9 sig_type=std_logic lab=ndrv}
C {lab_wire.sym} -450 170 0 1 {name=l10 sig_type=std_logic lab=nz}
C {lab_wire.sym} 1220 100 0 1 {name=l11 sig_type=std_logic lab=q2}
C {lab_wire.sym} 1520 100 0 1 {name=l12 sig_type=std_logic lab=q3}
C {lab_pin.sym} 20 -60 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -60 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -300 0 1 {name=MPM l=3u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -180 0 1 {name=MCM l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 -60 0 1 {name=MNC l=2u w=12.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 60 0 0 {name=MND l=5u w=12.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -450 120 0 0 {name=CC model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -450 220 0 0 {name=RZ w=1u l=30.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MBP l=3u w=0.625u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -60 0 0 {name=MBN0 l=1u w=16u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 60 0 1 {name=MBN1 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 60 0 0 {name=MBN2 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -180 0 0 {name=MBD l=12u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MPA l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -180 0 0 {name=MCA l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MPB l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -180 0 0 {name=MCB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MPC l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -180 0 0 {name=MCC l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MPI l=3u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -180 0 0 {name=MCI l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 900 150 0 0 {name=Q1[3:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/rppd.sym} 1220 40 0 0 {name=R1 w=1u l=26.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 1200 150 0 0 {name=Q2[31:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/rppd.sym} 1520 40 0 0 {name=R2[5:0] w=1u l=26.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 10 0 1 {name=l15 sig_type=std_logic lab=bot,r2[4:0]}
C {lab_pin.sym} 1520 70 0 1 {name=l16 sig_type=std_logic lab=r2[4:0],q3}
C {sg13g2_pr/npn13G2.sym} 1500 150 0 0 {name=Q3[3:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
