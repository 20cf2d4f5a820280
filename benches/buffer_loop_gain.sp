doric-ref buffer loop gain in the macro, end gain codes
.include spice/doric_ref.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4 gmin=1e-15 noopiter
* noopiter: the operating point goes straight to gmin stepping. At -40 C the
* direct Newton iteration first spent about 95 s failing before the gmin
* stepping that found the point in 9 s; the point is the same to 6 uV
* (doc/notes.rst, CI time).

* gmin below its 1e-12 default: alone, at the default gmin, this deck fell
* back to a transient operating point at tt, -40 C, 3.6 V that left a macro
* held. It only makes the run more exact. Seeds of the designed cold state
* made the operating point fail at 125 C once the blocks were drawn, while
* the deck without seeds left a macro held at tt, -40 C, 3.3 V, so ready
* alone is seeded (doc/notes.rst).
.nodeset v(xmacro0.ready)={vdd} v(xmacro31.ready)={vdd}

vsupply supply 0 {vdd}
rsupply supply vdd 1

* END GAIN CODES
* As doric_ref connects it, with inn fed from the gain tree, whose path changes
* with the gain code. Each end code is a macro of its own: an operating point
* from scratch after reset at gain code 31 fell back to a transient one at tt,
* -40 C, 3.6 V and left the macro held.
xmacro0 vdd 0 vref_m0 enable_m0 z0 z1 z2 z3 z4 zg0 zg1 zg2 zg3 zg4 inn_m0 fb_m0 drv_m0 drv_m0 doric_ref_open
xpins_m0 vdd 0 vref_m0 enable_m0 z0 z1 z2 z3 z4 zg0 zg1 zg2 zg3 zg4 doric_pins code=16 gain=0
vprobe_m0 inn_m0 fb_m0 dc 0 ac 1
iinject_m0 0 fb_m0 dc 0 ac 0
xmacro31 vdd 0 vref_m31 enable_m31 t0 t1 t2 t3 t4 tg0 tg1 tg2 tg3 tg4 inn_m31 fb_m31 drv_m31 drv_m31 doric_ref_open
xpins_m31 vdd 0 vref_m31 enable_m31 t0 t1 t2 t3 t4 tg0 tg1 tg2 tg3 tg4 doric_pins code=16 gain=31
vprobe_m31 inn_m31 fb_m31 dc 0 ac 1
iinject_m31 0 fb_m31 dc 0 ac 0

* Middlebrook's double injection: a voltage run, then a current run.
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
wrdata macro_gain0_v.txt v(inn_m0) v(fb_m0)
wrdata macro_gain31_v.txt v(inn_m31) v(fb_m31)
alter vprobe_m0 acmag=0
alter vprobe_m31 acmag=0
alter iinject_m0 acmag=1
alter iinject_m31 acmag=1
ac dec 40 10k 1g
let probe_m0 = -i(vprobe_m0)
let probe_m31 = -i(vprobe_m31)
wrdata macro_gain0_i.txt probe_m0
wrdata macro_gain31_i.txt probe_m31
.endc
.end
