doric-ref operating point and temperature sweep at default tolerances, trim codes away from mid
.include spice/doric_ref.spice
.include benches/fixture.spice
.param code=4

vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code={code}

.control
* CODE 4
op
let vref_op_code4_v = v(vref)
let hold_op_code4_v = v(xdut.xopen.xstartup.hold)
print vref_op_code4_v hold_op_code4_v
dc temp -40 125 5
let vref_cold_code4_v = v(vref)[0]
let vref_sweep_min_code4_v = vecmin(v(vref))
print vref_cold_code4_v vref_sweep_min_code4_v

* CODE 28
alterparam code = 28
reset
op
let vref_op_code28_v = v(vref)
let hold_op_code28_v = v(xdut.xopen.xstartup.hold)
print vref_op_code28_v hold_op_code28_v
dc temp -40 125 5
let vref_cold_code28_v = v(vref)[0]
let vref_sweep_min_code28_v = vecmin(v(vref))
print vref_cold_code28_v vref_sweep_min_code28_v
.endc
.end
