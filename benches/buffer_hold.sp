doric_buffer held by enable through a supply ramp from 0 V, then released
.include header.sp
.include build/xschem/doric_buffer.spice
.include build/xschem/doric_gain.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4
.param ramp=1u slow=0

* SUPPLY
* Ramps from 0 V to the corner's supply.
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 1

* BIAS
* A resistor-fed PMOS mirror stands in for the core's PTAT source. It gives
* about 8 uA at 3.3 V and conducts from about 1 V of supply, as the core's
* sources do while the start-up pulls their gate line low.
xbias_diode bias_gate bias_gate vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
rbias bias_gate 0 240k
xbias_out ibias bias_gate vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1

* INPUT
* The tap sits at 1.042 V from the start, which unbalances the input pair
* the most while the output is held at 0 V.
vtap tap_source 0 1.042
rtap tap_source inp 45k

* ENABLE
* Follows vdd through 1 kOhm once released: at 20 us after the 1 us ramp,
* and as vdd passes 2.3 V on the 1 ms ramp. Smooth edges keep the time step.
* The hold counts as ended once enable passes 0.1 V.
benable enable_drive 0 v=v(vdd)*(slow*0.5*(1 + tanh((v(vdd) - 2.3)/0.01)) + (1 - slow)*0.5*(1 + tanh((time - 20u)/5n)))
renable enable_drive enable 1k

* BUFFER IN GAIN CONNECTION
xbuffer vdd 0 inp fb out ibias enable doric_buffer
xgain vdd 0 out fb gain0 gain1 gain2 gain3 gain4 doric_gain
xgain_pins vdd 0 gain0 gain1 gain2 gain3 gain4 gain_pins gain=16
cload out 0 20p
rload out 0 40k

.control
* 1 us ramp
tran 10n 60u uic
meas tran t_release when v(enable)=0.1 rise=1
meas tran fast_held_peak_v max v(out) from=0 to=$&t_release
meas tran fast_release_peak_v max v(out) from=$&t_release to=60u
meas tran fast_final_v avg v(out) from=55u to=60u
let band = 0.01*fast_final_v
let outside = (abs(v(out) - fast_final_v) gt band)*(time ge t_release)
let fast_settle_us = 1e6*(vecmax(time*outside) - t_release)
print fast_settle_us

* 1 ms ramp
alterparam ramp=1m
alterparam slow=1
reset
tran 100n 1.2m uic
meas tran t_release when v(enable)=0.1 rise=1
meas tran slow_held_peak_v max v(out) from=0 to=$&t_release
meas tran slow_release_peak_v max v(out) from=$&t_release to=1.2m
meas tran slow_final_v avg v(out) from=1.15m to=1.2m
let band = 0.01*slow_final_v
let outside = (abs(v(out) - slow_final_v) gt band)*(time ge t_release)
let slow_settle_us = 1e6*(vecmax(time*outside) - t_release)
print slow_settle_us
.endc
.end
