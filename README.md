# doric-ref

doric-ref is a trimmed 1.200 V bandgap reference macro for IHP SG13G2. It runs
from one 2.7 to 3.6 V rail over -40 to 125 C and drives 20 pF in parallel with
40 kOhm through a buffer whose indirect compensation keeps at least 40 dB of
supply rejection at 100 kHz. A 5-bit PTAT trim set from one reading at 27 C
and 3.3 V removes the PTAT-like part of the error, and a 5-bit gain trim set
from a second reading at 110 C removes the constant part as well. The
datasheet is doc/datasheet.rst. Every device is a kit device (sg13_hv MOS,
npn13G2, rppd, cap_cmim). An enable pin powers the macro down: under 70 nA
20 us after it falls and a few nA after 1 ms. The bandgap core, its
amplifier and the output buffer are drawn in Magic, and every figure of the macro is taken with their extracted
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
1.1462 to 1.200 V through the divider in doric_gain. Trim code 16 is mid-span
and a higher code gives a higher output, in steps of 2.33 mV. doric_gain's
divider has a 32-tap fine section, selected by an NMOS tree on gain0 to
gain4, which moves the gain in steps of about 0.1 % over 3.1 %. Gain code 16
gives 1.1462, which centres vref at 1.2000 V at tt, 27 C and 3.3 V, and a
higher code gives a higher output.

At power-up the buffer's output stage is held off, and vref held at 0 V,
until doric_startup asserts ready: the core's current runs and VDD is above
2.03 to 2.56 V, which leaves the buffer's input pair its headroom. The
output therefore never follows VDD up during a slow ramp. Open items of
this start-up are listed in signoff/pending: ready has no hysteresis, a
fast supply step inside the range (2.7 to 3.6 V in 100 ns) can still
release the hold for about a microsecond, the release overshoots by up to
about 80 mV (under the 1.32 V peak row), and enable has no pull-down.

With enable low, doric_startup holds vpg at vdd, so every current mirrored
from it stops, pulls the core driver's gate vdrv to vss, disconnects the
kick's pull-up and lifts hold, so that ready falls at once and vref is held
at 0 V. When enable rises the core starts as it does at power-up.

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 2.7 to 3.6 V |
| vss | supply | ground |
| vref | output | 1.200 V, for up to 20 pF in parallel with 40 kOhm |
| enable | input | static CMOS on the vdd rail; high runs the macro, low powers it down; must be driven |
| trim0 to trim4 | input | static CMOS PTAT trim code, trim4 the MSB, on the vdd rail |
| gain0 to gain4 | input | static CMOS gain trim code, gain4 the MSB, on the vdd rail |

xschem/doric_ref.sym is the macro's symbol, pinned as the subcircuit
doric_ref of spice/doric_ref.spice, for a schematic of the die.

## Results

