doric-ref enable input levels, enable ramped up and down at a steady supply
.include spice/doric_ref.spice
.include benches/fixture.spice
.param tstart=10u tramp=1u ton=100u tslope=1m
* The 1 us supply ramp at -40 C needs the tolerances of the start-up benches
* (benches/startup_1us.sp).
.options method=gear reltol=1e-4 gmin=1e-15 chgtol=1e-16 abstol=1e-13

vsupply supply 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable_tie trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* ENABLE
* Low from power-up, then up to vdd and back down, each over 1 ms, through
* the usual 1 kOhm.
venable_level level 0 pwl(0 0 {ton} 0 {ton+tslope} 1 {ton+2*tslope} 0)
benable enable_drive 0 v=v(vdd)*v(level)
renable enable_drive enable 1k

.control
set wr_singlescale
set wr_vecnames
tran 1u 2.15m 0 1u
wrdata enable_levels.txt v(vdd) v(enable) v(xdut.xopen.xstartup.enable_b) v(xdut.xopen.ready) v(xdut.xopen.vpg) v(vref)
.endc
.end
