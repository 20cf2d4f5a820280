# doric-ref

doric-ref is a trimmed 1.200 V bandgap reference macro for IHP SG13G2. It runs
from one 2.7 to 3.6 V rail over -40 to 125 C and drives 20 pF in parallel with
40 kOhm through a buffer whose indirect compensation keeps at least 40 dB of
supply rejection at 100 kHz. A 5-bit PTAT trim set from one reading at 27 C
and 3.3 V removes the PTAT-like part of the error, and a 5-bit gain trim set
from a second reading at 110 C removes the constant part as well. The
datasheet is doc/datasheet.rst. Every device is a kit device (sg13_hv MOS,
npn13G2, rppd, cap_cmim). An enable pin powers the macro down to a few tens
of nA. The bandgap core, its amplifier and the output buffer are drawn in
Magic, and every figure of the macro is taken with their extracted
netlists; the start-up, the trim ladder and the gain network are schematics
with estimated wire loads.

```
                             vdd
                              |
 enable --> doric_startup ----+-- vpg (PMOS gate line, pulled low until the core runs,
                |             |        held at vdd while enable is low)
                +-- vdrv held at vss while enable is low
      ready ------------------|-----------------------------> doric_buffer enable
                              |
 doric_core ------------------+-- vpg ------------> doric_ota (tail on vpg)
   ina, inb ---------------------------------------> doric_ota inp, inn
   vdrv <------------------------------------------- doric_ota out
   top, bot ---> doric_trim (31 rppd segments, 32 taps) -- tap --> doric_buffer inp
   ibias ------------------------------------------------------> doric_buffer ibias
                          doric_buffer out = vref --> doric_gain (divider, gain trim) -- fb --> doric_buffer inn
```

The core is a current-mode bandgap. Cascoded PMOS sources on vpg feed Q1
(4 npn13G2), R1 over Q2 (32 npn13G2) and branch C, which runs through the trim
ladder and R2 into Q3 (4 npn13G2). The OTA holds the tops of Q1 and of R1
equal through an NMOS driver into the diode-connected PMOS master, so the
branch current is VT ln 8 / R1. Branch C is set for equal tap voltage at -40
and 125 C (1.0436 V at code 16; R2 built from six R1 segments in the drawn
core gives 1.047 V), and the buffer amplifies the selected tap by
38/33 to 1.200 V through the divider in doric_gain. Trim code 16 is mid-span
and a higher code gives a higher output, in steps of 2.33 mV. doric_gain's
divider has a 32-tap fine section, selected by an NMOS tree on gain0 to
gain4, which moves the gain in steps of about 0.1 % over 3.1 %. Gain code 16
gives 38/33 and a higher code a higher output.

At power-up the buffer's output stage is held off, and vref held at 0 V,
until doric_startup asserts ready: the core's current runs and VDD is above
2.15 to 2.50 V, which leaves the buffer's input pair its headroom. The
output therefore never follows VDD up during a slow ramp.

With enable low, doric_startup holds vpg at vdd, so every current mirrored
from it stops, pulls the core driver's gate vdrv to vss, disconnects the
kick's pull-up and lifts hold, so that ready falls at once and vref is held
at 0 V. When enable rises the core starts as it does at power-up.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 2.7 to 3.6 V |
| vss | supply | ground |
| vref | output | 1.200 V, for up to 20 pF in parallel with 40 kOhm |
| enable | input | static CMOS on the vdd rail; high runs the macro, low powers it down |
| trim0 to trim4 | input | static CMOS PTAT trim code, trim4 the MSB, on the vdd rail |
| gain0 to gain4 | input | static CMOS gain trim code, gain4 the MSB, on the vdd rail |

xschem/doric_ref.sym is the macro's symbol, pinned as the subcircuit
doric_ref of spice/doric_ref.spice, for a schematic of the die.

## Results

