Design notes
============

Failures met while the circuit was brought up and drawn, each with its cause
and fix, then the results of the design sweeps that run outside CI. Figures
are from the schematic unless they say extracted.

Failures
--------

Core loop lost regulation above about 80 C
   The NMOS driver's Vgs reached 1.19 V at 125 C, above the ceiling of the
   OTA's output, which is low because the OTA inputs sit at a Vbe near
   0.55 V when hot. The driver (12.8u/10u) and the OTA load
   (16u/10u) are now sized for a Vgs near 0.84 V.

Tap rejection of only 58 dB at 100 kHz
   vpg follows VDD, so the driver's drain conductance let VDD into the gate
   line. An NMOS cascode on the driver (12.8u/2u) brought the core's own
   VDD-to-tap figure to 71 dB. What remains is mostly the 50 fF wire load
   on vpg. Note that in the macro the tap reads about 53 dB at 100 kHz,
   since the trim pins follow VDD through 1 kOhm as a CMOS driver on the
   same rail would.

OTA noise over its share at 5 uA of tail
   The best 5 uA sizing gave 27.5 nV/rtHz at 10 kHz against a share of
   25 nV/rtHz. The tail went to 10 uA (24.8 nV/rtHz), which costs 5 uA of
   the supply margin.

Output-side PMOS cascode of the buffer in triode at ff_hot
   It had 0.06 V across it and added 0.7 mV of offset, because the first
   stage's output sits only Vsg(out), 0.6 to 0.7 V, below VDD at ff and
   125 C. The cascode bias device is now longer (2.5u/4u), the PMOS
   cascodes 40u wide and the output device 80u in place of 200u.

Buffer noise of 155 nV/rtHz in the first sizing
   Flicker noise of the NMOS sinks (20u/2u) and of the PMOS loads dominated.
   Every NMOS mirror went to L = 12u, the input pair to 80u/2u and the loads
   to 30u/3u, giving 65 nV/rtHz.

Buffer loads at 40u/4u cut the gain margin
   The mirror-node pole fell to about 17 MHz, so the phase margin at ff_hot
   dropped to 65 degrees and the gain margin to 11.4 dB. The loads went to
   30u/3u.

Selector tree's last level on the wrong net
   The generator of the trim schematic put the last-level switches on
   sel4_0 instead of tap, an off-by-one in the net names. It was fixed in
   xschem/gen/doric_trim_gen.py, and tests/test_generated.py now checks that
   every committed schematic equals its generator's output.

Ladder and trim readings cut to six digits
   ngspice's echo prints six significant digits, so a ladder step came out
   in 10 uV grains and the trim bench's 1 uV repeat check compared rounded
   values. The benches now write with print, which keeps ten digits.

Supply bench stopped with a timestep too small
   A 10 us supply ramp with no step limit stopped at 1.7 us in a Q3 unit.
   The transient now has a 0.5 us maximum step.

``ln`` as a parameter name
   ngspice reads ``ln`` as the logarithm, so a ``.param ln`` gives
   "Undefined parameter" errors. Such names are avoided.

Repeatable npn13G2 mismatch in one deck
   ``.options seed`` reseeds at every draw and ``set rndseed`` in a control
   block did not repeat the draws, so the mismatch sweep holds its 20 pairs
   in one netlist with one seed.

npn13G2 self-heating node read NaN
   With the kit's npn13G2 symbol as drawn, the VBIC self-heating node was
   live: trim bench sample 7 at tt stopped with "temperature limiting
   function received NaN", and the buffer_loop operating point at -40 C and
   3.6 V of ss_cold did not converge. Every npn13G2 instance now carries
   ``selft=0`` beside ``Nx``; at 8 uA over 4 to 32 devices self-heating is
   negligible.

