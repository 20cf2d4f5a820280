doric-ref supply current
.include spice/doric_ref.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* The supply ramps from zero, so that the idle current is read from a
* transient and never from an operating point that ngspice may have replaced.
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

.control
tran 0.1u 300u 0 0.5u
meas tran idd avg i(vsupply) from=250u to=300u
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
