v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -2300 -880 0 0 0.4 0.4 {}
T {FIRST STAGE} -650 -880 0 0 0.4 0.4 {}
T {OUTPUT STAGE} 1100 -880 0 0 0.4 0.4 {}
T {HOLD} 2050 -880 0 0 0.4 0.4 {}
T {ibias diode, 1 uA a 2u finger
as in every NMOS mirror, 12u long
for flicker and offset in the sinks} -2175 -150 0 0 0.2 0.2 {}
T {3 uA into the pbias diode} -1775 -150 0 0 0.2 0.2 {}
T {pbias diode, 2u fingers
like the tail} -1775 -670 0 0 0.2 0.2 {}
T {3 uA into the ncasc stack} -1375 -670 0 0 0.2 0.2 {}
T {NMOS cascode replica
at its current density} -1375 -330 0 0 0.2 0.2 {}
T {in triode, keeps the sinks
0.18 V or more above saturation} -1375 -150 0 0 0.2 0.2 {}
T {3 uA out of the pcasc stack} -975 -150 0 0 0.2 0.2 {}
T {PMOS cascode replica
at its current density} -975 -530 0 0 0.2 0.2 {}
T {in triode, sets the loads 0.1 V
or more above saturation at
ss cold, and the cascodes as
much at ff hot} -975 -670 0 0 0.2 0.2 {}
T {tail 10 uA} -525 -670 0 0 0.2 0.2 {}
T {MI1, MI2: 5 uA each in weak
inversion, so the tail keeps
its headroom at 1.04 V in} -175 -390 0 0 0.2 0.2 {}
T {ML1, ML2: loads 15 uA, area for
offset and flicker, small enough
to hold the mirror pole near 20 MHz} 745 -670 0 0 0.2 0.2 {}
T {MP1, MP2: PMOS cascodes 15 uA,
wide for a low saturation voltage} 745 -530 0 0 0.2 0.2 {}
T {MC1, MC2: 15 uA, gm over three
times the input device, so the
inner loop at the compensation
node stays damped} 745 -330 0 0 0.2 0.2 {}
T {MS1, MS2: folding sinks 20 uA,
long for flicker and offset} 745 -150 0 0 0.2 0.2 {}
T {Cc 3.0 pF into the cascode
source, no Miller cap on stage1} 1110 -240 0 0 0.2 0.2 {}
T {off when released. When held,
it pulls stage1 to vdd against
the whole folding current from
1 V of supply up} 1245 -670 0 0 0.2 0.2 {}
T {about 56 uA with the load,
narrow so that its Vsg leaves
room for load and cascode
at ff hot} 1745 -670 0 0 0.2 0.2 {}
T {output sink 20 uA} 1745 -150 0 0 0.2 0.2 {}
T {off when released. When held,
it keeps vref near 0 V under
a light load} 2195 -150 0 0 0.2 0.2 {}
T {enable inverter,
off when released} 2680 -510 0 0 0.2 0.2 {}
T {in triode at zero current
when released} 2680 -310 0 0 0.2 0.2 {}
N 2580 -760 2700 -760 {lab=vdd}
N 2580 -40 2700 -40 {lab=vss}
N -2360 -200 -2280 -200 {lab=ibias}
N -2280 -200 -2280 -170 {lab=ibias}
N -2360 -200 -2360 -80 {lab=ibias}
N 520 -80 1580 -80 {lab=ibias}
N -2320 -140 -2320 -80 {lab=ibias}
N -1920 -140 -1920 -80 {lab=ibias}
N -1120 -140 -1120 -80 {lab=ibias}
N 520 -140 520 -80 {lab=ibias}
N 520 -140 580 -140 {lab=ibias}
N 1580 -140 1580 -80 {lab=ibias}
N -2280 -110 -2280 -40 {lab=vss}
N -2280 -140 -2270 -140 {lab=vss}
N -2270 -140 -2270 -40 {lab=vss}
N -1880 -110 -1880 -40 {lab=vss}
N -1880 -140 -1870 -140 {lab=vss}
N -1870 -140 -1870 -40 {lab=vss}
N -1480 -110 -1480 -40 {lab=vss}
N -1480 -140 -1470 -140 {lab=vss}
N -1470 -140 -1470 -40 {lab=vss}
N -1080 -110 -1080 -40 {lab=vss}
N -1080 -140 -1070 -140 {lab=vss}
N -1070 -140 -1070 -40 {lab=vss}
N 420 -110 420 -40 {lab=vss}
N 410 -140 420 -140 {lab=vss}
N 410 -140 410 -40 {lab=vss}
N 620 -110 620 -40 {lab=vss}
N 620 -140 630 -140 {lab=vss}
N 630 -140 630 -40 {lab=vss}
N 1620 -110 1620 -40 {lab=vss}
N 1620 -140 1630 -140 {lab=vss}
N 1630 -140 1630 -40 {lab=vss}
N -1880 -760 -1880 -690 {lab=vdd}
N -1880 -660 -1870 -660 {lab=vdd}
N -1870 -760 -1870 -660 {lab=vdd}
N -1480 -760 -1480 -690 {lab=vdd}
N -1480 -660 -1470 -660 {lab=vdd}
N -1470 -760 -1470 -660 {lab=vdd}
N -1080 -760 -1080 -690 {lab=vdd}
N -1080 -660 -1070 -660 {lab=vdd}
N -1070 -760 -1070 -660 {lab=vdd}
N -1080 -520 -1070 -520 {lab=vdd}
N -1070 -660 -1070 -520 {lab=vdd}
N -630 -760 -630 -690 {lab=vdd}
N -630 -660 -620 -660 {lab=vdd}
N -620 -760 -620 -660 {lab=vdd}
N 420 -760 420 -690 {lab=vdd}
N 410 -660 420 -660 {lab=vdd}
N 410 -760 410 -660 {lab=vdd}
N 410 -520 420 -520 {lab=vdd}
N 410 -660 410 -520 {lab=vdd}
N 620 -760 620 -690 {lab=vdd}
N 620 -660 630 -660 {lab=vdd}
N 630 -760 630 -660 {lab=vdd}
N 620 -520 630 -520 {lab=vdd}
N 630 -660 630 -520 {lab=vdd}
N 1120 -760 1120 -690 {lab=vdd}
N 1120 -660 1130 -660 {lab=vdd}
N 1130 -760 1130 -660 {lab=vdd}
N 1620 -760 1620 -690 {lab=vdd}
N 1620 -660 1630 -660 {lab=vdd}
N 1630 -760 1630 -660 {lab=vdd}
N -1520 -600 -670 -600 {lab=pbias}
N -1920 -660 -1920 -600 {lab=pbias}
N -1520 -660 -1520 -600 {lab=pbias}
N -670 -660 -670 -600 {lab=pbias}
N -1880 -630 -1880 -600 {lab=pbias}
N -1880 -600 -1880 -170 {lab=pbias}
N -1480 -350 -1480 -330 {lab=ncasc}
N -1540 -350 -1480 -350 {lab=ncasc}
N -1540 -350 -1540 -250 {lab=ncasc}
N -1520 -250 520 -250 {lab=ncasc}
N -1520 -300 -1520 -250 {lab=ncasc}
N -1520 -250 -1520 -140 {lab=ncasc}
N 520 -300 520 -250 {lab=ncasc}
N 520 -300 580 -300 {lab=ncasc}
N -1480 -270 -1480 -170 {lab=ncasc_low}
N -1080 -465 520 -465 {lab=pcasc}
N -1120 -660 -1120 -465 {lab=pcasc}
N -1080 -490 -1080 -465 {lab=pcasc}
N -1080 -465 -1080 -170 {lab=pcasc}
N 520 -520 520 -465 {lab=pcasc}
N 520 -520 580 -520 {lab=pcasc}
N -1080 -630 -1080 -550 {lab=pcasc_high}
N -630 -430 -630 -410 {lab=tail}
N -270 -430 -260 -430 {lab=tail}
N -280 -430 -280 -410 {lab=tail}
N -630 -380 -620 -380 {lab=tail}
N -620 -430 -620 -380 {lab=tail}
N -280 -380 -270 -380 {lab=tail}
N -270 -430 -270 -380 {lab=tail}
N -800 -380 -670 -380 {lab=inp}
N -340 -380 -320 -380 {lab=inn}
N -340 -380 -340 -300 {lab=inn}
N -800 -300 -340 -300 {lab=inn}
N -630 -350 -630 -190 {lab=fold_inp}
N -630 -190 620 -190 {lab=fold_inp}
N -280 -350 -280 -220 {lab=fold_inn}
N -280 -220 420 -220 {lab=fold_inn}
N 420 -220 420 -170 {lab=fold_inn}
N 620 -190 620 -170 {lab=fold_inp}
N 420 -630 420 -550 {lab=load_inn}
N 620 -630 620 -550 {lab=load_inp}
N 420 -410 420 -330 {lab=mirror}
N 420 -410 500 -410 {lab=mirror}
N 500 -660 500 -410 {lab=mirror}
N 500 -660 580 -660 {lab=mirror}
N 620 -410 620 -330 {lab=stage1}
N 1120 -410 1540 -410 {lab=stage1}
N 1540 -660 1540 -410 {lab=stage1}
N 1540 -660 1580 -660 {lab=stage1}
N 1120 -630 1120 -410 {lab=stage1}
N 1620 -380 1620 -170 {lab=out}
N 1000 -380 1620 -380 {lab=out}
N 2070 -380 2150 -380 {lab=out}
N 1000 -380 1000 -260 {lab=out}
N 620 -200 1000 -200 {lab=fold_inp}
N 2580 -760 2580 -530 {lab=vdd}
N 2570 -500 2580 -500 {lab=vdd}
N 2570 -760 2570 -500 {lab=vdd}
N 2580 -420 2580 -330 {lab=hold}
N 2580 -270 2580 -40 {lab=vss}
N 2570 -300 2580 -300 {lab=vss}
N 2570 -300 2570 -40 {lab=vss}
N 2620 -500 2640 -500 {lab=enable}
N 2640 -400 2640 -300 {lab=enable}
N 2620 -300 2640 -300 {lab=enable}
N 2640 -400 2950 -400 {lab=enable}
N 2640 -720 2640 -500 {lab=enable}
N 1080 -720 2640 -720 {lab=enable}
N 1080 -720 1080 -660 {lab=enable}
N 2500 -420 2580 -420 {lab=hold}
N 2500 -420 2500 -220 {lab=hold}
N 2010 -220 2500 -220 {lab=hold}
N 2010 -220 2010 -140 {lab=hold}
N 2010 -140 2030 -140 {lab=hold}
N 2070 -380 2070 -170 {lab=out}
N 2070 -110 2070 -40 {lab=vss}
N 2070 -140 2080 -140 {lab=vss}
N 2080 -140 2080 -40 {lab=vss}
N -2500 -200 -2360 -200 {lab=ibias}
N -2360 -80 -2320 -80 {lab=ibias}
N -2320 -80 -1920 -80 {lab=ibias}
N -1920 -80 -1120 -80 {lab=ibias}
N 460 -140 520 -140 {lab=ibias}
N -1120 -80 520 -80 {lab=ibias}
N -2500 -40 -2280 -40 {lab=vss}
N -2280 -40 -2270 -40 {lab=vss}
N -2270 -40 -1880 -40 {lab=vss}
N -1880 -40 -1870 -40 {lab=vss}
N -1870 -40 -1480 -40 {lab=vss}
N -1480 -40 -1470 -40 {lab=vss}
N -1470 -40 -1080 -40 {lab=vss}
N -1080 -40 -1070 -40 {lab=vss}
N 410 -40 420 -40 {lab=vss}
N -1070 -40 410 -40 {lab=vss}
N 420 -40 620 -40 {lab=vss}
N 620 -40 630 -40 {lab=vss}
N 630 -40 1620 -40 {lab=vss}
N 1620 -40 1630 -40 {lab=vss}
N -2500 -760 -1880 -760 {lab=vdd}
N -1880 -760 -1870 -760 {lab=vdd}
N -1870 -760 -1480 -760 {lab=vdd}
N -1480 -760 -1470 -760 {lab=vdd}
N -1470 -760 -1080 -760 {lab=vdd}
N -1080 -760 -1070 -760 {lab=vdd}
N -1070 -760 -630 -760 {lab=vdd}
N -630 -760 -620 -760 {lab=vdd}
N 410 -760 420 -760 {lab=vdd}
N -620 -760 410 -760 {lab=vdd}
N 420 -760 620 -760 {lab=vdd}
N 620 -760 630 -760 {lab=vdd}
N 630 -760 1120 -760 {lab=vdd}
N 1120 -760 1130 -760 {lab=vdd}
N 1130 -760 1620 -760 {lab=vdd}
N 1620 -760 1630 -760 {lab=vdd}
N -1880 -600 -1520 -600 {lab=pbias}
N -1920 -600 -1880 -600 {lab=pbias}
N -1480 -630 -1480 -350 {lab=ncasc}
N -1540 -250 -1520 -250 {lab=ncasc}
N 460 -300 520 -300 {lab=ncasc}
N -1120 -465 -1080 -465 {lab=pcasc}
N 460 -520 520 -520 {lab=pcasc}
N -630 -630 -630 -430 {lab=tail}
N -620 -430 -280 -430 {lab=tail}
N -630 -430 -620 -430 {lab=tail}
N -280 -430 -270 -430 {lab=tail}
N 620 -200 620 -190 {lab=fold_inp}
N 420 -270 420 -220 {lab=fold_inn}
N 420 -490 420 -410 {lab=mirror}
N 460 -660 500 -660 {lab=mirror}
N 620 -490 620 -410 {lab=stage1}
N 620 -410 1120 -410 {lab=stage1}
N 1620 -630 1620 -380 {lab=out}
N 620 -270 620 -200 {lab=fold_inp}
N 2570 -760 2580 -760 {lab=vdd}
N 1630 -760 2570 -760 {lab=vdd}
N 2570 -40 2580 -40 {lab=vss}
N 2080 -40 2570 -40 {lab=vss}
N 2640 -500 2640 -400 {lab=enable}
N 2580 -470 2580 -420 {lab=hold}
N 1620 -380 2070 -380 {lab=out}
N 1630 -40 2070 -40 {lab=vss}
N 2070 -40 2080 -40 {lab=vss}
C {iopin.sym} -2500 -760 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2500 -40 0 1 {name=p2 lab=vss}
C {ipin.sym} -800 -380 0 0 {name=p3 lab=inp}
C {ipin.sym} -800 -300 0 0 {name=p4 lab=inn}
C {opin.sym} 2150 -380 0 0 {name=p5 lab=out}
C {ipin.sym} -2500 -200 0 0 {name=p6 lab=ibias}
C {ipin.sym} 2950 -400 0 1 {name=p7 lab=enable}
C {lab_wire.sym} -800 -600 0 0 {name=l1 sig_type=std_logic lab=pbias}
C {lab_wire.sym} -900 -465 0 0 {name=l2 sig_type=std_logic lab=pcasc}
C {lab_wire.sym} -1000 -250 0 0 {name=l3 sig_type=std_logic lab=ncasc}
C {lab_wire.sym} -1480 -215 0 1 {name=l4 sig_type=std_logic lab=ncasc_low}
C {lab_wire.sym} -1080 -575 0 1 {name=l5 sig_type=std_logic lab=pcasc_high}
C {lab_wire.sym} -450 -430 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_wire.sym} 0 -190 0 0 {name=l7 sig_type=std_logic lab=fold_inp}
C {lab_wire.sym} 0 -220 0 0 {name=l8 sig_type=std_logic lab=fold_inn}
C {lab_wire.sym} 420 -590 0 0 {name=l9 sig_type=std_logic lab=load_inn}
C {lab_wire.sym} 620 -590 0 1 {name=l10 sig_type=std_logic lab=load_inp}
C {lab_wire.sym} 420 -360 0 0 {name=l11 sig_type=std_logic lab=mirror}
C {lab_wire.sym} 800 -410 0 0 {name=l12 sig_type=std_logic lab=stage1}
C {lab_wire.sym} 2580 -440 0 1 {name=l13 sig_type=std_logic lab=hold}
C {lab_pin.sym} -1480 -300 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -300 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -2300 -140 0 0 {name=MB0 l=12u w=16u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1900 -140 0 0 {name=MB1 l=12u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1900 -660 0 0 {name=MB2 l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1500 -660 0 0 {name=MB3 l=2u w=6u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 -300 0 0 {name=MB4 l=1u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1500 -140 0 0 {name=MB5 l=8u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -1100 -140 0 0 {name=MB6 l=12u w=6u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -520 0 0 {name=MB7 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -1100 -660 0 0 {name=MB8 l=5.5u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -650 -660 0 0 {name=MT l=2u w=20u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -650 -380 0 0 {name=MI1 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -380 0 0 {name=MI2 l=2u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -140 0 0 {name=MS1 l=12u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -140 0 1 {name=MS2 l=12u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -300 0 0 {name=MC1 l=1u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 -300 0 1 {name=MC2 l=1u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -520 0 0 {name=MP1 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -520 0 1 {name=MP2 l=1u w=40u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -660 0 0 {name=ML1 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 -660 0 1 {name=ML2 l=3u w=30u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -660 0 0 {name=MO l=1u w=24u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -140 0 0 {name=MK l=12u w=40u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1000 -230 0 0 {name=CC model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -500 0 1 {name=MEP l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -300 0 1 {name=MEN l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -660 0 0 {name=MH1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 -140 0 0 {name=MH2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
