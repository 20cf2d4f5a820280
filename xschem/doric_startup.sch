v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {POWER-DOWN} -1300 -620 0 0 0.4 0.4 {}
T {KICK} -20 -620 0 0 0.4 0.4 {}
T {SUPPLY DETECTOR} 1130 -620 0 0 0.4 0.4 {}
T {HOLD AND READY} 2230 -620 0 0 0.4 0.4 {}
T {In triode or off by design: MN2 (triode once the core runs), MK (off once the core runs), MRT and MRM (triode while ready),
MH0 and MH1 (triode), MIP and MIN (switches), MEP and MEN (enable inverter), MUE (switch), MPG, MHE, MDD and MKD (off while enabled)} -1300 -700 0 0 0.2 0.2 {}
T {W=0.5u L=4.8u:
senses I0 / 16} 145 -420 0 0 0.2 0.2 {}
T {W=1u L=10u: mirror
input, long L} -110 -10 0 1 0.2 0.2 {}
T {W=2u L=10u: twice
the sense current} 495 -20 0 0 0.2 0.2 {}
T {W=0.5u L=200u: weak
pull-up, about 0.2 uA} 395 -490 0 0 0.2 0.2 {}
T {CM 15u x 15u: holds hh0 near vdd against the
channel charge of MH0 and MH1, as CU does} 2250 -590 0 0 0.2 0.2 {}
T {15u x 15u: 0.34 pF holds pullup near vdd
against the channel charge of MU while
MUE is off, as CH does for hold} 120 -590 0 0 0.2 0.2 {}
T {W=0.5u L=0.5u: cuts MU off with
enable low, on the kick side, so
that MU's channel stays formed} 395 -360 0 0 0.2 0.2 {}
T {W=0.5u L=80u: kick held
under the master current} 845 -20 0 0 0.2 0.2 {}
T {W=0.5u L=4.8u:
I0 / 16 into MRQ} 1295 -420 0 0 0.2 0.2 {}
T {W=2u L=2u: diode,
its Vgs falls with T} 1185 60 0 0 0.2 0.2 {}
T {W=0.625u L=3u: I0 / 8
at most, none before
the core runs} 1645 -420 0 0 0.2 0.2 {}
T {W=1u L=13u: strong inversion,
Vsg rises with T as the
Vgs of MRQ falls} 1645 -300 0 0 0.2 0.2 {}
T {MRD, MRM: W=1u L=10u, mirror} 1545 60 0 0 0.2 0.2 {}
T {W=0.5u L=4.8u, as MS: the
replica must pass I0 / 16
to pull hold low} 1995 -420 0 0 0.2 0.2 {}
T {MH0, MH1: W=0.5u L=200u,
5 nA at 0.9 V and 125 C, more
than the replica passes while
the core current is a few nA.
Wired to hold for good: a switch
on ready formed a latch that
stopped cold simulations.
0.12 uA into MRM once ready} 2395 -440 0 0 0.2 0.2 {}
T {30u x 30u: 1.35 pF, so that a
fast ramp lifts hold with vdd
against the channel charge
of MH0 and MH1} 2770 -320 0 0 0.2 0.2 {}
T {W=1u L=1u: weak, so that
the inverter switches low} 3245 -265 0 0 0.2 0.2 {}
T {W=4u L=0.5u} 3245 -60 0 0 0.2 0.2 {}
T {10u x 10u: keeps ready low on
a fast ramp against the drain of MIP} 3570 -20 0 0 0.2 0.2 {}
T {Estimated wire loads until the cell is drawn} 3900 -20 0 0 0.2 0.2 {}
T {MEP W=1u, MEN W=0.5u, L=0.5u:
plain CMOS on vdd, drives
the gate of MU (100 um2)} -1155 -20 0 0 0.2 0.2 {}
T {W=0.5u L=0.5u: under
1 fF of overlap on vpg} -915 -440 0 0 0.2 0.2 {}
T {W=1u L=0.5u: lifts hold
against MRM and CH, so
ready falls at once} -735 -440 0 0 0.2 0.2 {}
T {W=1u L=1u: empties CC
and the driver's gate
in tens of ns} -915 -20 0 0 0.2 0.2 {}
T {W=0.5u L=1u: holds kick
low, so MK stays off} -735 -20 0 0 0.2 0.2 {}
N 3130 -500 3150 -500 {lab=vdd}
N -1400 -500 -1180 -500 {lab=vdd}
N -1180 -500 -1170 -500 {lab=vdd}
N -1170 -500 -940 -500 {lab=vdd}
N -940 -500 -930 -500 {lab=vdd}
N -930 -500 -760 -500 {lab=vdd}
N -760 -500 -750 -500 {lab=vdd}
N -750 -500 -300 -500 {lab=vdd}
N -1400 160 -1180 160 {lab=vss}
N -1180 160 -1170 160 {lab=vss}
N -1170 160 -940 160 {lab=vss}
N -940 160 -930 160 {lab=vss}
N -930 160 -760 160 {lab=vss}
N -760 160 -750 160 {lab=vss}
N -750 160 -300 160 {lab=vss}
N -1180 -500 -1180 -280 {lab=vdd}
N -1180 -250 -1170 -250 {lab=vdd}
N -1170 -500 -1170 -250 {lab=vdd}
N -1180 -220 -1180 -150 {lab=enable_b}
N -1180 -150 -1180 -80 {lab=enable_b}
N -1180 -20 -1180 160 {lab=vss}
N -1180 -50 -1170 -50 {lab=vss}
N -1170 -50 -1170 160 {lab=vss}
N -1400 -150 -1220 -150 {lab=enable}
N -1220 -250 -1220 -150 {lab=enable}
N -1220 -150 -1220 -50 {lab=enable}
N -1180 -150 -1000 -150 {lab=enable_b}
N -1000 -150 -820 -150 {lab=enable_b}
N -1000 -150 -1000 -50 {lab=enable_b}
N -1000 -50 -980 -50 {lab=enable_b}
N -820 -150 -820 -50 {lab=enable_b}
N -820 -50 -800 -50 {lab=enable_b}
N -940 -500 -940 -430 {lab=vdd}
N -940 -400 -930 -400 {lab=vdd}
N -930 -500 -930 -400 {lab=vdd}
N -940 -370 -940 -330 {lab=vpg}
N -760 -500 -760 -430 {lab=vdd}
N -760 -400 -750 -400 {lab=vdd}
N -750 -500 -750 -400 {lab=vdd}
N -760 -370 -760 -330 {lab=hold}
N -940 -80 -940 -120 {lab=vdrv}
N -940 -20 -940 160 {lab=vss}
N -940 -50 -930 -50 {lab=vss}
N -930 -50 -930 160 {lab=vss}
N -760 -80 -760 -120 {lab=kick}
N -760 -20 -760 160 {lab=vss}
N -760 -50 -750 -50 {lab=vss}
N -750 -50 -750 160 {lab=vss}
N 4050 160 4100 160 {lab=vss}
N 1480 -460 1830 -460 {lab=vpg}
N 20 -500 20 -430 {lab=vdd}
N 20 -400 30 -400 {lab=vdd}
N 30 -500 30 -400 {lab=vdd}
N -20 -460 -20 -400 {lab=vpg}
N 20 -60 20 -30 {lab=sense}
N 20 -60 200 -60 {lab=sense}
N 200 -60 200 0 {lab=sense}
N 200 0 330 0 {lab=sense}
N 10 0 20 0 {lab=vss}
N 10 0 10 160 {lab=vss}
N 20 30 20 160 {lab=vss}
N 370 0 380 0 {lab=vss}
N 380 0 380 160 {lab=vss}
N 370 30 370 160 {lab=vss}
N 370 -500 370 -450 {lab=vdd}
N 370 -420 380 -420 {lab=vdd}
N 370 -340 380 -340 {lab=vdd}
N 380 -500 380 -420 {lab=vdd}
N 380 -420 380 -340 {lab=vdd}
N 370 -390 370 -380 {lab=pullup}
N 370 -380 370 -370 {lab=pullup}
N 370 -150 370 -30 {lab=kick}
N 370 -150 660 -150 {lab=kick}
N 660 -150 660 0 {lab=kick}
N 660 0 680 0 {lab=kick}
N 720 -460 720 -30 {lab=vpg}
N 720 0 730 0 {lab=vss}
N 730 0 730 160 {lab=vss}
N 720 30 720 160 {lab=vss}
N 1170 -500 1170 -430 {lab=vdd}
N 1170 -400 1180 -400 {lab=vdd}
N 1180 -500 1180 -400 {lab=vdd}
N 1130 -460 1130 -400 {lab=vpg}
N 1170 -60 1170 -30 {lab=vgr}
N 1170 -60 1250 -60 {lab=vgr}
N 1250 -60 1250 0 {lab=vgr}
N 1210 0 1250 0 {lab=vgr}
N 1250 -280 1480 -280 {lab=vgr}
N 1160 0 1170 0 {lab=vss}
N 1160 0 1160 160 {lab=vss}
N 1170 30 1170 160 {lab=vss}
N 1520 -500 1520 -430 {lab=vdd}
N 1520 -400 1530 -400 {lab=vdd}
N 1530 -500 1530 -400 {lab=vdd}
N 1480 -460 1480 -400 {lab=vpg}
N 1520 -340 1520 -310 {lab=rs}
N 1520 -280 1530 -280 {lab=rs}
N 1530 -340 1530 -280 {lab=rs}
N 1520 -340 1530 -340 {lab=rs}
N 1520 -60 1520 -30 {lab=rd}
N 1520 -60 1620 -60 {lab=rd}
N 1620 -60 1620 0 {lab=rd}
N 1620 0 1830 0 {lab=rd}
N 1510 0 1520 0 {lab=vss}
N 1510 0 1510 160 {lab=vss}
N 1520 30 1520 160 {lab=vss}
N 1870 0 1880 0 {lab=vss}
N 1880 0 1880 160 {lab=vss}
N 1870 30 1870 160 {lab=vss}
N 1870 -500 1870 -430 {lab=vdd}
N 1870 -400 1880 -400 {lab=vdd}
N 1880 -500 1880 -400 {lab=vdd}
N 1830 -460 1830 -400 {lab=vpg}
N 1870 -150 1870 -30 {lab=hold}
N 2650 -150 3060 -150 {lab=hold}
N 2270 -500 2270 -450 {lab=vdd}
N 2270 -420 2280 -420 {lab=vdd}
N 2280 -500 2280 -420 {lab=vdd}
N 2270 -390 2270 -350 {lab=hh0}
N 2270 -320 2280 -320 {lab=vdd}
N 2280 -420 2280 -320 {lab=vdd}
N 2270 -290 2270 -150 {lab=hold}
N 2650 -500 2650 -330 {lab=vdd}
N 2650 -270 2650 -150 {lab=hold}
N 3120 -500 3120 -280 {lab=vdd}
N 3120 -250 3130 -250 {lab=vdd}
N 3130 -500 3130 -250 {lab=vdd}
N 3060 -250 3080 -250 {lab=hold}
N 3060 -150 3060 -50 {lab=hold}
N 3060 -50 3080 -50 {lab=hold}
N 3120 -150 3120 -80 {lab=ready}
N 3450 -150 3700 -150 {lab=ready}
N 3120 -20 3120 160 {lab=vss}
N 3120 -50 3130 -50 {lab=vss}
N 3130 -50 3130 160 {lab=vss}
N 3450 -150 3450 -30 {lab=ready}
N 3450 30 3450 160 {lab=vss}
N 3950 120 3950 160 {lab=vss}
N 4050 120 4050 160 {lab=vss}
N -300 -500 20 -500 {lab=vdd}
N 20 -500 30 -500 {lab=vdd}
N -300 -460 -20 -460 {lab=vpg}
N 20 -370 20 -60 {lab=sense}
N 60 0 200 0 {lab=sense}
N -300 160 10 160 {lab=vss}
N 10 160 20 160 {lab=vss}
N 370 160 380 160 {lab=vss}
N 20 160 370 160 {lab=vss}
N 30 -500 270 -500 {lab=vdd}
N 270 -500 370 -500 {lab=vdd}
N 270 -500 270 -470 {lab=vdd}
N 270 -410 270 -380 {lab=pullup}
N 270 -380 370 -380 {lab=pullup}
N 370 -500 380 -500 {lab=vdd}
N 370 -310 370 -150 {lab=kick}
N -20 -460 720 -460 {lab=vpg}
N 720 160 730 160 {lab=vss}
N 380 160 720 160 {lab=vss}
N 380 -500 1170 -500 {lab=vdd}
N 1170 -500 1180 -500 {lab=vdd}
N 720 -460 1130 -460 {lab=vpg}
N 1170 -370 1170 -60 {lab=vgr}
N 1250 -280 1250 -60 {lab=vgr}
N 730 160 1160 160 {lab=vss}
N 1160 160 1170 160 {lab=vss}
N 1180 -500 1520 -500 {lab=vdd}
N 1520 -500 1530 -500 {lab=vdd}
N 1130 -460 1480 -460 {lab=vpg}
N 1520 -370 1520 -340 {lab=rs}
N 1520 -250 1520 -60 {lab=rd}
N 1560 0 1620 0 {lab=rd}
N 1170 160 1510 160 {lab=vss}
N 1510 160 1520 160 {lab=vss}
N 1870 160 1880 160 {lab=vss}
N 1520 160 1870 160 {lab=vss}
N 1530 -500 1870 -500 {lab=vdd}
N 1870 -500 1880 -500 {lab=vdd}
N 1870 -370 1870 -150 {lab=hold}
N 3060 -250 3060 -150 {lab=hold}
N 1880 -500 2270 -500 {lab=vdd}
N 2270 -500 2280 -500 {lab=vdd}
N 1870 -150 2270 -150 {lab=hold}
N 2280 -500 2340 -500 {lab=vdd}
N 2340 -500 2650 -500 {lab=vdd}
N 2340 -500 2340 -470 {lab=vdd}
N 2270 -150 2650 -150 {lab=hold}
N 2650 -500 3120 -500 {lab=vdd}
N 3120 -500 3130 -500 {lab=vdd}
N 3120 -220 3120 -150 {lab=ready}
N 1880 160 3120 160 {lab=vss}
N 3120 160 3130 160 {lab=vss}
N 3120 -150 3450 -150 {lab=ready}
N 3130 160 3450 160 {lab=vss}
N 3450 160 3950 160 {lab=vss}
N 3950 160 4050 160 {lab=vss}
C {iopin.sym} -300 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 160 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -460 0 1 {name=p3 lab=vpg}
C {opin.sym} 3700 -150 0 0 {name=p4 lab=ready}
C {ipin.sym} -1400 -150 0 0 {name=p5 lab=enable}
C {iopin.sym} -300 -380 0 1 {name=p6 lab=vdrv}
C {lab_wire.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=sense}
C {lab_wire.sym} 520 -150 0 0 {name=l2 sig_type=std_logic lab=kick}
C {lab_wire.sym} 1400 -280 0 0 {name=l3 sig_type=std_logic lab=vgr}
C {lab_wire.sym} 1520 -355 0 1 {name=l4 sig_type=std_logic lab=rs}
C {lab_wire.sym} 1520 -150 0 1 {name=l5 sig_type=std_logic lab=rd}
C {lab_wire.sym} 2100 -150 0 0 {name=l6 sig_type=std_logic lab=hold}
C {lab_wire.sym} 2270 -370 0 1 {name=l7 sig_type=std_logic lab=hh0}
C {sg13g2_pr/cap_cmim.sym} 2340 -440 0 0 {name=CM model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 2340 -410 3 0 {name=l26 sig_type=std_logic lab=hh0}
C {lab_pin.sym} 330 -420 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 330 -340 0 0 {name=l22 sig_type=std_logic lab=enable_b}
C {lab_wire.sym} 320 -380 0 0 {name=l23 sig_type=std_logic lab=pullup}
C {sg13g2_pr/cap_cmim.sym} 270 -440 0 0 {name=CU model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -340 0 0 {name=MUE l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2230 -420 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2230 -320 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3950 60 0 0 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} 4050 60 0 0 {name=l14 sig_type=std_logic lab=vgr}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MS l=4.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 0 0 1 {name=MN1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 0 0 0 {name=MN2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 350 -420 0 0 {name=MU l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 0 0 0 {name=MK l=80u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -400 0 0 {name=MRG l=4.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1190 0 0 1 {name=MRQ l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MRT l=3u w=0.625u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -280 0 0 {name=MRR l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 0 0 1 {name=MRD l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1850 0 0 0 {name=MRM l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1850 -400 0 0 {name=MRP l=4.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -420 0 0 {name=MH0 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -320 0 0 {name=MH1 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2650 -300 0 0 {name=CH model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -250 0 0 {name=MIP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -50 0 0 {name=MIN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 3450 0 0 0 {name=CR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3950 90 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4050 90 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_wire.sym} -1100 -150 0 0 {name=l15 sig_type=std_logic lab=enable_b}
C {lab_pin.sym} -980 -400 0 0 {name=l16 sig_type=std_logic lab=enable}
C {lab_pin.sym} -800 -400 0 0 {name=l17 sig_type=std_logic lab=enable}
C {lab_pin.sym} -940 -330 0 1 {name=l18 sig_type=std_logic lab=vpg}
C {lab_pin.sym} -760 -330 0 1 {name=l19 sig_type=std_logic lab=hold}
C {lab_pin.sym} -940 -120 0 1 {name=l20 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} -760 -120 0 1 {name=l21 sig_type=std_logic lab=kick}
C {sg13g2_pr/sg13_hv_pmos.sym} -1200 -250 0 0 {name=MEP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1200 -50 0 0 {name=MEN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -960 -400 0 0 {name=MPG l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 -400 0 0 {name=MHE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -960 -50 0 0 {name=MDD l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -780 -50 0 0 {name=MKD l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
