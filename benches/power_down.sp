doric-ref power-down and wake-up through enable
.include spice/doric_ref.spice
.include benches/fixture.spice
.param tstart=10u tramp=1u toff=100u ton=1.1m tpulse=1.2m twidth=1u
* The 1 us supply ramp at -40 C needs the tolerances of the start-up benches
* (benches/startup_1us.sp).
.options method=gear reltol=1e-4 gmin=1e-15 chgtol=1e-16 abstol=1e-13

vsupply supply 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable_tie trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* ENABLE
* A CMOS driver on the vdd rail, through 1 kOhm, with 5 ns edges: high from
* power-up, low for a millisecond from toff, then low again for 1 us at tpulse.
venable_level level 0 pwl(0 1 {toff} 1 {toff+5n} 0 {ton} 0 {ton+5n} 1
+ {tpulse} 1 {tpulse+5n} 0 {tpulse+twidth} 0 {tpulse+twidth+5n} 1)
benable enable_drive 0 v=v(vdd)*v(level)
renable enable_drive enable 1k

* EDGE TIMES
* Read back by the post script, so that it works from this run's own timing.
vtoff par_toff 0 {toff}
vton par_ton 0 {ton}
vtpulse par_tpulse 0 {tpulse}
vtwidth par_twidth 0 {twidth}

.control
set wr_singlescale
set wr_vecnames
tran 0.5u 1.3m 0 0.5u
let idd = -i(vsupply)
wrdata power_down.txt v(vref) idd v(par_toff) v(par_ton) v(par_tpulse) v(par_twidth) v(xdut.xopen.ready)
.endc
.end