Figures from `.ci/run` on a clean clone of commit 1720ac2, 2026-12-26, with
an empty HOME: `signoff run` on signoff/doric_buffer.toml,
signoff/doric_core.toml, signoff/doric_ota.toml and signoff/doric_ref.toml
over tt, ss_cold and ff_hot, -40/27/125 C and the supplies each row names,
from their build/signoff/NAME/spec/table.md. The block rows are from each
block drawn and extracted, the other blocks as schematics. Every macro row
of doric_ref.toml simulates the extracted core, OTA and buffer (the core and
the OTA with parallel fingers merged and dummies dropped, `make merged`),
with the start-up, the trim ladder and the gain network as schematics;
signoff prints such rows as "on the schematic", and we mark them "extracted
core, OTA and buffer". doric_buffer, doric_core and doric_ota gave SIGNOFF
PASS. doric_ref did not pass: in that run five rows gave no value at one
condition each, because an operating point fell back to a transient one or
a transient stopped, and the start-up rows of revision 4 and the release
overshoot are missed. Each of these stands in signoff/pending with its
reason, and the list was completed after the run from its report.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| buffer_phase_margin (doric_buffer.toml): buffer alone, follower | at least 50 deg | 59.33 deg | ff_hot, 125 C, 2.7 V | met, extracted buffer |
| core_loop.pm_deg (doric_core.toml): core loop, core drawn | at least 45 deg | 69.74 deg | ff_hot, 125 C, 2.7 V | met, extracted core |
| ota_loop.pm_deg (doric_ota.toml): core loop, OTA drawn | at least 45 deg | 69.07 deg | ff_hot, 125 C, 2.7 V | met, extracted OTA |
| vref_typical | at least 1.188, at most 1.212 V | 1.2 V | tt | met, extracted core, OTA and buffer |
| vref_untrimmed | at least 1.164, at most 1.236 V | 1.2076 V | ss_cold temp=125 vdd=3.3 | met, extracted core, OTA and buffer |
| trim_step | at most 0.2 % |  % |  | not measured at one condition, in signoff/pending |
| trim_span | at least 5.4 % |  % |  | not measured at one condition, in signoff/pending |
| trimmed_error | at most 1.5 % | 0.5769 % | ss_cold sample 15 | met, extracted core, OTA and buffer |
| untrimmed_sigma | at most 0.005  | 0.0078769  | ff_hot, sigma/mean of 20 samples | missed (stretch), gates nothing |
| psrr_100k | at least 40 dB | 58.698 dB | ss_cold temp=125 vdd=2.7 | met, extracted core, OTA and buffer |
| psrr_3meg | at least 25 dB | 11.145 dB | ss_cold temp=125 vdd=2.7 | missed (stretch), gates nothing |
| buffer_phase_margin | at least 50 deg |  deg |  | not measured at one condition, in signoff/pending |
| buffer_phase_margin_macro | at least 50 deg |  deg |  | not measured at one condition, in signoff/pending |
| core_phase_margin | at least 45 deg | 67.987 deg | ff_hot temp=125 vdd=2.7 | met, extracted core, OTA and buffer |
| settle_ramp_1us | at most 50 us | 17.094 us | ss_cold temp=-40 vdd=3.6 | met, extracted core, OTA and buffer |
| settle_ramp_1ms | at most 50 us | 0 us | tt temp=-40 vdd=2.7 | met, extracted core, OTA and buffer |
| supply_current | at most 200 uA |  uA |  | not measured at one condition, in signoff/pending |
| output_noise | at most 500 nV/rtHz | 321.59 nV/rtHz | tt | met, extracted core, OTA and buffer |
| model_agreement | at most 1 mV | 0.0425 mV | tt | met, extracted core, OTA and buffer |
| model_agreement_corners | at most 1 mV | 0.0426 mV | ff_hot | met, extracted core, OTA and buffer |
| power_down_current_20us | at most 1000 nA | 67.384 nA | ff_hot temp=125 vdd=3.6 | met, extracted core, OTA and buffer |
| power_down_current_long | at most 1000 nA | 5.3756 nA | ff_hot temp=125 vdd=3.6 | met, extracted core, OTA and buffer |
| power_down_vref | at most 10 mV | 0.0044784 mV | ss_cold temp=125 vdd=2.7 | met, extracted core, OTA and buffer |
| wake_long | at most 50 us | 18.882 us | ss_cold temp=-40 vdd=3.6 | met, extracted core, OTA and buffer |
| wake_pulse | at most 50 us | 19.968 us | ss_cold temp=-40 vdd=3.6 | met, extracted core, OTA and buffer |
| wake_peak_long | at most 1.32 V | 1.247 V | ff_hot temp=125 vdd=2.7 | met, extracted core, OTA and buffer |
| wake_peak_pulse | at most 1.32 V | 1.2471 V | ff_hot temp=125 vdd=2.7 | met, extracted core, OTA and buffer |
| overshoot_ramp_1us | at most 12 mV | 52.634 mV | ff_hot temp=125 vdd=2.7 | missed, in signoff/pending |
| overshoot_ramp_1ms | at most 12 mV | 46.813 mV | ff_hot temp=125 vdd=3.6 | missed, in signoff/pending |
| overshoot_wake_long | at most 12 mV | 52.536 mV | ff_hot temp=125 vdd=2.7 | missed, in signoff/pending |
| overshoot_wake_pulse | at most 12 mV | 52.644 mV | ff_hot temp=125 vdd=2.7 | missed, in signoff/pending |
| gain_step | at most 0.15 % | 0.10339 % | ff_hot temp=27 vdd=3.3 | met, extracted core, OTA and buffer |
| gain_span | at least 3 % | 3.0977 % | ss_cold temp=27 vdd=3.3 | met, extracted core, OTA and buffer |
| started_ramp_1us | at least 1.164, at most 1.236 V | 1.2076 V | ss_cold temp=125 vdd=3.6 | met, extracted core, OTA and buffer |
| started_ramp_1ms | at least 1.164, at most 1.236 V | 1.2076 V | ss_cold temp=125 vdd=3.6 | met, extracted core, OTA and buffer |
| peak_ramp_1us | at most 1.32 V | 1.2471 V | ff_hot temp=125 vdd=2.7 | met, extracted core, OTA and buffer |
| peak_ramp_1ms | at most 1.32 V | 1.2413 V | ff_hot temp=125 vdd=3.6 | met, extracted core, OTA and buffer |
| two_temperature_error | at most 0.5 % | 0.1713 % | ff_hot sample 17 | met, extracted core, OTA and buffer |
| buffer_phase_margin_macro_gain0 | at least 50 deg | 60.898 deg | ff_hot temp=125 vdd=2.7 | met, extracted core, OTA and buffer |
| buffer_phase_margin_macro_gain31 | at least 50 deg | 61.977 deg | ff_hot temp=125 vdd=2.7 | met, extracted core, OTA and buffer |
| saturation_margin | at least 0.1 V | 0.1234 V | ss_cold temp=-40 vdd=2.7 | met, extracted core, OTA and buffer |
| load_regulation | at most 1 mV/mA | 0.43 mV/mA | ff_hot temp=-40 vdd=3.6 | met, extracted core, OTA and buffer |
| load_step_dip | at most 24 mV | 15.06 mV | ss_cold temp=125 vdd=2.7 | met, extracted core, OTA and buffer |
| supply_step_ready | at most 0.3 V | 3.4658 V | ff_hot temp=125 | missed, in signoff/pending |
| supply_step_vref_min | at least 1.08 V | 0.00068961 V | ff_hot temp=-40 | missed, in signoff/pending |
| supply_step_vref_max | at most 1.32 V | 1.302 V | ss_cold temp=125 | met, extracted core, OTA and buffer |
| supply_step_recovery_up | at most 20 us | 0.96647 us | tt temp=125 | met, extracted core, OTA and buffer |
| supply_step_recovery_down | at most 20 us | 0.35652 us | ss_cold temp=125 | met, extracted core, OTA and buffer |
| enable_pulldown_current | at most 100 nA | 0 nA | tt temp=-40 | met, extracted core, OTA and buffer |
| ready_rising_threshold | at most 2.6 V | 2.4308 V | ss_cold temp=125 | met, extracted core, OTA and buffer |
| ready_hysteresis | at least 50, at most 200 mV | 61.614 mV | ff_hot temp=125 | met, extracted core, OTA and buffer |
| enable_open_current_1us | at most 1000 nA | 73292 nA | ss_cold | missed, in signoff/pending |
| enable_open_current_1ms | at most 1000 nA | 1.6251e+05 nA | ff_hot | missed, in signoff/pending |
| enable_open_vref_1us | at most 10 mV | 5.9835 mV | ff_hot | met, extracted core, OTA and buffer |
| enable_open_vref_1ms | at most 10 mV | 10.264 mV | ff_hot | missed, in signoff/pending |

