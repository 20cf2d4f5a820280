doric-ref core loop gain, broken at vdrv, with the core drawn
* The core comes extracted from signoff, the other blocks as schematics.
.include build/xschem/doric_startup.spice
.include build/xschem/doric_ota.spice
.include build/xschem/doric_trim.spice
.include build/xschem/doric_buffer.spice
.include build/xschem/doric_gain.spice
.include benches/core_loop.spice
.end
