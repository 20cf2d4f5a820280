doric_buffer follower, 10 mV input step into 20 pF || 40 kOhm
.include header.sp
.include build/xschem/doric_buffer.spice
.include build/xschem/doric_gain.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* SUPPLY
vdd vdd 0 {vdd}

* BIAS
* A resistor-fed PMOS mirror stands in for the core's PTAT source. It gives
* about 8 uA at 3.3 V and 27 C, and it follows vdd rather than temperature.
xbias_diode bias_gate bias_gate vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
rbias bias_gate 0 240k
xbias_out bias_drain bias_gate vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
vbias_sense bias_drain ibias 0

* INPUT STEP
vstep step 0 pwl(0 1.042 2u 1.042 2.01u 1.052)
rsource step inp 1k

* BUFFER IN FOLLOWER
xbuffer vdd 0 inp out out ibias vdd doric_buffer
xgain vdd 0 out fb gain0 gain1 gain2 gain3 gain4 doric_gain
xgain_pins vdd 0 gain0 gain1 gain2 gain3 gain4 gain_pins gain=16
cload out 0 20p
rload out 0 40k

* TEMPERATURE READBACK
btemp temp_probe 0 v=temper

.control
tran 2n 12u 0 2n

meas tran supply_v find v(vdd) at=1u
meas tran temp_c find v(temp_probe) at=1u
meas tran ibias_ua find i(vbias_sense) at=1u
let ibias_ua = ibias_ua*1e6
meas tran out_before avg v(out) from=1.5u to=2u
meas tran out_final avg v(out) from=11u to=12u
meas tran out_peak max v(out) from=2u to=12u

let step_v = out_final - out_before
let band = 0.01*abs(step_v)
let error = (v(out) - out_final)*(time ge 2u)
let overshoot_pct = 100*(out_peak - out_final)/step_v
let outside = abs(error) gt band
let settle_us = 1e6*(vecmax(time*outside) - 2u)

* Ringing: the error leaves the 1 % band on both sides after the step.
let above = vecmax(error gt band)
let below = vecmax(error lt -band)
let rings = above*below

print supply_v temp_c ibias_ua
print step_v overshoot_pct settle_us rings
.endc
.end
