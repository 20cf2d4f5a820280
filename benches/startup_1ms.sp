doric-ref start-up, 1ms supply ramp
.include spice/doric_ref.spice
.include benches/fixture.spice
.param tstart=10u tramp=1m
* gmin below its 1e-12 default and chgtol below its 1e-14 default: with the
* defaults, the 1 us ramp at -40 C stops near 0.6 V of supply with a time step
* too small in a Q1 device; gmin alone cleared tt but not ss_cold at 3.6 V or
* ff_hot at 2.7 V, and the tighter charge tolerance cleared all three
* (doc/notes.rst, start-up at -40 C). Both only make the run more exact.
.options method=gear reltol=1e-4 gmin=1e-15 chgtol=1e-16

vsupply supply 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* RAMP PARAMETERS
* Read back by the settling script, so that it works from this run's own ramp.
vstart par_start 0 {tstart}
vramp par_ramp 0 {tramp}
vlevel par_vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
tran 1u 1.31m 0 1u
wrdata settle.txt v(vref) v(par_start) v(par_ramp) v(par_vdd)
.endc
.end
