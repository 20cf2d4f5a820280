doric-ref load step
.include spice/doric_ref.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* LOAD STEP
* 100 uA more drawn from vref, on top of the 30 uA of the 40 kOhm load, with
* 100 ns edges. It rises at 200 us and falls at 400 us.
iload vref 0 pwl(0 0 200u 0 200.1u 100u 400u 100u 400.1u 0)

.control
tran 0.05u 600u 0 0.2u
meas tran vref_light avg v(vref) from=180u to=200u
meas tran vref_heavy avg v(vref) from=380u to=400u
meas tran vref_dip min v(vref) from=200u to=250u
meas tran vref_bump max v(vref) from=400u to=450u
let recover_level = vref_heavy - 1m
meas tran t_recover when v(vref)=recover_level cross=last from=200u to=400u
let load_reg_mv_per_ma = (vref_light - vref_heavy) / 100u
let recover_us = (t_recover - 200u) * 1e6
let dip_mv = (vref_light - vref_dip) * 1e3
let bump_mv = (vref_bump - vref_light) * 1e3
echo "load_reg_mv_per_ma = $&load_reg_mv_per_ma"
echo "load_dip_mv = $&dip_mv"
echo "load_bump_mv = $&bump_mv"
echo "load_recover_us = $&recover_us"
set wr_singlescale
set wr_vecnames
wrdata load_step.txt v(vref)
.endc
.end
