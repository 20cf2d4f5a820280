v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 0 -300 0 -260 {}
L 4 0 260 0 300 {}
L 4 140 0 200 0 {}
L 4 -200 -200 -140 -200 {}
L 4 -200 -160 -140 -160 {}
L 4 -200 -120 -140 -120 {}
L 4 -200 -80 -140 -80 {}
L 4 -200 -40 -140 -40 {}
L 4 -200 0 -140 0 {}
L 4 -200 40 -140 40 {}
L 4 -200 80 -140 80 {}
L 4 -200 120 -140 120 {}
L 4 -200 160 -140 160 {}
L 4 -200 200 -140 200 {}
L 4 -140 -260 140 -260 {}
L 4 140 -260 140 260 {}
L 4 140 260 -140 260 {}
L 4 -140 260 -140 -260 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout sim_pinnumber=2}
B 5 197.5 -2.5 202.5 2.5 {name=vref dir=out sim_pinnumber=3}
B 5 -202.5 -202.5 -197.5 -197.5 {name=trim0 dir=in sim_pinnumber=5}
B 5 -202.5 -162.5 -197.5 -157.5 {name=trim1 dir=in sim_pinnumber=6}
B 5 -202.5 -122.5 -197.5 -117.5 {name=trim2 dir=in sim_pinnumber=7}
B 5 -202.5 -82.5 -197.5 -77.5 {name=trim3 dir=in sim_pinnumber=8}
B 5 -202.5 -42.5 -197.5 -37.5 {name=trim4 dir=in sim_pinnumber=9}
B 5 -202.5 -2.5 -197.5 2.5 {name=enable dir=in sim_pinnumber=4}
B 5 -202.5 37.5 -197.5 42.5 {name=gain0 dir=in sim_pinnumber=10}
B 5 -202.5 77.5 -197.5 82.5 {name=gain1 dir=in sim_pinnumber=11}
B 5 -202.5 117.5 -197.5 122.5 {name=gain2 dir=in sim_pinnumber=12}
B 5 -202.5 157.5 -197.5 162.5 {name=gain3 dir=in sim_pinnumber=13}
B 5 -202.5 197.5 -197.5 202.5 {name=gain4 dir=in sim_pinnumber=14}
T {vdd} 5 -250 0 0 0.2 0.2 {}
T {vss} 5 233 0 0 0.2 0.2 {}
T {vref} 130 -8 0 1 0.2 0.2 {}
T {trim0} -130 -208 0 0 0.2 0.2 {}
T {trim1} -130 -168 0 0 0.2 0.2 {}
T {trim2} -130 -128 0 0 0.2 0.2 {}
T {trim3} -130 -88 0 0 0.2 0.2 {}
T {trim4} -130 -48 0 0 0.2 0.2 {}
T {enable} -130 -8 0 0 0.2 0.2 {}
T {gain0} -130 32 0 0 0.2 0.2 {}
T {gain1} -130 72 0 0 0.2 0.2 {}
T {gain2} -130 112 0 0 0.2 0.2 {}
T {gain3} -130 152 0 0 0.2 0.2 {}
T {gain4} -130 192 0 0 0.2 0.2 {}
T {@symname} -45 -120 0 0 0.3 0.3 {}
T {1.200 V reference} -45 -90 0 0 0.2 0.2 {}
T {@name} 145 -280 0 0 0.2 0.2 {}
