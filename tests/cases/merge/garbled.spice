.subckt pair out inn tail
X0 out inn tail tail sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10q l=2u
.ends pair
