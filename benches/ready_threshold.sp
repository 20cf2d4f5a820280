doric-ref ready threshold, supply up and down at 1 V/ms
.include spice/doric_ref.spice
.include benches/fixture.spice
.param tstart=10u tfast=1u vlow=1.8 vhigh=2.9 rate=1k
* The start from zero supply needs the start-up benches' tolerances
* (benches/startup_1us.sp).
.options method=gear reltol=1e-4 gmin=1e-15 chgtol=1e-16 abstol=1e-13

* SUPPLY
* A 1 us ramp to vlow, below either threshold, then up to vhigh and back to
* vlow at the same rate, so that both thresholds are read alike.
.param tup={tstart+tfast} ttop={tup+(vhigh-vlow)/rate} tdown={ttop+(vhigh-vlow)/rate}
vsupply supply 0 pwl(0 0 {tstart} 0 {tup} {vlow} {ttop} {vhigh} {tdown} {vlow} {tdown+50u} {vlow})
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* RAMP TIMES
vtup par_up 0 {tup}
vttop par_top 0 {ttop}

.control
set wr_singlescale
set wr_vecnames
tran 1u 2.26m 0 2u
wrdata threshold.txt v(vdd) v(xdut.xopen.ready) v(par_up) v(par_top)
.endc
.end
