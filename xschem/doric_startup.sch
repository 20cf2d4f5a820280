v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/doric_core_gen.py, not by hand} -400 -300 0 0 0.2 0.2 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -180 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -160 0 0 {name=p3 lab=vpg}
C {opin.sym} -400 -140 0 0 {name=p4 lab=ready}
T {In triode or off by design: MN2 (triode once the core runs), MK (off once the core runs), MRT and MRM (triode while ready), MH0 and MH1 (no current once ready), MHS, MIP and MIN (switches)} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MS l=4.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {W=0.5u L=4.8u: senses I0 / 16} 140 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vss}
T {W=1u L=10u: mirror input, long L} 140 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MN2 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l9 sig_type=std_logic lab=kick}
C {lab_pin.sym} 780 150 0 0 {name=l10 sig_type=std_logic lab=sense}
C {lab_pin.sym} 820 180 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l12 sig_type=std_logic lab=vss}
T {W=2u L=10u: twice the sense current} 940 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MU l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l15 sig_type=std_logic lab=kick}
C {lab_pin.sym} 820 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {W=0.5u L=200u: weak pull-up, about 0.2 uA} 940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 150 0 0 {name=MK l=80u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l17 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1580 150 0 0 {name=l18 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1620 180 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 150 0 1 {name=l20 sig_type=std_logic lab=vss}
T {W=0.5u L=80u: kick held under the master current} 1740 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 400 0 0 {name=MRG l=4.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l22 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 20 430 0 1 {name=l23 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 20 400 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {W=0.5u L=4.8u: I0 / 16 into MRQ} 140 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 550 0 0 {name=MRQ l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l25 sig_type=std_logic lab=vgr}
C {lab_pin.sym} -20 550 0 0 {name=l26 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 20 580 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l28 sig_type=std_logic lab=vss}
T {W=2u L=2u: diode, its Vgs falls with T} 140 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MRT l=3u w=0.625u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l30 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 820 430 0 1 {name=l31 sig_type=std_logic lab=rs}
C {lab_pin.sym} 820 400 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {W=0.625u L=3u: I0 / 8 at most, none before the core runs} 940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 550 0 0 {name=MRR l=13u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 520 0 1 {name=l33 sig_type=std_logic lab=rs}
C {lab_pin.sym} 780 550 0 0 {name=l34 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 820 580 0 1 {name=l35 sig_type=std_logic lab=rd}
C {lab_pin.sym} 820 550 0 1 {name=l36 sig_type=std_logic lab=rs}
T {W=1u L=13u: strong inversion, Vsg rises with T as the Vgs of MRQ falls} 940 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MRD l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l37 sig_type=std_logic lab=rd}
C {lab_pin.sym} 780 700 0 0 {name=l38 sig_type=std_logic lab=rd}
C {lab_pin.sym} 820 730 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 700 0 1 {name=l40 sig_type=std_logic lab=vss}
T {W=1u L=10u: mirror input} 940 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 700 0 0 {name=MRM l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 670 0 1 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1580 700 0 0 {name=l42 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1620 730 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 700 0 1 {name=l44 sig_type=std_logic lab=vss}
T {same as MRD} 1740 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 400 0 0 {name=MRP l=4.8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 400 0 0 {name=l46 sig_type=std_logic lab=vpg}
C {lab_pin.sym} 1620 430 0 1 {name=l47 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1620 400 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {same as MS: the replica must pass I0 / 16 to pull hold low} 1740 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 100 0 0 {name=MH0 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 100 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 130 0 1 {name=l51 sig_type=std_logic lab=hh0}
C {lab_pin.sym} 2420 100 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {W=0.5u L=200u: with MH1, 5 nA at 0.9 V and 125 C, more than the replica passes while the core current is a few nA} 2540 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 250 0 0 {name=MH1 l=200u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 220 0 1 {name=l53 sig_type=std_logic lab=hh0}
C {lab_pin.sym} 2380 250 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 280 0 1 {name=l55 sig_type=std_logic lab=hh1}
C {lab_pin.sym} 2420 250 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {same as MH0} 2540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 400 0 0 {name=MHS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=l57 sig_type=std_logic lab=hh1}
C {lab_pin.sym} 2380 400 0 0 {name=l58 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2420 430 0 1 {name=l59 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2420 400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {W=1u L=0.5u: drops MH0 and MH1 once ready, for hysteresis} 2540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 250 0 0 {name=CH model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 220 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3200 280 0 1 {name=l62 sig_type=std_logic lab=hold}
T {30u x 30u: 1.35 pF, so that a fast ramp lifts hold with vdd against the channel charge of MH0 and MH1} 3340 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 700 0 0 {name=CR model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 3200 670 0 1 {name=l63 sig_type=std_logic lab=ready}
C {lab_pin.sym} 3200 730 0 1 {name=l64 sig_type=std_logic lab=vss}
T {10u x 10u: keeps ready low on a fast ramp against the drain of MIP} 3340 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3520 800 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l65 sig_type=std_logic lab=hold}
C {lab_pin.sym} 3520 830 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3640 800 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3640 770 0 1 {name=l67 sig_type=std_logic lab=vgr}
C {lab_pin.sym} 3640 830 0 1 {name=l68 sig_type=std_logic lab=vss}
T {wire loads} 3400 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 600 0 0 {name=MIP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l70 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2420 630 0 1 {name=l71 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2420 600 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {W=1u L=1u: weak, so that the inverter switches low} 2540 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 750 0 0 {name=MIN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 720 0 1 {name=l73 sig_type=std_logic lab=ready}
C {lab_pin.sym} 2380 750 0 0 {name=l74 sig_type=std_logic lab=hold}
C {lab_pin.sym} 2420 780 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 750 0 1 {name=l76 sig_type=std_logic lab=vss}
T {W=4u L=0.5u} 2540 740 0 0 0.2 0.2 {}
