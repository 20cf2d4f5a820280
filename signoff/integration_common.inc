# Decks run as a chip-level deck would run the macro: ngspice's default
# tolerances and none of the start-up benches' options. Included by
# signoff/integration.toml (the drawn blocks) and
# signoff/integration_schematic.toml (every block's schematic).
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "doric-ref is an analog reference macro; these rows judge ngspice benches of its transistors"

[library]
cells = ["doric_startup", "doric_core", "doric_ota", "doric_trim", "doric_buffer", "doric_gain"]
schematic = "build/xschem/{cell}.spice"

[spice]
options = "method=gear reltol=1e-4"

# CORNERS
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold_33"
process = "ss"
vdd = 3.3
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"

# BENCHES
[[bench]]
name = "ramp_100ms"
deck = "benches/ramp_100ms.sp"
post = "python3 -m doric_ref.post settle"

[[bench]]
name = "ramp_100ms_direct"
deck = "benches/ramp_100ms_direct.sp"
post = "python3 -m doric_ref.post settle"

# ROWS
# The 100 ms ramp from zero supply at ss, -40 C is where ready's rise once
# stopped the run, with and without the supply's 1 Ohm.
[[spec]]
name = "started_ramp_100ms"
about = "Final output after a 100 ms supply ramp through 1 Ohm, at mid code"
figure = "ramp_100ms.vref_final_v"
min = 1.164
max = 1.236
unit = "V"
corners = ["ss_cold_33"]
reason = "the slow ramp stopped at ss, -40 C with the default tolerances"

[[spec]]
name = "peak_ramp_100ms"
about = "Highest output from zero supply on, 100 ms supply ramp through 1 Ohm"
figure = "ramp_100ms.vref_peak_v"
max = 1.32
unit = "V"
corners = ["ss_cold_33"]
reason = "the slow ramp stopped at ss, -40 C with the default tolerances"

[[spec]]
name = "started_ramp_100ms_direct"
about = "Final output after a 100 ms supply ramp with no supply resistance, at mid code"
figure = "ramp_100ms_direct.vref_final_v"
min = 1.164
max = 1.236
unit = "V"
corners = ["ss_cold_33"]
reason = "the slow ramp stopped at ss, -40 C with the default tolerances"

[[spec]]
name = "peak_ramp_100ms_direct"
about = "Highest output from zero supply on, 100 ms supply ramp with no supply resistance"
figure = "ramp_100ms_direct.vref_peak_v"
max = 1.32
unit = "V"
corners = ["ss_cold_33"]
reason = "the slow ramp stopped at ss, -40 C with the default tolerances"