Start-up at -40 C stopped at 0.55 V of supply
   The 1 us ramp at -40 C and 3.6 V (tt) stopped at 10.15 us with a time
   step too small in a Q1 device of the core, where the supply had reached
   0.55 V and every current was below a femtoampere; a smaller step, trap
   integration, maxord 2, uic and rshunt did not help. With gmin at 1e-15
   in place of its 1e-12 default the run goes through: 4.52 us to settle
   (signoff sim startup_1us at tt). Both start-up decks set it.

   The whole signoff run on a clean clone then stopped in the same way at
   ss_cold, -40 C, 3.6 V and at ff_hot, -40 C, 2.7 V (near 0.62 V of
   supply, Q1 again), so gmin alone was not the cause. On copies of those
   decks, one option at a time, abstol 1e-14, vntol 1e-7 and gmin 1e-14
   still stopped, and the default reltol of 1e-3 and cshunt 1e-17 cleared
   ss_cold but not ff_hot or tt. A charge tolerance of 1e-16 in place of the 1e-14
   default cleared all of them, with or without the smaller gmin: the time
   step is held to the tiny junction charges while the transistors turn on,
   in place of a large step that Newton then cannot close. Both start-up
   decks now set gmin 1e-15 and chgtol 1e-16; signoff sim startup_1us at
   ss_cold gives 5.35 to 8.53 us and 1.2053 to 1.2091 V at all six points.

Buffer loop operating point failed at ff_hot, -40 C
   The buffer loop deck holds two whole macros (follower and macro
   connection). In the whole signoff run its operating point at ff_hot,
   -40 C, 3.3 V found a singular matrix from the all-zero start, and gmin
   stepping, source stepping and the transient operating point all failed,
   so the first AC analysis gave nothing. gmin 1e-15 or a nodeset each
   cleared it on a copy of the deck. The deck now seeds the designed state
   with .nodeset on vpg, the driver, ibias, the core inputs, the tap and
   vref of each macro (tt, -40 C values); whether the macro reaches that
   state from zero is the start-up benches' question. signoff sim
   buffer_loop at ff_hot: PM 59.4 to 65.9 deg in follower, 61.8 to 67.2 deg
   as connected, one unity crossing each.

   With the ready latch and the extracted buffer, the whole CI run then lost
   the same deck's operating point at ss_cold, -40 C, 2.7 V: its vpg seeds
   were 3.3 V values (2.12 V) and ready had none. The seeds on vpg now
   follow vdd (vdd less 1.18 V) and ready is seeded at vdd, which cleared it
   (signoff sim buffer_loop at ss_cold: 66.9 to 72.8 deg in follower);
   gmin 1e-15 alone also cleared it on a copy.

Trim procedure gave a code for a dead part
   The procedure clamped every finite reading to the end of the span, so an
   open probe (0.000 V) gave code 31 and a reading in millivolts (1203) gave
   code 0. It now refuses a mid-code reading outside 1.10 to 1.30 V with
   TrimInputError and clamps only inside that window.

Settling figure of a reference that never started
   The settling script measured against the run's own final value, so a
   reference hanging at 0.6 V, or sitting near the supply, would read as
   settled at once. The script now prints vref_final_v and gives no
   settling figure (exit 1) when it lies outside the vref_untrimmed limits,
   and the rows started_ramp_1us and started_ramp_1ms of
   signoff/doric_ref.toml hold it there at every corner.

Output-side PMOS cascode and loads short of saturation margin
   An operating point of the macro gave MP1 0.039 V of vds less vdsat at
   ff, 125 C, 3.6 V and ML1, ML2 0.069 V at ss, -40 C, 2.7 V. The room under
   stage1 is the output device's Vsg, only 0.71 V at ff and 125 C with MO at
   80u/1u, and its split moves towards the cascodes when cold. MO went to
   24u/1u, which raises its Vsg and gives MP1 0.17 V, and the cascode-bias
   resistor device MB8 went from 2.5u/4u to 2.5u/5.5u, which moves the split
   towards the loads. The least buffer margin is now 0.125 V (ML1, ML2 at ss,
   -40 C, 2.7 V) over tt, ss and ff, -40/27/125 C and 2.7/3.3/3.6 V.

