* doric-ref bench fixture, hand-written

* ENABLE, TRIM AND GAIN PINS AND LOAD
* Enable, trim and gain pins follow the macro's own vdd through 1 kOhm, as a
* static CMOS driver on the same rail would. The bits are worked out from the
* code and gain parameters so that one alterparam moves all five.
.subckt doric_pins vdd vss vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 code=16 gain=16
renable vdd enable 1k
edrive0 drive0 vss vdd vss {code - 2*floor(code/2)}
edrive1 drive1 vss vdd vss {floor(code/2) - 2*floor(code/4)}
edrive2 drive2 vss vdd vss {floor(code/4) - 2*floor(code/8)}
edrive3 drive3 vss vdd vss {floor(code/8) - 2*floor(code/16)}
edrive4 drive4 vss vdd vss {floor(code/16) - 2*floor(code/32)}
rdrive0 drive0 trim0 1k
rdrive1 drive1 trim1 1k
rdrive2 drive2 trim2 1k
rdrive3 drive3 trim3 1k
rdrive4 drive4 trim4 1k
xgain_pins vdd vss gain0 gain1 gain2 gain3 gain4 gain_pins gain={gain}
cload vref vss 20p
rload vref vss 40k
.ends doric_pins

* GAIN PINS ALONE
* For benches of doric_gain outside the macro
.subckt gain_pins vdd vss gain0 gain1 gain2 gain3 gain4 gain=16
edrive0 drive0 vss vdd vss {gain - 2*floor(gain/2)}
edrive1 drive1 vss vdd vss {floor(gain/2) - 2*floor(gain/4)}
edrive2 drive2 vss vdd vss {floor(gain/4) - 2*floor(gain/8)}
edrive3 drive3 vss vdd vss {floor(gain/8) - 2*floor(gain/16)}
edrive4 drive4 vss vdd vss {floor(gain/16) - 2*floor(gain/32)}
rdrive0 drive0 gain0 1k
rdrive1 drive1 gain1 1k
rdrive2 drive2 gain2 1k
rdrive3 drive3 gain3 1k
rdrive4 drive4 gain4 1k
.ends gain_pins

* CORE BIAS OUTPUT FOR A BLOCK ALONE
* ibias comes through a copy of the core's ibias branch (5u/3u source under
* a 10u/1u cascode), so that it sees the core's output impedance. The master,
* at half that width, carries a PTAT 4.05 uA, which gives 8.1 uA at 27 C.
.subckt core_ibias_copy vdd ibias
bmaster vpg 0 i=4.05u*(temper + 273.15)/300.15
xmaster_source master vpg vdd vdd sg13_hv_pmos w=2.5u l=3u ng=1
xmaster_cascode vpg vpc master vdd sg13_hv_pmos w=5u l=1u ng=1
ibench_cascode vpc 0 0.5u
xcascode_diode vpc vpc vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xibias_source source vpg vdd vdd sg13_hv_pmos w=5u l=3u ng=1
xibias_cascode ibias vpc source vdd sg13_hv_pmos w=10u l=1u ng=1
.ends core_ibias_copy
