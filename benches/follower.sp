doric_buffer alone in follower connection, loop gain
.include build/xschem/doric_gain.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 1

* INPUT
* The tap as the buffer sees it in the macro: 1.042 V behind the selector
* tree and the ladder, about 45 kOhm.
vtap tap_source 0 1.042
rtap tap_source inp 45k

* BIAS
xbias vdd ibias core_ibias_copy

* BUFFER IN FOLLOWER
* Loaded as in the macro: its feedback divider and 20 pF || 40 kOhm.
xbuffer vdd 0 inp inn out ibias vdd doric_buffer
xgain vdd 0 out fb gain0 gain1 gain2 gain3 gain4 doric_gain
xgain_pins vdd 0 gain0 gain1 gain2 gain3 gain4 gain_pins gain=16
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