Release overshoot with the buffer's first stage held
   The first hold also turned the NMOS folding cascodes off. At release the
   compensation capacitor was charged from 0 V through MC1, and that charge
   came out of stage1, which fell to about 1 V and turned the output device
   fully on: vref peaked at 1.249 V after the 1 us ramp (ff, 125 C, 3.6 V,
   benches/buffer_hold.sp) and at 1.51 V with twice the bias current. The
   first stage now runs while held, so the capacitor stays charged, and MH1
   grew to 8u/0.5u to hold stage1 at vdd against the whole folding current.
   The worst peaks fell to 1.211 and 1.241 V in the same sweeps.

Magic's via helpers refused every via
   The kit's via helpers (``sg13g2::via1_draw`` and the others) read the box
   in internal units, as the generators that call them do, while the layout
   script works in microns, so the first ``make layout`` drew no via
   ("Via1 width must be at least 0.2um") and Magic still wrote a GDS. The
   script switches to internal units around each call, and ``make layout``
   fails when the log holds such a complaint.

NWell too close around the n-well ties
   Magic's DRC reported NW.e1 (NWell overlap of an HV N+ tap below 0.62 um)
   on the first drawing, with the wells 0.5 um around the ntap strips. They
   are now drawn 0.7 um beyond the tap diffusion. Magic also reports Slt.c
   and MIM.e on the 45 x 45 um cap_cmim; the kit's KLayout deck, which
   signs off, leaves MIM areas out of Slt.c and passes both.

Ready output high before the core ran
   The first ready detector compared a PMOS replica on Vbe with a sink
   mirrored from the start-up's sense current. Where the core starts at
   125 C (0.8 to 1 V of supply) every current is a few nA, and ready rose to
   0.97 V at tt. A pull-up that does not come from the core (MH0 and MH1, two
   0.5u/200u PMOS in series) now holds the detector until the replica wins.
   On a 1 us ramp a long device with its gate on a rail also put its channel
   charge on the detector node, and ready was high for 1.2 us at tt, 27 C,
   3.6 V while vref went through 1.9 V. The detector now pulls hold up, a
   1.35 pF cap_cmim from vdd to hold outweighs the channel charge, the
   output inverter is skewed low, and 150 fF on ready keeps it low below the
   inverter's threshold.

Start-up reference stalled cold sweeps
   The ready replica's gate first sat on the Vbe of an npn13G2 fed at I0/16.
   The operating point at -40 C failed on it, and with a 20 kOhm emitter
   resistor the trim bench's temperature sweeps still stalled near -30 C.
   An NMOS diode (MRQ, 2u/2u) now sets that gate.

Tap filter broke the trim bench's operating points
   A 1.6 MOhm and 14.7 pF filter between the selector tree and the buffer,
   bypassed by an NMOS until ready, gave the tap 74.4 dB at 100 kHz (tt),
   but the ladder bench at ff_hot lost its operating point at code 13. A
   330 kOhm version with no bypass gave 62.8 dB worst, but the trim bench's
   temperature sweeps fell back to a transient operating point that ended
   before the 5 us filter had charged (tt sample 3 and ff_hot sample 9 read
   0.69 and 0.85 V at -30 C). With 500 DC iterations a step (itl2) as well,
   10 of 20 ss_cold samples still stopped, and the same option made the
   filterless bench slower and failing. The filter was withdrawn; the tap's
   share stays near 52 dB at 100 kHz, against a 60 dB target.

