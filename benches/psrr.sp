doric-ref supply rejection
.include spice/doric_ref.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

* BUFFER ALONE
* The same buffer and divider from the same vdd, with a quiet input behind the
* tap's 45 kOhm, so that the buffer's own share is seen apart from the tap's.
vquiet quiet 0 1.042
rquiet quiet inp_alone 45k
xbias_alone vdd ibias_alone core_ibias_copy
xbuffer_alone vdd 0 inp_alone fb_alone vref_alone ibias_alone vdd doric_buffer
xgain_alone vdd 0 vref_alone fb_alone ag0 ag1 ag2 ag3 ag4 doric_gain
xgain_pins_alone vdd 0 ag0 ag1 ag2 ag3 ag4 gain_pins gain=16
cload_alone vref_alone 0 20p
rload_alone vref_alone 0 40k

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
wrdata psrr.txt v(vref) v(vdd) v(xdut.xopen.tap) v(vref_alone)
.endc
.end
