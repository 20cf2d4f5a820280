.subckt garbled a b
XM1 a b vss vss sg13_hv_nmos w=2x l=1u ng=2 m=1
.ends
