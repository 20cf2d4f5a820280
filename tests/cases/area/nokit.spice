.subckt nokit a b
XM1 a b vss vss nokit_nmos w=2u l=1u ng=2 m=1
.ends
