* pair, extracted
.subckt pair vdd vss inp inn out tail
X0 out inn tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X1 tail inn out tail sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X2 d1 inp tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 tail tail tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=0.19177n ps=0.89914m w=10u l=2u pre_layout=0
X4 out inn tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=3u pre_layout=0
X5 q q vss vss npn13G2 Nx=1 le=0.9u we=0.07u
X6 vss vss vss vss npn13g2 nx=1
X7 vss vss vss rppd l=26.2u w=1u
X8 top a vss rppd l=26.2u w=1u
C0 tail vdd 7.2743e-16
.ends pair
