doric-ref gain ladder, every gain code at mid trim code
.include spice/doric_ref.spice
.include benches/fixture.spice
.param gain=16
* gmin below its 1e-12 default: at ss MOS with bcs passives a gain code's
* operating point failed gmin and source stepping, and the transient one that
* replaced it had not settled (1.2196 V at gain code 10, 1.1906 V at 1e-15).
* It only makes the run more exact.
.options method=gear reltol=1e-4 gmin=1e-15
* ready seeded high. From scratch at tt, 27 C and 3.3 V the operating point
* failed at trim code 25 (time step too small at the core's Q2 units) and
* settled with ready low at gain code 0. A nodeset only seeds the Newton
* iteration; the start-up benches show the macro reaching this state.
* With the core and the OTA drawn, a code's operating point at ss MOS with
* bcs passives, 27 C, fell back to the transient one again, so the gate line
* vpg is seeded too, at the loop decks' mid value (doc/notes.rst, Crossings).
.nodeset v(xdut.xopen.ready)={vdd} v(xdut.xopen.vpg)={vdd-1.1}

vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16 gain={gain}

.control
* print keeps ten digits where echo keeps six
let gain = 0
while gain < 32
  alterparam gain = $&gain
  reset
  op
  let vref_gain = v(vref)
  print gain vref_gain >> gain_ladder.txt
  let gain = gain + 1
end
.endc
.end
