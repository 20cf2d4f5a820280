doric-ref with enable left open, on a 1 us and on a 1 ms supply ramp
.include spice/doric_ref.spice
.include benches/fixture.spice
.param tstart=10u tfast=1u tslow=1m
* The 1 us supply ramp at -40 C needs the tolerances of the start-up benches
* (benches/startup_1us.sp).
.options method=gear reltol=1e-4 gmin=1e-15 chgtol=1e-16 abstol=1e-13

* FAST RAMP
vfast supply_fast 0 pwl(0 0 {tstart} 0 {tstart+tfast} {vdd})
rfast supply_fast vdd_fast 1
xfast vdd_fast 0 vref_fast open_fast trim0f trim1f trim2f trim3f trim4f gain0f gain1f gain2f gain3f gain4f doric_ref
xpins_fast vdd_fast 0 vref_fast tie_fast trim0f trim1f trim2f trim3f trim4f gain0f gain1f gain2f gain3f gain4f doric_pins code=16

* SLOW RAMP
vslow supply_slow 0 pwl(0 0 {tstart} 0 {tstart+tslow} {vdd})
rslow supply_slow vdd_slow 1
xslow vdd_slow 0 vref_slow open_slow trim0s trim1s trim2s trim3s trim4s gain0s gain1s gain2s gain3s gain4s doric_ref
xpins_slow vdd_slow 0 vref_slow tie_slow trim0s trim1s trim2s trim3s trim4s gain0s gain1s gain2s gain3s gain4s doric_pins code=16

.control
set wr_singlescale
set wr_vecnames
tran 0.5u 1.2m 0 0.5u
let idd_fast = -i(vfast)
let idd_slow = -i(vslow)
wrdata enable_open.txt v(vref_fast) idd_fast v(open_fast) v(vref_slow) idd_slow v(open_slow)
.endc
.end
