doric-ref output at mid code, one mismatch sample
.include header.sp
.include build/xschem/doric_startup.spice
.include build/xschem/doric_core.spice
.include build/xschem/doric_ota.spice
.include build/xschem/doric_trim.spice
.include build/xschem/doric_buffer.spice
.include build/xschem/doric_gain.spice
.include spice/doric_ref.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

.control
op
let vref_v = v(vref)
echo "vref_v = $&vref_v"
.endc
.end
