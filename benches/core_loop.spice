* Core loop broken at vdrv, Middlebrook's double injection, shared by the
* macro's deck and the decks of the drawn core and OTA
.include spice/doric_ref.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4 gmin=1e-15

* gmin below its 1e-12 default and the whole running state seeded: with
* ready and vpg alone seeded, the drawn core's deck at ff_hot, -40 C, 3.3 V
* fell back to a transient operating point, which the loop post refuses
* (doc/notes.rst). A nodeset only seeds the Newton iteration; the start-up
* benches show that the macro reaches this state by itself.
.nodeset v(xdut.ready)={vdd} v(xdut.vpg)={vdd-1.18} v(vdrv)=0.84 v(xdut.ibias)=0.94
.nodeset v(xdut.tap)=1.042 v(vref)=1.200 v(fb)=1.042 v(xdut.ina)=0.77 v(xdut.inb)=0.77


vsupply supply 0 {vdd}
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 fb fb ota_out vdrv doric_ref_open
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* BREAK AT VDRV
vprobe vdrv ota_out dc 0 ac 1
iinject 0 ota_out dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 100 1g
wrdata core_v.txt v(vdrv) v(ota_out)
alter vprobe acmag=0
alter iinject acmag=1
ac dec 40 100 1g
let probe = -i(vprobe)
wrdata core_i.txt probe
.endc
