doric_buffer alone in follower connection, loop gain
.include build/xschem/doric_gain.spice
.options method=gear reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 1

* INPUT
* The tap as the buffer sees it in the macro: 1.042 V behind the selector
* tree and the ladder, about 45 kOhm.
vtap tap_source 0 1.042
rtap tap_source inp 45k

* BIAS
* ibias comes through a copy of the core's ibias branch (5u/3u source under
* a 10u/1u cascode), so that it sees the core's output impedance. The master,
* at half that width, carries a PTAT 4.05 uA, which gives 8.1 uA at 27 C.
bmaster vpg_b 0 i=4.05u*(temper + 273.15)/300.15
xmaster_source master_s vpg_b vdd vdd sg13_hv_pmos w=2.5u l=3u ng=1
xmaster_cascode vpg_b vpc_b master_s vdd sg13_hv_pmos w=5u l=1u ng=1
ibench_cascode vpc_b 0 0.5u
xcascode_diode vpc_b vpc_b vdd vdd sg13_hv_pmos w=1u l=10u ng=1
xibias_source ibias_s vpg_b vdd vdd sg13_hv_pmos w=5u l=3u ng=1
xibias_cascode ibias vpc_b ibias_s vdd sg13_hv_pmos w=10u l=1u ng=1

* BUFFER IN FOLLOWER
* Loaded as in the macro: its feedback divider and 20 pF || 40 kOhm.
xbuffer vdd 0 inp inn out ibias vdd doric_buffer
xgain vdd 0 out fb doric_gain
cload out 0 20p
rload out 0 40k

* BREAK AT INN
vprobe inn out dc 0 ac 1
iinject 0 out dc 0 ac 0

* Middlebrook's double injection: a voltage run, then a current run.
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
wrdata follower_v.txt v(inn) v(out)
alter vprobe acmag=0
alter iinject acmag=1
ac dec 40 10k 1g
let probe = -i(vprobe)
wrdata follower_i.txt probe
.endc
.end
