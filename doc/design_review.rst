Design review
=============

Findings 1 to 6 come from the design review of the plan, written before any
circuit existed. Cases 7 to 11 come from the review of the first cut's CI run
and of revision 2 of the plan, and cases 12 and 13 from our own second look at
the plan and the specification. Case 14 comes from the same review's check of
revision 2's gain trim. Cases 15 to 17 come from the review of revision 3
(power-down, and the core and the OTA drawn). The table gives the failing
case, how bad it was, what was changed, and the test or run that now shows
it. Figures quoted here come from the runs named in the last column;
"extracted" marks those taken with the drawn buffer, the rest are from the
schematic. The rows of cases 15 to 17 run with the core, the OTA and the
buffer extracted, as every macro row now does.

.. list-table::
   :header-rows: 1
   :widths: 18 8 34 40

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. A unity follower on a 1.200 V branch C is not flat. The npn13G2
       zero-slope voltage is near 1.04 V, so a branch set for 1.200 V at 27 C
       reads -3.1 % cold and +4.4 % hot.
     - Critical
     - Branch C is set for equal tap voltage at -40 and 125 C at code 16
       (R2 = 40.4 kOhm against R1 = 6.80 kOhm). The tap sits at 1.0436 V and
       the buffer is a non-inverting stage of gain 38/33 = 1.1515 from an
       rppd divider with a cap_cmim across its upper leg.
     - ``make core-tempco`` (benches/core_tempco.sp at tt): tap 1.04223,
       1.04364 and 1.04234 V at -40, 27 and 125 C, slope +6.1 uV/K at 27 C.
       The dc bench at -40, 27 and 125 C at every corner (vref_untrimmed).
   * - 2. One Q1 against eight Q2 gives about 2.3 % of untrimmed sigma, so
       about one sample in five falls outside the trim span.
     - Critical
     - Q1, Q2 and Q3 are 4, 32 and 4 separate npn13G2 instances of Nx = 1,
       with no m= on any of them, so each draws its own area. I0 is 8.1 uA
       at 27 C.
     - ``make npn-mismatch`` (benches/npn_mismatch.sp, 20 seeded pairs at
       2 uA): sigma of the Vbe difference 3.96 mV. The trim bench prints
       each sample's untrimmed reading and code, and whether the code was
       clamped at 0 or 31.
   * - 3. With equal currents in the input device and the folding cascode,
       the inner loop through the cascode rings near 30 MHz while the first
       unity crossing still reads 80 degrees.
     - Major
     - The folded branches carry 15 uA against 5 uA in each input device,
       so the cascode's gm is 3.7 times the input device's. The compensation
       capacitor (3.05 pF) runs from vref to the output-side cascode source.
       Phase margin is read as the worst over every unity crossing, and the
       gain margin is printed beside it.
     - buffer_loop at every corner over 2.7 to 3.6 V and -40 to 125 C, from
       10 kHz to 1 GHz, follower and macro connection, with unity crossings
       counted, extracted buffer. The follower bench of
       signoff/doric_buffer.toml (the buffer alone, extracted, fed through
       the tap's 45 kOhm and a copy of the core's ibias branch, loaded by
       doric_gain). ``make buffer-step`` (benches/buffer_step.sp, 10 mV step in
       follower) at tt and ff_hot.
   * - 4. A ``when`` measure of settling finds nothing where vref settles
       before VDD passes 2.7 V, and never fires where the ramp ends at
       exactly 2.7 V behind the source resistance.
     - Major
     - The settling figure is worked out by ``doric_ref.post settle`` from
       the run's own ramp (start, ramp time and vdd are written into the
       waveform file by the deck), the final value is the mean of the last
       10 % of the run, and the figure is max(0, last time outside 1 % less
       the 2.7 V crossing).
     - startup_1us and startup_1ms at every corner at 2.7 and 3.6 V.
       tests/test_measure.py and tests/test_post.py: a waveform with a known
       settling time, one that settles before the crossing (reads 0), a late
       glitch, a falling output and a missing file.
   * - 5. The 100 kHz budget added the tap's and the buffer's shares as if
       they were independent, although both come from the same VDD.
     - Minor
     - The shares are added in phase. The core's sources are cascoded and
       the NMOS driver carries its own cascode.
     - The psrr bench prints VDD to vref (psrr_100k_db, psrr_3meg_db) and
       VDD to tap (tap_psrr_100k_db, tap_psrr_3meg_db) apart, at every
       corner over supply and temperature.
   * - 6. A reading beyond the trim span is not a bad reading. Refusing it
       stops the trim bench with no figure, and clamping in silence hides a
       part that cannot meet its limit.
     - Minor
     - ``doric_ref.trim.trim_code`` returns code 0 or 31 with its predicted
       output and error and a clamped flag. A missing or garbled reading,
       or one outside 1.10 to 1.30 V (case 13), raises TrimInputError.
     - tests/test_trim.py: a reading beyond each end of the span, checking
       the code, the sign of the predicted error and the flag.
   * - 7. The trim reading ran at the corner's temperature. signoff's header
       sets ``.temp``, and the bench's ``.options temp=27`` did not override
       it, so at ff_hot sample 15 the "27 C" reading ran at 125 C (1.17008 V
       against 1.17921 V), code 29 was chosen and the part was left at
       1.2087 V at 27 C.
     - Critical for the figures
     - ``.temp 27`` follows the header's include in both trim decks, and the
       bench fails unless the first analysis of each log ran at 27 C
       (``measure.check_first_analysis_at``). It prints reading_temp_c.
     - The trim bench at every corner, 20 samples: each untrimmed.log and
       trimmed.log says "Doing analysis at TEMP = 27.000000".
       tests/test_measure.py: a log at 27 C passes, one at -40 C and one
       with no temperature line fail.
   * - 8. vref reached 2.49 V after the 1 us ramp to 3.6 V at 125 C and
       followed VDD up to 1.63 V on the 1 ms ramp, because below about
       1.9 V the buffer's PMOS input pair has no headroom and its output
       PMOS turns fully on.
     - Major
     - doric_buffer has an enable input. Low, MH1 holds stage1 at vdd and
       MH2 holds vref at 0 V, while the first stage keeps running so that
       the compensation capacitor stays charged. doric_startup drives it
       with ready, which rises once the core's current runs and VDD is
       above 2.15 to 2.50 V (every corner and temperature), after the tap
       has settled.
     - Own rows peak_ramp_1us and peak_ramp_1ms (vref_peak_v at most
       1.32 V from zero supply on) at every corner, -40/27/125 C and 2.7 and
       3.6 V, extracted buffer. ``make buffer-hold`` (the buffer alone held
       through the ramp). tests/test_post.py: two excursions in both orders.
   * - 9. Supply rejection was set by the tap, whose ripple leads VDD by
       90 degrees up to 100 kHz through the gate-to-channel capacitance of
       the 31 selector switches that are on. A vpg-to-vdd capacitor would
       take the core loop to about 45 degrees.
     - Major
     - No vpg capacitor. The path was shown with the selector gates on a
       quiet rail (tap 52.7 to 72.8 dB at 100 kHz at tt); at 3 MHz it is
       vpg, whose master carries 9 % of the ripple. A 330 kOhm and 14.7 pF
       tap filter gave 62.8 dB at the tap but broke the trim bench's
       temperature sweeps, so it was withdrawn (doc/notes.rst). psrr_100k
       keeps its margin without it, and the buffer's own share is -66.7 dB.
     - The psrr bench prints vref, the tap and the buffer alone from a quiet
       input (buffer_psrr_*) at every corner over supply and temperature.
       ``make psrr-quiet-gates`` (diagnostic, tt).
   * - 10. Larger bipolar arrays at the unit current of the first cut take
       the supply current past its limit.
     - Minor
     - The spread was split by family first (MOS 0.415 %, npn13G2 0.663 %,
       rppd 0.134 % at tt). 12, 96 and 12 units at the same branch currents
       were tried after checking the npn13G2 card down to 27 nA; the arrays
       stay at 4, 32 and 4 and the stretch row stays listed (doc/notes.rst,
       three attempts).
     - ``make spread-families`` (20 seeded samples a family). The supply
       bench at tt.
   * - 11. Devices meant to be saturated sat within 40 to 80 mV of triode:
       the buffer's MP1 at ff, 125 C, the core's five 5u/3u PMOS sources and
       the buffer's PMOS loads at ss, -40 C, 2.7 V.
     - Major
     - The output device went to 24u/1u and MB8 to 2.5u/5.5u, the core's
       cascode bias diode to 1u/12u (vpc about 0.1 V lower).
     - Own row saturation_margin: the headroom bench takes the operating
       point at every corner, -40/27/125 C and 2.7/3.3/3.6 V, and prints
       the least vds less vdsat over the devices meant to be saturated,
       extracted buffer included. The devices in triode or off by design
       are named in doric_ref/headroom.py with their reasons.
       tests/test_headroom.py.
   * - 12. Settling is measured against the run's own final value, and
       nothing checks that value. A reference that hangs at 0.6 V, or sits
       near VDD, after a slow ramp reads as settled almost at once, and the
       dc, trim and AC benches start from .op, which finds the good state.
     - Major
     - ``doric_ref.post settle`` prints the final value as vref_final_v and
       fails, with no settling figure, unless it lies within the
       vref_untrimmed limits (1.164 to 1.236 V, read from the locked
       limits file). The project's own rows started_ramp_1us and
       started_ramp_1ms hold vref_final_v to the same limits.
     - tests/test_post.py: outputs stuck at 0.6, 3.5, 1.150 and 1.250 V fail
       with no settle_us; 1.170 and 1.230 V pass; a garbled or missing
       limits file fails. startup_1us and startup_1ms at every corner at 2.7
       and 3.6 V and -40, 27 and 125 C.
   * - 13. Clamping every reading beyond the span turns a dead part or an open
       probe (0.000 V) into code 31 and a reading in millivolts (1203) into
       code 0, a part about 3 % low.
     - Major
     - ``doric_ref.trim`` refuses a mid-code reading outside 1.10 to 1.30 V
       with TrimInputError, and clamps to code 0 or 31 only inside it. The
       window holds the vref_untrimmed limits and the span of about 3 %
       either side of mid code (finding 6).
     - tests/test_trim.py: 0.0, "0.000", 1203, "1203", 3.3, -1.2, 1.0999 and
       1.3001 raise and name the reading; 1.10 and 1.30 give the end codes,
       clamped; the command refuses "0.000" and "1203".
   * - 14. The gain trim's selector tree sits between the divider and the
       buffer's inn, inside the macro's loop. About 30 kOhm into inn's
       0.22 pF takes the macro margin from 61.8 to about 54.5 degrees at
       ff_hot, 125 C, 2.7 V, and the tree's own capacitance on the string
       lags fb further.
     - Major
     - The lead capacitor CF (1.0 pF) runs from vref to fb after the tree,
       so its zero and pole with inn's capacitance keep their ratio whatever
       the tree leaves in series. CS (56u x 56u, 4.7 pF) from vref to the
       middle tap makes the string a compensated divider. The switches are
       2u/0.45u.
     - Own rows buffer_phase_margin_macro_gain0 and
       buffer_phase_margin_macro_gain31 beside the locked mid-code row: the
       buffer_loop bench at every corner, -40/27/125 C and 2.7/3.3/3.6 V,
       with each end gain code as a macro of its own.
   * - 15. Power-down leaves the core's driver conducting. MND is not
       mirrored from vpg, and its gate vdrv keeps CC's charge once the OTA's
       tail is off, so MND sinks near its running current through the vpg
       switch for a millisecond, and a short low pulse restarts the core
       through MND rather than the kick.
     - Major
     - MDD (1u/1u NMOS in doric_startup) pulls vdrv to vss while enable is
       low, so every wake-up starts from the power-up state.
     - Own rows of the power_down bench at every corner, -40/27/125 C and
       2.7/3.6 V: supply current 20 us after enable falls on a running
       macro and at the end of a 1 ms low period, at most 1 uA; wake-up
       after the long low period and after a 1 us pulse. The circuit fault
       vdrv_pulldown_wrong_polarity (MDD's gate on enable) fails wake_long.
   * - 16. The weak pull-ups named for switching off were the wrong ones.
       MH0 and MH1 draw nothing in power-down and are the only devices that
       keep hold high, while MU, the kick's pull-up, draws current against
       the kick clamp.
     - Minor
     - MUE disconnects MU from kick and MKD holds kick at vss while enable
       is low. MHE lifts hold, so ready falls at once. The MH chain stays.
     - The power_down bench's disabled currents at ff_hot, 125 C, 3.6 V,
       vref with enable low (own row, at most 10 mV) and the ready line's
       highest level with enable low (printed as ready_off_v).
   * - 17. The core's area and run-time budgets left out the ring of dummy
       npn13G2 units, which would add 75 % more bipolar devices to every
       macro bench if they entered the simulated netlist.
     - Minor
     - LVS drops the 30 dummy npn13G2, the dummy PMOS and the dummy rppd,
       so they stay out of the schematic. The simulated netlist of the core
       is Magic's extraction with its shorted dummies dropped and parallel
       fingers merged (``make merged``).
     - The trim bench timed at tt on the extracted core, recorded in
       doc/notes.rst (Drawn core), and the time of the CI run named in the
       README.

One finding of that review was not confirmed. It reported a duplicated
segment XRB[7] in doric_gain, but the netlist holds XRB[14] to XRB[0] once
each (15 segments), so nothing was changed.


Review of revision 3 as built and of revision 4
-----------------------------------------------

The rows below carry the case numbers of that review record (the design
review's sections "Review of revision 3 as built" and "Review of revision
4"), which differ from the numbering of the table above. Cases 21 (LEF
views that an integrator cannot use) and 22 (precision currents across
single cuts, no Kelvin sense) belong to the second step of revision 4, in
which the remaining blocks are drawn, and stay open here.

.. list-table::
   :header-rows: 1
   :widths: 18 8 34 40

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14. A supply step inside the range blanks the output. VDD from 2.7
       to 3.6 V in 100 ns lifted hold through CH from 0.13 to 0.96 V, ready
       fell and vref dropped to 0.119 V.
     - Major
     - Not fixed. CS (2.4 pF) from hold to hs, tied to vss by MNS once
       ready was high and shorted by MPS while it was low, kept ready
       within 77 mV of vdd, but with it the 1 ms ramps at -40 C and two
       operating points failed in CI, so it was withdrawn. Listed in
       signoff/pending.
     - Own rows of the supply_step bench at every corner and -40/27/125 C:
       ready at most 0.3 V under vdd, vref from 1.08 to 1.32 V, back
       within 1 % in 20 us after each step; the largest excursion printed.
   * - 15. Ready's threshold sat near the range with no hysteresis.
     - Major
     - Not fixed. A DC hysteresis was tried four ways and withdrawn,
       because each made the plain operating points fall back to a
       transient one. Listed in signoff/pending.
     - Own rows of the ready_threshold bench (up and down at 1 V/ms in one
       run) at every corner and -40/27/125 C: rising threshold at most
       2.6 V, difference 50 to 200 mV, and the same bench in ``make
       crossings``.
   * - 16. The release overshot by 5 %, 1.260 V at ff_hot, 125 C, 2.7 V.
     - Major
     - CF at 1.49 pF puts the lead network's zero on its pole, which takes
       the peak from 1.260 to 1.252 V. Three soft releases removed the
       overshoot in transient but broke the operating point at some corner
       and were withdrawn. Not fixed, listed in signoff/pending. Phase
       margins rerun at every condition with the new CF.
     - Own rows overshoot_ramp_1us, overshoot_ramp_1ms,
       overshoot_wake_long and overshoot_wake_pulse (at most 12 mV) at
       every corner, -40/27/125 C, 2.7 and 3.6 V, beside the 1.32 V peak
       rows; buffer_loop, buffer_loop_gain and the drawn buffer's follower
       at 27 conditions.
   * - 17. The enable input had no defined state.
     - Major
     - Not fixed. MPD, an always-on 0.5u/200u pull-down biased by MB1 and
       MB2, with CE (0.6 pF) on enable, met the open-enable rows (37 to
       66 nA through the driver at 3.6 V) and was withdrawn with the
       ride-through. Listed in signoff/pending. The datasheet gives the
       input levels against vdd.
     - Own rows of the enable_open bench (enable left open on the 1 us and
       the 1 ms supply ramp) at every corner: supply current at most 1 uA,
       vref at most 10 mV; the pull-down current row of supply_step (at
       most 100 nA).
   * - 18. The output sat off centre in the trim span (1.2056 V at tt, mid
       codes).
     - Minor
     - Five segments of doric_gain's divider moved from above fb to below
       it and two more added below, for a gain of 1.1462 at code 16.
     - vref_typical of the dc bench: 1.20001 V at tt, 27 C, 3.3 V. The trim
       bench prints each sample's code and whether it was clamped.
   * - 19. Figures that the benches accepted too easily: a core loop
       margin read on a transient operating point, a power-down fault that
       never let the macro start, and a model spread from 20 draws.
     - Minor
     - The loop post refuses a transient operating point. The power-down
       fault is aimed at vref_typical, one operating point at tt. ``make
       model-spread`` fits the model's spread from 100 samples on seeds
       101 to 200, which CI does not use, and gives the 99.9th percentile
       errors of 1,000 model parts a corner after each trim.
     - tests/test_post.py (a loop log with the fallback fails). The fault
       in the faults stage of the CI run named in the README. The results
       of ``make model-spread`` in doc/notes.rst.
   * - 20. CI would not finish on a smaller machine.
     - Major
     - trim and trim2 are one bench, which reads each sample at 27 and
       110 C, applies both procedures and sweeps both trimmed parts in one
       deck, at 2.7 and 3.6 V in 15 C steps. The power-down fault runs one
       operating point. signoff runs one worker a core.
     - CI's CPU time and the run time of every bench, printed by .ci/run
       (``python3 -m doric_ref.run_times``, tests/test_run_times.py) and
       recorded in doc/notes.rst with the estimate for 2 cores.
   * - 23. A slow release blanks the output on a supply step.
     - Major
     - No slow edge is kept (case 16). The one tried in doric_startup put
       ready's capacitance to vdd, so ready followed a step within 0.15 V
       (ss_cold, 125 C and ff_hot, -40 C).
     - supply_step's rows on the buffer's enable input (ready) and on
       vref; startup_1us's peak rows.
   * - 24. CI's budget left out revision 4's own additions.
     - Major
     - The additions are paid for by the savings of case 20.
     - As case 20.
   * - 25. Ride-through and hysteresis put ready back into hold's drive.
     - Major
     - Both thresholds come from one deck at one rate. The 100 ms ramp at
       ss, -40 C with default tolerances runs in CI, with the schematic
       and the drawn blocks, with 1 Ohm and with no supply resistance,
       and so does op_codes. The ride-through and the hysteresis were
       withdrawn (cases 14 and 15).
     - The rows of signoff/integration.toml and
       signoff/integration_schematic.toml (started and peak of each ramp;
       op_codes on 12 seeded samples).
   * - 26. The area budgets were below the devices, and a keeper could not
       define an open enable.
     - Minor
     - Not fixed: the pull-down with CE in place of a keeper was withdrawn
       (case 17). The floorplan belongs to the second step of revision 4
       and is not drawn yet.
     - The enable_open rows. The floorplan's area is open with cases 21
       and 22.
