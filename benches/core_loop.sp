doric-ref core loop gain, broken at vdrv
.include benches/core_loop.spice
.end