Figures from `.ci/run` on a clean clone of commit 0bf6cc6, 2026-12-25, with
an empty HOME (21 min 8 s on 8 cores): `signoff run` on
signoff/doric_buffer.toml and on signoff/doric_ref.toml over tt, ss_cold and
ff_hot, -40/27/125 C and the supplies each row names, from their
build/signoff/NAME/spec/table.md. The buffer row of doric_buffer.toml is
from the extracted layout alone. The macro rows of doric_ref.toml simulate
the extracted buffer with the other blocks as schematics (xschem netlists
with estimated wire loads), which signoff prints as "on the schematic"; we
mark them "extracted buffer". Both verdicts were SIGNOFF PASS. The
datasheet, doc/datasheet.rst, gives the same figures with their typical
values.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| vref_typical: output at mid codes, tt, 3.3 V, 27 C | 1.188 to 1.212 V | 1.2018 V | tt | met, extracted buffer |
| vref_untrimmed: output at mid codes | 1.164 to 1.236 V | 1.2088 V (least 1.1949) | ss_cold, 125 C, 2.7 V | met, extracted buffer |
| trim_step: largest step between adjacent PTAT codes | at most 0.2 % | 0.1956 % | ff_hot, 27 C, 3.3 V | met, extracted buffer |
| trim_span: PTAT code 0 to code 31 | at least 5.4 % | 5.940 % | ss_cold, 27 C, 3.3 V | met, extracted buffer |
| trimmed_error: error after the one-temperature trim, over supply and temperature | at most 1.5 % | 0.620 % | ss_cold, sample 5 of 20 | met, extracted buffer |
| untrimmed_sigma (stretch) | at most 0.5 % | 0.837 % | ff_hot, 20 samples | missed, gates nothing |
| psrr_100k: output PSRR at 100 kHz | at least 40 dB | 57.7 dB | ss_cold, 125 C, 2.7 V | met, extracted buffer |
| psrr_3meg (stretch) | at least 25 dB | 10.0 dB | tt, 125 C, 2.7 V | missed, gates nothing |
| buffer_phase_margin (doric_buffer.toml): buffer alone, follower | at least 50 deg | 59.3 deg | ff_hot, 125 C, 2.7 V | met, extracted |
| buffer_phase_margin: follower, in the macro deck | at least 50 deg | 57.4 deg | ff_hot, 125 C, 2.7 V | met, extracted buffer |
| buffer_phase_margin_macro: as connected, through doric_gain, gain code 16 | at least 50 deg | 61.9 deg | ff_hot, 125 C, 2.7 V | met, extracted buffer |
| core_phase_margin: core loop through the OTA | at least 45 deg | 59.5 deg | ff_hot, 27 C, 2.7 V | met, extracted buffer |
| settle_ramp_1us: within 1 % after VDD passes 2.7 V | at most 50 us | 17.8 us | ss_cold, -40 C, 3.6 V | met, extracted buffer |
| settle_ramp_1ms | at most 50 us | 0 us (1) | every point | met, extracted buffer |
| supply_current: load included | at most 200 uA | 158.0 uA | tt | met, extracted buffer |
| output_noise: density at 10 kHz, .noise | at most 500 nV/rtHz | 293.9 nV/rtHz | tt | met, extracted buffer |
| model_agreement: model against transistors after trim | at most 1 mV | 0.042 mV | tt | met, model and extracted buffer |
| model_agreement_corners (own) | at most 1 mV | 0.042 mV | ff_hot | met, model and extracted buffer |
| two_temperature_error (own): error after the two-temperature trim | at most 0.5 % | 0.193 % | tt, sample 1 of 20 | met, extracted buffer |
| gain_step (own): largest step between adjacent gain codes | at most 0.15 % | 0.1036 % | ff_hot, 27 C, 3.3 V | met, extracted buffer |
| gain_span (own): gain code 0 to code 31 | at least 3.0 % | 3.104 % | ss_cold, 27 C, 3.3 V | met, extracted buffer |
| buffer_phase_margin_macro_gain0 and _gain31 (own) | at least 50 deg | 60.6 and 61.7 deg | ff_hot, 125 C, 2.7 V | met, extracted buffer |
| started_ramp_1us, started_ramp_1ms (own): final output | 1.164 to 1.236 V | 1.2088 V (least 1.1949) | ss_cold, 125 C, 3.6 V | met, extracted buffer |
| peak_ramp_1us (own): highest output from zero supply | at most 1.32 V | 1.255 V | ff_hot, 125 C, 2.7 V | met, extracted buffer |
| peak_ramp_1ms (own) | at most 1.32 V | 1.260 V | ff_hot, 125 C, 3.6 V | met, extracted buffer |
| saturation_margin (own): least vds less vdsat | at least 0.1 V | 0.107 V | ff_hot, 125 C, 2.7 V | met, extracted buffer |
| load_regulation (own): 100 uA load step | at most 1 mV/mA | 0.43 mV/mA | ff_hot, -40 C, 3.6 V | met, extracted buffer |
| load_step_dip (own): dip for 100 uA in 100 ns | at most 24 mV | 15.1 mV | ss_cold, 125 C, 2.7 V | met, extracted buffer |

(1) On the 1 ms ramp the output is already inside its 1 % band when VDD
passes 2.7 V, so the settling time is zero; the started_ramp rows check that
this band is around a started reference and not a hung one.

