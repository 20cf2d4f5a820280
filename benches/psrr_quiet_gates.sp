doric-ref tap rejection with the selector gates on a quiet rail
.include header.sp
.include build/xschem/doric_startup.spice
.include build/xschem/doric_core.spice
.include build/xschem/doric_ota.spice
.include build/xschem/doric_trim.spice
.include build/xschem/doric_buffer.spice
.include build/xschem/doric_gain.spice
.include build/dev/doric_trim_quiet.spice
.include spice/doric_ref.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

* QUIET MACRO
* As doric_ref_open, but with the trim complements driven from their own
* rail, and the trim pins from sources that do not follow vdd.
.subckt doric_ref_quiet vdd vss vref enable trim0 trim1 trim2 trim3 trim4 vgate
xstartup vdd vss vpg ready enable vdrv doric_startup
xcore vdd vss vpg vdrv ina inb top bot ibias doric_core
xota vdd vss ina inb vdrv vpg doric_ota
xtrim vdd vss top bot tap trim0 trim1 trim2 trim3 trim4 vgate doric_trim_quiet
xbuffer vdd vss tap fb vref ibias ready doric_buffer
xgain vdd vss vref fb vss vss vss vss vgate doric_gain
.ends doric_ref_quiet

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1

* AS IN THE PSRR BENCH
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* QUIET GATES, CODE 16
vgate vgate 0 {vdd}
xquiet vdd 0 vref_q enable_q q0 q1 q2 q3 q4 vgate doric_ref_quiet
renable_q vdd enable_q 1k
rq0 q0 0 1k
rq1 q1 0 1k
rq2 q2 0 1k
rq3 q3 0 1k
rq4 q4 vgate 1k
cload_q vref_q 0 20p
rload_q vref_q 0 40k

.control
ac dec 20 1k 10meg
let tap = db(v(vdd)/v(xdut.xopen.tap))
let vref = db(v(vdd)/v(vref))
let tap_q = db(v(vdd)/v(xquiet.tap))
let vref_q = db(v(vdd)/v(vref_q))
let vpg = db(v(vdd)/(v(vdd) - v(xdut.xopen.vpg)))
meas ac tap_100k_db find tap at=100k
meas ac tap_quiet_100k_db find tap_q at=100k
meas ac tap_3meg_db find tap at=3meg
meas ac tap_quiet_3meg_db find tap_q at=3meg
meas ac vref_100k_db find vref at=100k
meas ac vref_quiet_100k_db find vref_q at=100k
meas ac vref_3meg_db find vref at=3meg
meas ac vref_quiet_3meg_db find vref_q at=3meg
meas ac vsg_master_3meg_db find vpg at=3meg
.endc
.end
