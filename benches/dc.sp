doric-ref output at mid code
.include spice/doric_ref.spice
.include benches/fixture.spice
.param code=16
.options method=gear reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code={code}

.control
op
let vref_v = v(vref)
let vtap_v = v(xdut.xopen.tap)
echo "vref_v = $&vref_v"
echo "vtap_v = $&vtap_v"
.endc
.end