The rows from overshoot_ramp_1us on, saturation_margin and the gain and
trim rows beside the locked ones are the project's own, in
signoff/doric_ref.toml. The stretch rows are printed by signoff and gate
nothing. The supply_step, enable_open and overshoot rows are missed because
the start-up's revision-4 circuit was withdrawn (doc/notes.rst, Mode
changes); ready_rising_threshold and ready_hysteresis are met as figures,
but the latter is hold's lag behind the ramp and not a hysteresis
(signoff/pending), and enable_pulldown_current reads 0 nA because there is
no pull-down.

Each drawn block passes DRC with no violation, LVS, extraction and the LEF
check. signoff's figures:

| Block | Area | LEF size | Extracted wiring | LVS |
|---|---|---|---|---|
| doric_buffer | 20582 um2 | 152.1 x 134.9 um, 7 pins | 1152 fF | 27 devices, 7 ports |
| doric_core | 17132 um2 | 138.5 x 123.4 um, 9 pins | 366 fF, 38 fF of it on vpg | 66 devices, 9 ports |
| doric_ota | 3979 um2 | 73.2 x 53.8 um, 6 pins | 258 fF | 5 devices, 6 ports |

The areas are signoff's CELL.area_um2 and the wiring its CELL.wiring_fF.

In the same run signoff/integration_schematic.toml gave SIGNOFF PASS (the
100 ms ramps at ss, -40 C with default tolerances, every block's
schematic, with 1 Ohm and with no supply resistance, 1.2023 V final), and
signoff/integration.toml met its two drawn-block ramps (peak 1.2089 V)
and missed op_codes, where 3 of 12 seeded samples fell back to transient
operating points (signoff/pending). make check took 2222 s on 8 cores and
about 11,585 s of CPU (doc/notes.rst, CI time).

The planted faults are [[fault]] entries: in doric_ref.toml, the divider
with six upper units fails vref_typical, the trim selector's last level with
its gates swapped fails trim_step (it moves the model's PTAT trim table),
and the vdrv pull-down gated by enable instead of its complement fails
vref_typical, since the core's driver is then held off (the trim fault
could not be counted in that run, since trim_step gave no value at one
condition without it); the Via4 left out
of the buffer's capacitor bottom plate fails the buffer's LVS, and one Q1
unit wired to Q2's node fails the core's LVS. doc/notes.rst (CI time) gives
the run's CPU time by bench.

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
benches/crossings.toml) and `make ramp-100ms` (the 100 ms supply ramps at
ss, -40 C with ngspice's default tolerances, which CI runs as well, from
signoff/integration.toml and signoff/integration_schematic.toml), whose
last results are in doc/notes.rst.
`make trim-yield` predicts the trim yield of 1,000 parts a corner from the
model, `make model-spread` does the same with the model's spread fitted
from 100 mismatch samples at tt (seeds 101 to 200, which CI does not use), `make model-parameters` refreshes doric_ref/parameters/tt.json from
the model bench at tt, `make plots` reruns the datasheet's benches at tt and
redraws its plots in doc/img/ (`python3 doc/img/plots.py
build/signoff/doric_ref/spec` draws them from a whole `signoff run`
instead), `make layout-png` redraws the layout pictures from the built GDS,
and `make area` prints the drawn blocks' areas from their signoff reports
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
signoff/integration.toml and signoff/integration_schematic.toml run the
macro as a chip-level deck would, at ngspice's default tolerances.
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
| signoff/ | doric_ref.toml, doric_buffer.toml, doric_core.toml, doric_ota.toml, integration.toml and integration_schematic.toml (with their shared integration_common.inc), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, img/ with the datasheet's plots and their scripts |
