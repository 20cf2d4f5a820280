doric-ref trim ladder, every code
.include spice/doric_ref.spice
.include benches/fixture.spice
.param code=16
* gmin below its 1e-12 default: at ss MOS with bcs passives a gain code's
* operating point failed gmin and source stepping, and the transient one that
* replaced it had not settled (1.2196 V at gain code 10, 1.1906 V at 1e-15).
* It only makes the run more exact.
.options method=gear reltol=1e-4 gmin=1e-15
* ready seeded high. From scratch at tt, 27 C and 3.3 V the operating point
* failed at trim code 25 (time step too small at the core's Q2 units) and
* settled with ready low at gain code 0. A nodeset only seeds the Newton
* iteration; the start-up benches show the macro reaching this state.
.nodeset v(xdut.xopen.ready)={vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code={code}

.control
* print keeps ten digits where echo keeps six
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let vref_code = v(vref)
  print code vref_code >> ladder.txt
  let code = code + 1
end
.endc
.end
