doric-ref buffer loop gain, follower and macro connection
.include spice/doric_ref.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4 gmin=1e-15 noopiter
* noopiter: the operating point goes straight to gmin stepping. At -40 C the
* direct Newton iteration first spent about 95 s failing before the gmin
* stepping that found the point in 9 s; the point is the same to 6 uV
* (doc/notes.rst, CI time).

* Without a seed the operating point left a macro held at tt, -40 C, 2.7 V.
* Seeds of the whole designed cold state made it fail at 125 C once the
* blocks were drawn, and ready alone still failed at two of the 27 points,
* so ready and the gate line vpg are seeded, vpg at a mid value between its
* cold and hot states (doc/notes.rst). A nodeset only seeds the Newton
* iteration; the start-up benches show that the macro reaches this state by
* itself.
.nodeset v(xfollower.ready)={vdd} v(xmacro.ready)={vdd}
.nodeset v(xfollower.vpg)={vdd-1.1} v(xmacro.vpg)={vdd-1.1}

vsupply supply 0 {vdd}
rsupply supply vdd 1

* FOLLOWER
* The buffer's inn is fed from vref, as a plain follower.
xfollower vdd 0 vref_f enable_f f0 f1 f2 f3 f4 fg0 fg1 fg2 fg3 fg4 inn_f fb_f drv_f drv_f doric_ref_open
xpins_f vdd 0 vref_f enable_f f0 f1 f2 f3 f4 fg0 fg1 fg2 fg3 fg4 doric_pins code=16
vprobe_f inn_f vref_f dc 0 ac 1
iinject_f 0 vref_f dc 0 ac 0

* MACRO
* As doric_ref connects it, with inn fed from the gain tree. The end gain
* codes are in benches/buffer_loop_gain.sp.
xmacro vdd 0 vref_m enable_m m0 m1 m2 m3 m4 mg0 mg1 mg2 mg3 mg4 inn_m fb_m drv_m drv_m doric_ref_open
xpins_m vdd 0 vref_m enable_m m0 m1 m2 m3 m4 mg0 mg1 mg2 mg3 mg4 doric_pins code=16 gain=16
vprobe_m inn_m fb_m dc 0 ac 1
iinject_m 0 fb_m dc 0 ac 0

* END GAIN CODES
* The tree's path changes with the gain code. Each end code is a macro of its
* own: an operating point from scratch after reset at gain code 31 fell back to
* a transient one at tt, -40 C, 3.6 V and left the macro held.

* Middlebrook's double injection: a voltage run, then a current run.
.control
set wr_singlescale
set wr_vecnames
ac dec 40 10k 1g
wrdata follower_v.txt v(inn_f) v(vref_f)
wrdata macro_v.txt v(inn_m) v(fb_m)
alter vprobe_f acmag=0
alter vprobe_m acmag=0
alter iinject_f acmag=1
alter iinject_m acmag=1
ac dec 40 10k 1g
let probe_f = -i(vprobe_f)
let probe_m = -i(vprobe_m)
wrdata follower_i.txt probe_f
wrdata macro_i.txt probe_m
.endc
.end