Trim bench temperature sweeps lost their operating point
   With the extracted buffer, 7 of 20 ss_cold samples stopped at -40 to
   -30 C with a time step too small in Q10, after gmin and source stepping
   had failed at the first point of a sweep. A sweep from -40 C begins from
   scratch at its hardest point. The bench now sweeps from 125 C down to
   -40 C in 5 C steps, so every step starts near its solution, and runs at
   gmin 1e-15. All 20 ss_cold samples pass in 77 s in place of 19 minutes.

OTA pair's margin against the core loop and the trim sweeps
   The OTA pair had 0.107 V of vds less vdsat at ff_hot, 125 C, set by the
   OTA loads' Vgs. Loads and driver 1.5 times wider gave 0.18 V but took
   core_loop from 59.6 to 49.7 degrees at ff_hot. At L=6u with the same
   widths they gave 0.194 V and 67.0 degrees, but the trim bench's sweeps
   stalled on one ss_cold sample (before the sweep order was turned round).
   They stay at 16u/10u and 12.8u/10u, and the pair keeps 0.107 V.

Saturation-margin rules missed devices of the extracted buffer
   The headroom bench first named the devices in triode by design by their
   drain and gate nets alone. A gate on a port of its block carries the
   outer net's name (the hold switches' enable is ready in the macro), the
   extracted buffer lists drain and source in either order, and its input
   pair's dummies have every terminal on tail, so the first runs read
   -1.2 to -1.9 V. Rules now take the source net as well, match either
   order, and skip devices whose terminals share one net; tests/cases holds
   a renumbered, swapped device and a dummy.

Design sweeps
-------------

These make targets run outside CI. Their last results are kept here, failures
included.

.. list-table::
   :header-rows: 1

   * - Target
     - Corner
     - Result (schematic)
   * - ``make core-tempco``
     - tt
     - Tap 1.04223, 1.04364 and 1.04234 V at -40, 27 and 125 C at code 16.
       Slope at 27 C +6.1 uV/K, bow 1.46 mV.
   * - ``make npn-mismatch``
     - tt, mismatch models
     - 20 pairs of npn13G2 at 2 uA: mean Vbe difference -0.54 mV, sigma
       3.96 mV (the review expected about 3.7 mV).
   * - ``make buffer-step``
     - tt
     - 10 mV step in follower: no overshoot, no ringing, 1 % settling in
       0.16 us.
   * - ``make buffer-step``
     - ff_hot
     - No overshoot, no ringing, 1 % settling in 0.16 us.
   * - ``make buffer-hold``
     - tt, ss, ff, -40/27/125 C, 2.7 and 3.6 V
     - The buffer alone held by enable while VDD ramps from 0 V, then
       released: vref at most 22 mV while held (1 us ramp) and 6.4 mV
       (1 ms ramp), at most 1.211 V after release, 1 % settling in 0.73 us
       after release on the 1 us ramp.
   * - ``make psrr-quiet-gates``
     - tt, 27 C, 3.3 V
     - Tap 52.7 dB at 100 kHz with the selector gates as driven and
       72.8 dB with them on a quiet rail, vref 49.6 and 62.4 dB. At 3 MHz
       13.9 and 17.6 dB at the tap: the gates are not the path there.
   * - ``make spread-families``
     - tt, 20 seeds a family
     - Untrimmed sigma over mean with one family's mismatch drawn: MOS
       0.415 %, npn13G2 0.663 %, rppd 0.134 %.

Stretch rows
------------

Each stretch row had three recorded attempts. Both stay missed and listed in
signoff/pending; they gate nothing.

psrr_3meg (at least 25 dB at 3 MHz). The buffer alone, from a quiet input,
gives -22.0 dB at 3 MHz (ss, 125 C, 2.7 V), because stage1 follows VDD only
to within 9 % near the loop's 4 MHz crossing, so vref cannot reach 25 dB
with this buffer whatever the tap does. Splitting the buffer's supply pins
at tt put the output device's share at -29.3 dB, the loads' at -33.5 dB and
the tail's at -37.3 dB.