The drawn buffer passes DRC with no violation and LVS with 27 devices and 7
ports matched. It covers 20582 um2 (doric_buffer.area_um2, about 152 x
135 um), and its extracted wiring adds 1152 fF (doric_buffer.wiring_fF).
The three planted faults were caught: the divider with six upper units fails
vref_typical, the trim selector's last level with its gates swapped fails
trim_step (it moves the model's PTAT trim table), and the Via4 left out of
the capacitor's bottom plate fails LVS.

The rows marked own are the project's, in signoff/doric_ref.toml. The two
stretch rows are printed by signoff and gate nothing; they stand in
signoff/pending with their best figures after three recorded attempts each.
The whole run took longer than the 15 minutes that the plan aimed at,
because the trim and trim2 benches simulate 20 samples at each corner, each
with temperature sweeps at three supplies.

## Use

```
make          # netlists and layout, then vref, supply current and PSRR at 100 kHz at tt, 3.3 V, 27 C
make layout   # GDS and LEF of the buffer, the core and the OTA in build/layout/ (Magic)
make merged   # the extracted core and OTA with parallel fingers merged, as the benches simulate them
make check    # netlists, layout, pytest, signoff run on every configuration, and the pending list
```

`make check` is the project's test command, and `.ci/run` installs what it
needs and calls it. The design sweeps outside CI are `make core-tempco`,
`make npn-mismatch`, `make buffer-step`, `make buffer-hold`,
`make psrr-quiet-gates`, `make spread-families`, `make crossings` (each
block's shortest bench at the crossings of the specification's ranges, from
benches/crossings.toml) and `make ramp-100ms` (a 100 ms supply ramp at ss,
-40 C with ngspice's default tolerances, from benches/integration.toml),
whose last results are in doc/notes.rst.
`make trim-yield` predicts the trim yield of 1,000 parts a corner from the
model, `make model-parameters` refreshes doric_ref/parameters/tt.json from
the model bench at tt, `make plots` reruns the datasheet's benches at tt and
redraws its plots in doc/img/ (`python3 doc/img/plots.py
build/signoff/doric_ref/spec` draws them from a whole `signoff run`
instead), `make layout-png` redraws the layout picture from the built GDS,
and `make area` prints the drawn buffer's area from its signoff report
beside the estimates of the other cells.

The production trim reads vref at 3.3 V with both codes at 16. With one
reading at 27 C it returns the PTAT code and leaves the gain code at 16:

```
python3 -m doric_ref.trim 1.2034
```

With a second reading at 110 C it returns both codes, chosen against the
typical model for the least predicted error from -40 to 125 C:

```
python3 -m doric_ref.trim --hot 1.2012 --hot-temp 110 1.2034
```

Each prints the codes and the predicted error after trim. A reading beyond a
span but inside 1.10 to 1.30 V gives the end code with its predicted error. A
missing or garbled reading is refused, and so is one outside that window (an
open probe reading 0.000, or a reading in millivolts such as 1203), and a
second temperature outside -40 to 125 C or within 40 C of 27 C.

## Tools

The project needs ngspice (45), xschem (3.4), Magic (8.3), Netgen and
KLayout (0.30), the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy and
pytest (and matplotlib for `make plots` alone), and `signoff`, the sign-off command installed on the machine.
`signoff run signoff/doric_ref.toml` judges every row of the specification's
locked limits on the macro, and `signoff run` on signoff/doric_buffer.toml,
signoff/doric_core.toml and signoff/doric_ota.toml runs DRC, LVS, extraction
and the LEF check on each drawn block and judges its locked phase margin.
The last line of each is the verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in signoff/pending, which
`make check` prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics drawn by hand, the macro's symbol, and in gen/ the script that writes the regular trim ladder |
| spice/ | doric_ref.spice, the hand-written top level |
| benches/ | ngspice decks, one per bench, and the design sweeps |
| layout/ | doric_buffer.tcl, doric_core.tcl and doric_ota.tcl, the Magic scripts of the drawn blocks (each writes its GDS and LEF into build/layout/), and extract.toml, which `make merged` hands to `signoff extract` |
| doric_ref/ | trim.py (production trim), model.py (the model) with parameters/tt.json, the bench measurements, the command benches |
| tests/ | pytest, with inputs written here in cases/ and the planted faults in faults/ |
| signoff/ | doric_ref.toml, doric_buffer.toml, doric_core.toml, doric_ota.toml, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, img/ with the datasheet's plots and their scripts |
