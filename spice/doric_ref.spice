* doric-ref top level, hand-written

* MACRO
.subckt doric_ref vdd vss vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4
xopen vdd vss vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 fb fb vdrv vdrv doric_ref_open
.ends doric_ref

* BREAK POINTS
* The macro with its two loops opened for stability benches: buffer input
* inn apart from the divider tap fb, and the OTA output apart from the
* core's driver gate. doric_ref closes both.
.subckt doric_ref_open vdd vss vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 inn fb ota_out vdrv
* With enable low the start-up holds vpg at vdd, vdrv at vss and ready low.
xstartup vdd vss vpg ready enable vdrv doric_startup
xcore vdd vss vpg vdrv ina inb top bot ibias doric_core
xota vdd vss ina inb ota_out vpg doric_ota
xtrim vdd vss top bot tap trim0 trim1 trim2 trim3 trim4 doric_trim
* The buffer's output stage is held off until the start-up signals ready.
xbuffer vdd vss tap inn vref ibias ready doric_buffer
xgain vdd vss vref fb gain0 gain1 gain2 gain3 gain4 doric_gain
.ends doric_ref_open
