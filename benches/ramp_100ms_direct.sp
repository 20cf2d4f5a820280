doric-ref start-up, 100 ms supply ramp at default tolerances, no supply resistance
.include spice/doric_ref.spice
.include benches/fixture.spice
.param tstart=10u tramp=100m

vsupply vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* RAMP PARAMETERS
vstart par_start 0 {tstart}
vramp par_ramp 0 {tramp}
vlevel par_vdd 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
tran 10u 110m 0 10u
meas tran ready_vdd_v find v(vdd) when v(xdut.xopen.ready)=1 rise=1
wrdata settle.txt v(vref) v(par_start) v(par_ramp) v(par_vdd)
.endc
.end
