v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/gen/doric_buffer_gen.py, not by hand} -400 -500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -320 0 0 {name=p5 lab=out}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=enable}
T {BIAS} -60 -180 0 0 0.4 0.4 {}
T {FIRST STAGE AND OUTPUT} -60 70 0 0 0.4 0.4 {}
T {HOLD} -60 680 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MB0 l=12u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {16u/12u: ibias diode, 1 uA per 2u finger like every NMOS mirror, L 12u for flicker and offset in the sinks} -60 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -100 0 0 {name=MB1 l=12u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -130 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 300 -100 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 340 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {6u/12u: 3 uA into the pbias diode} 260 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 -100 0 0 {name=MB2 l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 -70 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -100 0 0 {name=l10 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 660 -130 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {6u/2u: pbias diode, 2u fingers like the tail} 580 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 -100 0 0 {name=MB3 l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -70 0 1 {name=l13 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 940 -100 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 -130 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {6u/2u: 3 uA into the ncasc stack} 900 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 -100 0 0 {name=MB4 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l17 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1260 -100 0 0 {name=l18 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1300 -70 0 1 {name=l19 sig_type=std_logic lab=ncasc_low}
C {lab_pin.sym} 1300 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {12u/1u: NMOS cascode replica at its current density} 1220 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -100 0 0 {name=MB5 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l21 sig_type=std_logic lab=ncasc_low}
C {lab_pin.sym} 1580 -100 0 0 {name=l22 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1620 -70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1u/8u: in triode, keeps the sinks 0.18 V or more above saturation} 1540 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 -100 0 0 {name=MB6 l=12u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 -130 0 1 {name=l25 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 1900 -100 0 0 {name=l26 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1940 -70 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 -100 0 1 {name=l28 sig_type=std_logic lab=vss}
T {6u/12u: 3 uA out of the pcasc stack} 1860 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -100 0 0 {name=MB7 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -70 0 1 {name=l29 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 2220 -100 0 0 {name=l30 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 2260 -130 0 1 {name=l31 sig_type=std_logic lab=pcasc_high}
C {lab_pin.sym} 2260 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {8u/1u: PMOS cascode replica at its current density} 2180 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -100 0 0 {name=MB8 l=5.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2580 -70 0 1 {name=l33 sig_type=std_logic lab=pcasc_high}
C {lab_pin.sym} 2540 -100 0 0 {name=l34 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 2580 -130 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 -100 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {2.5u/5.5u: in triode, sets the loads 0.1 V or more above saturation at ss cold and leaves the cascodes as much at ff hot} 2500 -50 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 250 0 0 {name=MT l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l37 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 250 0 0 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 220 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {20u/2u: tail 10 uA} -60 300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 250 0 0 {name=MI1 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 280 0 1 {name=l41 sig_type=std_logic lab=fold_inp}
C {lab_pin.sym} 300 250 0 0 {name=l42 sig_type=std_logic lab=inp}
C {lab_pin.sym} 340 220 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 250 0 1 {name=l44 sig_type=std_logic lab=tail}
T {80u/2u: 5 uA in weak inversion, so the tail keeps its headroom at 1.04 V in} 260 300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 250 0 0 {name=MI2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 280 0 1 {name=l45 sig_type=std_logic lab=fold_inn}
C {lab_pin.sym} 620 250 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 660 220 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 250 0 1 {name=l48 sig_type=std_logic lab=tail}
T {80u/2u: 5 uA in weak inversion, so the tail keeps its headroom at 1.04 V in} 580 300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 250 0 0 {name=MS1 l=12u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 220 0 1 {name=l49 sig_type=std_logic lab=fold_inp}
C {lab_pin.sym} 940 250 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 980 280 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 250 0 1 {name=l52 sig_type=std_logic lab=vss}
T {40u/12u: folding sink 20 uA, long for flicker and offset} 900 300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1280 250 0 0 {name=MS2 l=12u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 220 0 1 {name=l53 sig_type=std_logic lab=fold_inn}
C {lab_pin.sym} 1260 250 0 0 {name=l54 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1300 280 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {40u/12u: folding sink 20 uA, long for flicker and offset} 1220 300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 250 0 0 {name=MC1 l=1u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 220 0 1 {name=l57 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1580 250 0 0 {name=l58 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1620 280 0 1 {name=l59 sig_type=std_logic lab=fold_inp}
C {lab_pin.sym} 1620 250 0 1 {name=l60 sig_type=std_logic lab=vss}
T {60u/1u: 15 uA, gm over three times the input device, so the inner loop at the compensation node stays damped} 1540 300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 250 0 0 {name=MC2 l=1u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 220 0 1 {name=l61 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1900 250 0 0 {name=l62 sig_type=std_logic lab=ncasc}
C {lab_pin.sym} 1940 280 0 1 {name=l63 sig_type=std_logic lab=fold_inn}
C {lab_pin.sym} 1940 250 0 1 {name=l64 sig_type=std_logic lab=vss}
T {60u/1u: 15 uA, matches MC1} 1860 300 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=MP1 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l65 sig_type=std_logic lab=stage1}
C {lab_pin.sym} -20 500 0 0 {name=l66 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 20 470 0 1 {name=l67 sig_type=std_logic lab=load_inp}
C {lab_pin.sym} 20 500 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {40u/1u: PMOS cascode 15 uA, wide for a low saturation voltage} -60 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 500 0 0 {name=MP2 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 340 530 0 1 {name=l69 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 300 500 0 0 {name=l70 sig_type=std_logic lab=pcasc}
C {lab_pin.sym} 340 470 0 1 {name=l71 sig_type=std_logic lab=load_inn}
C {lab_pin.sym} 340 500 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {40u/1u: PMOS cascode 15 uA, matches MP1} 260 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 500 0 0 {name=ML1 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 530 0 1 {name=l73 sig_type=std_logic lab=load_inp}
C {lab_pin.sym} 620 500 0 0 {name=l74 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 660 470 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 500 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {30u/3u: load 15 uA, area for offset and flicker, kept small enough to hold the mirror pole near 20 MHz} 580 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 500 0 0 {name=ML2 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 530 0 1 {name=l77 sig_type=std_logic lab=load_inn}
C {lab_pin.sym} 940 500 0 0 {name=l78 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 980 470 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 500 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {30u/3u: load 15 uA, matches ML1} 900 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 500 0 0 {name=MO l=1u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 530 0 1 {name=l81 sig_type=std_logic lab=out}
C {lab_pin.sym} 1260 500 0 0 {name=l82 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1300 470 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 500 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {24u/1u: about 56 uA with the load, narrow so that its Vsg leaves room for load and cascode at ff hot} 1220 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 500 0 0 {name=MK l=12u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 470 0 1 {name=l85 sig_type=std_logic lab=out}
C {lab_pin.sym} 1580 500 0 0 {name=l86 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1620 530 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l88 sig_type=std_logic lab=vss}
T {40u/12u: output sink 20 uA} 1540 550 0 0 0.12 0.12 {}
C {sg13g2_pr/cap_cmim.sym} 1920 500 0 0 {name=CC model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 470 0 1 {name=l89 sig_type=std_logic lab=out}
C {lab_pin.sym} 1920 530 0 1 {name=l90 sig_type=std_logic lab=fold_inp}
T {45u x 45u: Cc 3.0 pF into the cascode source, no Miller cap on stage1} 1860 550 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MEP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 780 0 1 {name=l91 sig_type=std_logic lab=hold}
C {lab_pin.sym} -20 750 0 0 {name=l92 sig_type=std_logic lab=enable}
C {lab_pin.sym} 20 720 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l94 sig_type=std_logic lab=vdd}
T {1u/1u: enable inverter, off when released} -60 800 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 750 0 0 {name=MEN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 340 720 0 1 {name=l95 sig_type=std_logic lab=hold}
C {lab_pin.sym} 300 750 0 0 {name=l96 sig_type=std_logic lab=enable}
C {lab_pin.sym} 340 780 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 750 0 1 {name=l98 sig_type=std_logic lab=vss}
T {1u/1u: enable inverter, in triode at zero current when released} 260 800 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 640 750 0 0 {name=MH1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 660 780 0 1 {name=l99 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 620 750 0 0 {name=l100 sig_type=std_logic lab=enable}
C {lab_pin.sym} 660 720 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 750 0 1 {name=l102 sig_type=std_logic lab=vdd}
T {8u/0.5u: off when released, and when held it pulls stage1 to vdd against the whole folding current from 1 V of supply up} 580 800 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 750 0 0 {name=MH2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 720 0 1 {name=l103 sig_type=std_logic lab=out}
C {lab_pin.sym} 940 750 0 0 {name=l104 sig_type=std_logic lab=hold}
C {lab_pin.sym} 980 780 0 1 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 750 0 1 {name=l106 sig_type=std_logic lab=vss}
T {2u/1u: off when released, and when held it keeps vref near 0 V under a light load} 900 800 0 0 0.12 0.12 {}
