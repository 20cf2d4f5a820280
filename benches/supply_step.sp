doric-ref supply step on a running macro, 2.7 to 3.6 V and back in 100 ns
.include spice/doric_ref.spice
.include benches/fixture.spice
.param tstart=10u tramp=10u tup=80u tdown=140u tedge=100n vlow=2.7 vhigh=3.6
* The start from zero supply needs the start-up benches' tolerances
* (benches/startup_1us.sp).
.options method=gear reltol=1e-4 gmin=1e-15 chgtol=1e-16 abstol=1e-13

vsupply supply 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vlow} {tup} {vlow} {tup+tedge} {vhigh}
+ {tdown} {vhigh} {tdown+tedge} {vlow})
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* STEP TIMES
vtup par_up 0 {tup}
vtdown par_down 0 {tdown}

.control
set wr_singlescale
set wr_vecnames
tran 0.05u 200u 0 0.1u
wrdata supply_step.txt v(vref) v(vdd) v(xdut.xopen.ready) v(enable) v(par_up) v(par_down)
.endc
.end