#. A 330 kOhm and 14.7 pF tap filter: vref 21.3 dB at ss_cold, 125 C,
   2.7 V, the tap above 50 dB. Withdrawn with the filter (see Failures).
#. A smaller compensation capacitor, 40u x 40u: the buffer's share improved
   to -22.9 dB, but the follower's margin fell to 50.7 degrees at ff,
   125 C, 2.7 V.
#. The output sink at 30 uA with the capacitor at 42u x 42u: -22.6 dB and
   58.1 degrees, for 10 uA more supply current, under 1 dB of gain.

A crossing well above 3 MHz would be needed, as in "A 22dB PSRR Enhancement
in a Two-Stage CMOS Opamp Using Tail Compensation" (Section V, 10.3 MHz
into the same load), which needs a stronger output stage than the supply
budget leaves.

untrimmed_sigma (at most 0.5 %). The family split puts the npn13G2 first
(0.663 %), then MOS (0.415 %).

#. 12, 96 and 12 npn13G2 at the same branch currents (Q2 units near 81 nA,
   where the card's ideality is still 1.01 to 1.04 from 27 to 244 nA at
   every corner), R2 at 44 kOhm for equal tap voltage at -40 and 125 C:
   0.593 % with every family drawn (20 seeds, tt, spread deck). Withdrawn,
   since the dc bench's operating point at tt, -40 C, 2.7 V then failed.
#. As 1, with the PMOS sources and master at four times the area: 0.570 %,
   but core_loop fell to 43.8 degrees at ff_hot, 125 C, 2.7 V. The MOS
   share barely moved, so the sources are not its main part.
#. As 1, with the trim bench's sweeps turned round (hot to cold): 0.758 %
   over 19 of 20 samples on the trim bench at tt; sample 19's sweep still
   stopped with a time step too small. Withdrawn.

The arrays stay at 4, 32 and 4.

Crossings
---------

``make crossings`` ran each block's shortest bench once on the final circuit,
with the extracted buffer, at the crossings in benches/crossings.toml: slow
MOS cold (ss, wcs, -40 C, 2.7 V), fast MOS hot at low supply (ff, bcs,
125 C, 2.7 V), and the passives and npn13G2 against the transistors (ss with
bcs at -40 and 125 C, 2.7 V; ff with wcs at -40 C, 3.6 V and 125 C, 2.7 V),
beside tt. The ladder rows run at 27 C and 3.3 V, as the specification's do.

.. list-table::
   :header-rows: 1

   * - Bench and row
     - Worst
     - Where
     - Result
   * - dc, vref_untrimmed
     - 1.1950 to 1.2091 V
     - fast_wcs_hot
     - met
   * - ladder, trim_step and trim_span
     - 0.1956 %, 5.940 %
     - slow_bcs_cold, fast_wcs_cold
     - met
   * - core_loop, core_phase_margin
     - 59.8 deg
     - fast_hot_low
     - met
   * - follower, buffer_phase_margin
     - 60.0 deg (extracted)
     - fast_hot_low
     - met
   * - psrr, psrr_100k
     - 48.9 dB, 6 of 7
     - fast_wcs_hot
     - slow_bcs_cold gave no value: its operating point at -40 C failed
       gmin and source stepping and then the transient operating point
   * - startup_1us, settling and peak
     - 17.9 us, 1.231 V
     - fast_wcs_cold, slow_bcs_hot
     - met
   * - headroom, saturation_margin
     - 0.0071 V
     - slow_bcs_hot
     - missed: the driver cascode MNC of the core, whose drain is vpg, is at
       the edge of triode. Listed in signoff/pending.

A first run of the ladder at each corner's own temperature lost its
operating point at some codes at -40 C (slow_cold and fast_wcs_cold); the
specification's rows are at 27 C, where every corner passes. Outside its
rows the step grows with absolute temperature (0.262 % at 125 C), as a PTAT
trim must.
