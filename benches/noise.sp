doric-ref output noise
.include spice/doric_ref.spice
.include benches/fixture.spice
.options method=gear reltol=1e-4

vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 1
xdut vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_ref
xpins vdd 0 vref enable trim0 trim1 trim2 trim3 trim4 gain0 gain1 gain2 gain3 gain4 doric_pins code=16

.control
set wr_singlescale
set wr_vecnames
noise v(vref) vsupply dec 10 100 1meg 1
setplot noise1
wrdata noise.txt onoise_spectrum
setplot noise2
print all > noise_summary.txt
.endc
.end
