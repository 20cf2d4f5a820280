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
   xschem/gen/doric_trim_gen.py, and tests/test_generated.py checks that the
   committed schematic equals its generator's output. The other leaf cells
   were generated then too and are drawn by hand now.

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

Four macros in one buffer_loop deck
   With the end gain codes as two more macros beside the follower and the mid
   code, the buffer_loop deck at ss_cold, -40 C, 2.7 V fell back to a
   transient operating point after gmin and source stepping (singular
   matrix at doric_gain's string nodes) and had not finished after 30
   minutes in CI. The same deck cut to two macros converged in 40 s. The end
   codes moved to a bench of their own, buffer_loop_gain, at gmin 1e-15,
   since alone at the default gmin it fell back to a transient operating
   point at tt, -40 C, 3.6 V that left one macro held.

1 us start-up stopped again at -40 C
   With the gain trim's 4.7 pF string capacitor and its larger segments, the
   1 us ramp stopped with a time step too small in a Q1 unit 0.1 to 0.2 us
   into the ramp, at -40 C at ss_cold and ff_hot and at 2.7 and 3.6 V. abstol
   at 1e-13 cleared all four points, and so did a 50 ns step limit or trtol
   at 1; the deck keeps abstol.

Trim reading in the zero-current state
   At tt sample 15 the trim and trim2 benches' operating point at 27 C, with
   ready seeded, converged to the core's zero-current state (vref 0.55 uV),
   which the trim procedure refused as a reading. Both benches now treat a
   reading or a sweep point below 0.5 V like a failed operating point and
   try the next starting guess. The start-up benches show that the macro
   leaves that state by itself.

Driver cascode and OTA pair short of saturation, slow MOS with fast passives
   The crossings run left MNC 0.0071 V of vds less vdsat at ss MOS with bcs
   passives, 125 C, 2.7 V. Its gate sat on a stack of two long diodes
   (ncas 2.01 V) while vpg fell to 1.24 V. MBN0 at 16u/1u and MBN1 and MBN2
   at 6u/10u lower ncas by 0.43 V there, which leaves MNC 0.35 V and MND
   0.36 V. The OTA pair then set the least margin at 0.097 V, because its
   drains sit one load Vgs above vss. The loads went from 16u/10u to 16u/5u
   and MND from 12.8u/10u to 12.8u/5u, so that vdrv still matches the loads'
   Vgs. The least margin at that crossing is now 0.216 V, and the shorter
   loads raise the mirror pole, so core_loop gains about 9 degrees (68.7
   degrees worst, ff_hot, 125 C, 2.7 V, schematic). Doubling the loads'
   width instead gave the same headroom but took core_loop down to 41.4
   degrees. Output noise at tt rises from 293.9 to 320.8 nV/rtHz
   (schematic, `signoff sim` of noise at tt).

Core loop without an operating point on the extracted OTA
   The first ``signoff run signoff/doric_ota.toml`` gave no phase margin at
   12 of its 27 points. Dynamic gmin, true gmin and source stepping failed,
   and ngspice's transient operating point then stopped with a time step too
   small in a Q1 or Q3 unit. Gmin stepping loads every node, the internal
   gate and bulk nodes of each PSP instance included, so with the pair's
   bulk on tail the 32 input fingers and 8 dummy fingers drain the 10 uA
   tail long before gmin reaches its final value. In a deck of the OTA
   alone at gshunt 1e-7, tail stays at 1.31 V with one instance a side and
   falls to 0.86 V, with out at 0.1 mV, with 16 a side. At tt, 27 C, 3.3 V
   the schematic, with one instance a side, converges by dynamic gmin
   stepping, while the same pair split into four or more instances a side
   fails it. Two units a side with two dummies still lost 4 of the 27
   points, so no matched layout of the pair avoids it. Nodesets of the 26
   main nodes, gmin at 1e-15, KLU and gminfactor 2 did not bring gmin
   stepping through, and a 100 us transient operating point in place of the
   stepping lost 13 of the 27 points. The extracted netlist with its parallel
   fingers merged into one instance per schematic device (w, ad, as, pd and
   ps summed, pre_layout=0, every extracted capacitance kept) converges at
   all 27 points and agrees within 0.03 degrees with the unmerged netlist
   where both converge. Given to signoff through its ``extracted`` key, it
   passes the row (see Drawn OTA). The headroom bench on the macro with the
   unmerged netlist stops the same way (ff_hot, 125 C, 2.7 V).

Core loop with no operating point on the first drawn core
   The first ``signoff run signoff/doric_core.toml`` gave no phase margin at
   6 of 27 points, all at 2.7 V (tt at 27 C, ss_cold at -40, 27 and 125 C,
   ff_hot at -40 and 27 C). The operating point failed gmin and source
   stepping, and the transient one stopped with a time step too small in an
   npn13G2 of the core. MNC, MND and MBN0 were drawn as 2, 2 and 4 fingers,
   which Magic extracts as that many devices. On copies of the ss_cold,
   -40 C, 2.7 V deck the schematic's MOS lines in place of the extracted
   ones converged at once, and so did the schematic with only its PMOS
   split into the drawn units, while the schematic with MBN0 split into
   four 4u fingers, or MNC into two, failed as the layout did. Four narrow
   fingers are not one wide device to the model, and MBN0 sets ncas, which
   leaves MNC little margin at 2.7 V. The three are now single fingers as in
   the schematic, and the row converges at every point (65 s of spec run in
   place of 280 s). Before that, copies of the configuration were tried and
   each still left points without a value: gmin 1e-15 (5 of 27), selft=0 on
   every extracted npn13G2 (4), the 30 dummy units taken out of the
   extracted netlist (5), and the designed state seeded by .nodeset at gmin
   1e-15 as in benches/buffer_loop.sp (6).

Metal2 below its minimum area at the resistor heads
   The first DRC run of the core found M2.d (0.144 um2) at six rppd heads
   whose via had no Metal2 wire: the dummy segments' heads, and both heads
   of the R2 link across R1, which rises to Metal3. The dummies' heads now
   reach their ptap strips on Metal1 with no via, and the link's heads
   carry a 0.3 x 0.6 um Metal2 pad.

pSD gaps beside the kit's npn13G2
   In a trial cell with units 7.0 um apart and a ptap strip 0.3 um below
   the ring, KLayout's deck reported pSD.b (0.31 um) in the 0.3 um gaps
   between the kit cells' pSD rings and between a ring and the strip. The
   units now abut at 6.7 um, so that their rings merge, and pSD drawn as a
   mask hint on the top cell closes the gap between every tie and the rings
   beside it.

Kick below ground at wake-up
   The first power-down gated MU by its own gate on enable_b. When enable
   rose, the 100 um2 gate pulled kick to -0.76 V, and at ff_hot, -40 C,
   2.7 V the wake-up stopped 1.3 us later with a time step too small in a Q1
   unit (development deck with the start-up options). A switch between vdd
   and MU still pulled kick to -0.96 V, because MU's 200u channel then forms
   at every wake-up and its drain supplies part of the charge. MU keeps its
   gate on vss and its channel, and MUE (0.5u/0.5u) connects it to kick.
   kick now stays within 54 mV of vss at wake-up.

Kick pull-up node driven to -12.9 V at power-up
   With MUE between MU and kick, the node between them (pullup) is held
   only by two devices in weak inversion below about 0.7 V of supply, and
   the charge that MU's long channel gives up as vdd rises drove it to
   -12.9 V. The supply bench (10 us ramp, tt, 27 C, extracted buffer)
   stopped at 5.1 us with a time step too small in a Q1 unit. CU, a 15u x
   15u cap_cmim from vdd to pullup, outweighs that charge as CH does for
   hold, and the bench reads 158.14 uA.

Node between MH0 and MH1 driven to -14 V
   With the drawn core the supply bench (10 us ramp, tt, 27 C) stopped at
   5.28 us, 1.74 V of supply, with a time step too small in an npn13G2 of
   the core. hh0, between the two 200u devices of the core-free pull-up,
   had fallen to -14.1 V, in the same way as pullup. CM, 15u x 15u from vdd
   to hh0, holds it, and the bench reads 157.94 uA with the drawn blocks.

Ready latch stopped cold runs at default tolerances
   MHS switched the core-free pull-up MH0, MH1 out of hold once ready rose,
   so hold, ready and MHS formed a latch. A 100 ms supply ramp to 3.3 V at
   ss, -40 C with ``method=gear reltol=1e-4`` alone stopped with a time step
   too small in a Q1 unit at 67.47 ms, VDD 2.226 V, as ready began to rise.
   On copies of that deck, gmin 1e-15 alone and chgtol 1e-16 alone still
   stopped there, abstol 1e-13 alone cleared it, and so did MHS held on. A
   hysteresis with more current behind it, an I0/32 pull-up switched out by
   ready, stopped at 73.7 ms, so the loop itself was at fault. Switching the
   chain from the kick through an inverter cut it below 0.74 V of supply,
   where kick is still low, and the node between MH1 and the switch fell to
   -1.66 V on the 1 ms ramp. MHS is removed and MH1 drives hold directly.
   ready has no hysteresis now, where it had the chain's tens of nA, and
   the chain draws 0.12 uA through MRM once ready (tt, 3.3 V). On the 1 ms
   ramp the rising threshold moved by less than 0.3 mV at four corners, and
   the 100 ms ramp runs at the default tolerances (Design sweeps).

Loop decks lost their operating point with the drawn blocks
   With the core, the OTA and the buffer extracted, the CI run of 83cfe98
   gave no value at four points: the buffer_loop deck and the
   buffer_loop_gain deck at tt, 125 C, 2.7 V, and the OTA's own core loop
   deck at tt, -40 C, 2.7 V. Each failed gmin and source stepping and then
   the transient operating point. The two buffer decks seeded the whole
   designed state at -40 C (ina and inb at 0.77 V), far from the hot state;
   the core loop deck had no seed and the default gmin. Ready alone
   seeded, with gmin 1e-15, still failed at ss_cold, -40 C, 2.7 V and ff_hot,
   27 C, 3.3 V (buffer_loop) and at ss_cold, -40 C, 2.7 V (the drawn core's
   deck); chgtol 1e-16 and abstol 1e-13 did not help, and ngspice's
   transient operating point over 200 us (optran) ran for over ten minutes
   at ss_cold, -40 C. The fix seeds ready at vdd and the gate line vpg at
   vdd less 1.1 V, between its cold (1.18 V) and hot values, with gmin
   1e-15: buffer_loop and the three core loop decks then converge at all
   27 points. One of the 108 operating points still fell back to the
   transient one, the drawn core's deck at ff_hot, -40 C, 3.3 V, and it
   ended in the running state (70.43 degrees, beside 70.38 and 70.43 at
   2.7 and 3.6 V). buffer_loop_gain converges
   at all 27 with ready alone seeded and gmin 1e-15. The seeds only start
   the Newton iteration; the start-up and power_down benches reach the
   same state from zero by transient.

Power-down fault gave no value
   In the CI run of 83cfe98 the fault vdrv_pulldown_wrong_polarity was not
   counted as caught: with the core's driver held off, the power_down post
   stopped at every point with "the reference has not started", which
   signoff counts as an error of the row and not as a fail. A wake-up that
   has not ended by the end of its window now reads as the window's length,
   a lower bound, with a note; the windows are 100 and 99 us, and the post
   stops as before if a window is shorter than 90 us, where a lower bound
   could pass the 50 us limit. The CI runs since catch the fault with
   wake_long at 100 us.

Hysteresis on hold stopped every operating point
   A sink of a tenth of MRM's current (MRH, 0.5u/50u on rd), switched onto
   hold by ready through MSA, gave 121 to 169 mV between the rising and the
   falling threshold at 1 V/ms (tt, ss_cold and ff_hot at -40, 27 and
   125 C). Every plain operating point of op_codes at 27 C then failed
   gmin and source stepping and fell back to a transient one (12 of 12
   seeds), and with a fortieth of the current as well (3 of 3). The same
   happened with extra current into rd through a PMOS gated by hold and
   with part of the pull-up switched out by ready. Steering MRH's current
   to vdd while ready was low converged, but to a real solution with hold
   at 0.89 V, ready at 1.71 V and vref at 0 V, since the two switches then
   formed a path from vdd into hold. With MSA's gate tied to vdd (the same
   devices with no loop) every operating point converged. A loop through
   hold, a node of nA and GOhm, puts a fold on the path of every stepping
   method, so the sink was removed and ready has no DC hysteresis. The
   ready_hysteresis row reads hold's lag behind the 1 V/ms ramp and CS's
   charge step, and signoff/pending says so.

Threshold bench stopped at ss, -40 C
   The first ready_threshold deck brought the supply to 1.8 V in 10 us and
   stopped at 19.2 us (1.65 V) with a time step too small in an npn13G2 of
   the core, with the ride-through devices in place and not without them.
   A 100 us start stopped at 1.14 V. The deck now starts with the 1 us
   ramp of startup_1us and its tolerances.

Open enable pumped above the supply
   With the pull-down alone, an open enable reached 5.2 V on the 1 us ramp
   at ss_cold, 125 C (vdd 2.7 V). The channel of MPD (0.5u/200u, 100 um2)
   forms as its bias comes up and takes its electrons from enable. On the
   1 ms ramp enable floated to 0.6 V at 1 V of supply, before the bias was
   up, and vref reached 9.95 mV. CE, 20u x 20u from enable to vss, holds
   the pin near vss against that charge and the PMOS gates. The same runs
   then read 4.6 mV on the 1 us ramp and 0.19 mV on the 1 ms ramp.

Ready's rise stopped a 100 ms ramp at default tolerances
   Before CE was added, the 100 ms ramp at ss_cold_33 with every block's
   schematic and 1 Ohm stopped at 67.48 ms (2.226 V) with a time step too
   small in Q1 of the core, as ready passed 0.6 V and MNS began to pull
   CS's lower plate to vss. A longer MNS (0.5u/20u), CS switched to vdd
   while ready is low, a weak sink on CS's lower plate in place of MPS,
   and a Schmitt trigger in place of MIP and MIN all stopped within 0.2 ms
   of the same instant. With CE all four ramps ran. The same stop came
   back at 67.54 ms, on both schematic ramps, once ready rose slowly for
   a soft release (below), because MPS and MNS, gated by ready, then
   conducted together for microseconds and tied hold towards vss in a
   loop. Gated by a fast copy of ready, all four ramps ran; that soft
   release was withdrawn, and ready is fast again.

Release overshoot of 5 %
   At ff_hot, 125 C, 2.7 V the buffer slewed out of hold at about 5 V/us
   and vref peaked at 1.260 V. The tap was kicked 85 mV up through the
   input device as the tail swung, fb lagged vref by 1.5 % during the
   slew, and the loop needed about 10 ns to leave slewing, which at 5 V/us
   is about 50 mV. CF at 31.5u x 31.5u (1.49 pF) puts the lead network's
   zero on its pole with inn's 0.23 pF (171.6 kOhm below fb, 26.0 kOhm
   above) and took the peak to 1.2523 V. A 5.4 pF cap_cmim on the tap
   (probe run) took it to 1.2382 V, so the slew was the larger part.

Soft start through a third input device
   A PMOS unit beside MI1 with its gate on a ramp node (ss) removed the
   release overshoot at every corner (0.1 mV worst on both ramps and both
   wake-ups) for about 3 us more settling. ss was held at 0 V by an NMOS
   while the buffer was held and charged at release by about 0.1 uA from
   pbias into 0.3 pF to vdd. It was withdrawn, because ss is driven only
   by that current source, about 4 uS, and gmin stepping keeps it at 0 V
   until ready rises late in the stepping, where the ramp device then
   holds the input pair. core_loop at tt, -40 C, 3.3 V found no operating
   point and psrr at ss_cold, -40 C, 2.7 V fell to a transient operating
   point that did not end, even with ready and ss seeded. A source four
   times as strong with four times the capacitor did not help: at ff_hot,
   -40 C, 2.7 V the buffer_loop_gain operating point fell back to a
   transient one that ended with ss at 0.49 V and vref at 0.71 V. With the
   current source's switch on top of it, the node between them had no
   defined current while the buffer was held, and the buffer_loop
   operating point at ss_cold, 27 C, 2.7 V failed as well.

Slow ready broke the operating point
   A soft release was tried in doric_startup with ready itself as the slow
   node. MIP, the ready inverter's PMOS, was made weak and CRV (32u x 32u,
   1.5 pF) ran from vdd to ready, so that ready followed a supply step and
   its rise let the buffer's MH1 go over a few us. MPS and MNS moved to a
   fast copy of ready (MIA, MIB) and the weak inverter to a full-swing
   input (MIC, MID), since with MIP's gate on hold the ready line fell
   0.60 V below vdd on the supply step at ss_cold, 125 C, where hold lifts
   by about 0.3 V and the strong MIN outweighed the weak MIP. With MIP at
   0.5u/100u the overshoot was 2.3 mV at worst of the points run (ff_hot,
   -40 C, 2.7 V, against 17 mV at 0.5u/50u), ready stayed within 0.15 V of
   vdd on the supply steps, and all four 100 ms ramps ran. The CI run of
   c8446ee then failed at three points: the dc and headroom operating
   points at ff_hot, -40 C, 2.7 V fell back to a transient one and landed
   with vref at 0 V, since ready rises in microseconds and the fallback
   ends sooner, and core_loop at tt, -40 C, 3.6 V found no operating point.
   The same dc point with MIP at 1u/1u and no CRV read 1.1949 V. The slow
   ready was withdrawn, so the release overshoot is unmet and listed in
   signoff/pending.

Core loop passed on a transient operating point
   The loop post now refuses a run whose log shows a transient operating
   point, as the ladder post does. The drawn core's deck at ff_hot, -40 C,
   3.3 V then failed, as it had fallen back in every CI run before. A copy
   of the deck converged with vpg seeded at vdd less 1.18 V or 1.0 V and
   failed with 1.1 V. The core loop decks now seed the whole running state
   (vpg at vdd less 1.18 V, vdrv, ibias, tap, vref, fb, ina and inb), as
   the trim bench's second guess does, and the three decks converge at all
   27 points with no fallback (signoff sim on each, before the CI run named
   in the README).

Coarse trim sweeps were slower
   The merged trim bench first swept 2.7 and 3.6 V in 55 C steps, four
   points. Those sweeps took 8.7 and 10.8 s against 4.7 s for the 34-point
   sweep at 3.3 V, since every point then needed gmin stepping. In 15 C
   steps (12 points) a sample's trimmed deck took 31 s against 35 s for
   34-point sweeps at every supply.

Operating points lost after the centring
   In the CI run of 1720ac2 (start-up of revision 3, gain divider centred,
   CF at 1.49 pF) four operating points that converged in the last landing
   fell back to transient ones or stopped: the ladder deck at ss_cold,
   27 C, 3.3 V, buffer_loop at ss_cold, -40 C, 2.7 V, the supply bench's
   10 us ramp at tt (a time step too small in an npn13G2 of the extracted
   core at 5.3 us), and 3 of 12 op_codes samples. The posts refuse a
   transient operating point, so the rows give no value there. The same
   netlist minus the centring was not run, so which change moved them is
   not known. No fix yet; the rows stand in signoff/pending.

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
   * - ``make ramp-100ms``
     - ss, wcs, -40 C, 3.3 V, default tolerances
     - Passes with the drawn core, OTA and buffer extracted: ready at VDD
       2.218 V, vref peaks at 1.2182 V as the buffer is released and ends at
       1.2079 V (2.226, 1.2149 and 1.2051 V with the schematic core). Before
       the ready latch was removed it stopped at 67.47 ms (Failures).

Stretch rows
------------

psrr_3meg had six recorded attempts and untrimmed_sigma three. Both stay
missed and listed in signoff/pending; they gate nothing.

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

Three more attempts aimed at making stage1 follow VDD, each in probe decks
of the macro with the buffer extracted, read at ss_cold, 125 C, 2.7 V
against 59.1, 23.9, 10.4 and 8.4 dB at 100 kHz, 1, 3 and 10 MHz before:

4. A cap_cmim from stage1 to vdd: 0.1 pF gave 59.0, 23.8, 10.0 and 9.0 dB,
   0.2 pF gave 59.0, 23.7, 9.5 and 10.3 dB and cost 9 degrees of follower
   margin (50.55 degrees at ff_hot, 125 C, 2.7 V). Worse at 3 MHz.
5. 0.2 pF from pbias and from pcasc to vdd, so that the tail and the
   PMOS cascodes follow VDD: 59.1, 23.8, 10.7 and 9.4 dB, 59.75 degrees.
   0.3 dB.
6. The crossing raised, with the tail 1.6 times and the folding sinks
   1.2 times larger (about 14 uA more): 60.2, 24.8, 10.4 and 7.8 dB, but
   the follower margin fell to 48.2 degrees (crossing at 5.65 MHz).

None was kept, so the drawn buffer is unchanged.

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

Second run after the gain trim
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make crossings`` ran again on the drawn schematics with the gain trim
(12u/7.7u segments), with gain_ladder added to its benches, extracted
buffer:

.. list-table::
   :header-rows: 1

   * - Bench and row
     - Worst
     - Where
     - Result
   * - dc, vref_untrimmed
     - 1.1949 to 1.2088 V
     - fast_wcs_hot
     - met
   * - ladder, trim_step and trim_span
     - 0.1956 %, 5.940 %
     - slow_bcs_cold, fast_wcs_cold
     - met
   * - gain_ladder, gain_step and gain_span
     - 0.1036 %, 3.104 %
     - fast_hot_low, fast_wcs_cold
     - met (after the fix below)
   * - core_loop, core_phase_margin
     - 59.8 deg
     - fast_hot_low
     - met
   * - follower, buffer_phase_margin
     - 59.3 deg (extracted)
     - fast_hot_low
     - met
   * - psrr, psrr_100k
     - 58.2 dB, 7 of 7
     - fast_wcs_hot
     - met; slow_bcs_cold now converges
   * - startup_1us, settling and peak
     - 17.9 us, 1.255 V
     - fast_wcs_cold, fast_hot_low
     - met
   * - headroom, saturation_margin
     - 0.0071 V
     - slow_bcs_hot
     - missed as before (MNC), listed in signoff/pending

The first gain_ladder run read a largest step of 2.52 % at slow_bcs_cold and
slow_bcs_hot: gain code 10's operating point had failed gmin and source
stepping, and the transient operating point that replaced it ended with fb
11 mV above the tap (1.2196 V against 1.1906 V). Both ladder decks now run
at gmin 1e-15, and their post script fails whenever the log shows a
transient operating point. The second run above is with that fix.

Third run, with the core, the OTA and the buffer drawn
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

``make crossings`` on eba541a with MNC resized and the power-down devices
in, every macro bench simulating the extracted core, OTA and buffer (merged
netlists), and power_down added to its benches (9 min 12 s on 8 cores):

.. list-table::
   :header-rows: 1

   * - Bench and row
     - Worst
     - Where
     - Result
   * - dc, vref_untrimmed
     - 1.2000 to 1.2131 V
     - fast_wcs_hot
     - met
   * - ladder, trim_step and trim_span
     - 0.1960 %, 5.924 %
     - fast_hot_low, fast_wcs_cold
     - met
   * - gain_ladder, gain_step and gain_span
     - 0.1036 %, 3.104 %
     - fast_hot_low, slow_cold
     - met after the fix below
   * - core_loop, core_phase_margin
     - 67.99 deg
     - fast_hot_low
     - met
   * - follower, buffer_phase_margin
     - 59.31 deg
     - fast_hot_low
     - met
   * - psrr, psrr_100k
     - 59.54 dB, 7 of 7
     - fast_wcs_hot
     - met
   * - startup_1us, settling and peak
     - 17.46 us, 1.2601 V
     - fast_wcs_cold, fast_hot_low
     - met
   * - power_down, current 20 us after enable falls and after 1 ms
     - 65.9 nA, 4.22 nA
     - fast_wcs_hot
     - met
   * - power_down, wake-up after the 1 us pulse and its peak
     - 20.66 us, 1.2599 V
     - fast_wcs_cold, fast_hot_low
     - met
   * - headroom, saturation_margin
     - 0.1234 V
     - slow_cold
     - met; slow_bcs_hot, where MNC kept 0.0071 V, now reads 0.2147 V

The MNC miss of the runs above is gone, and its row has left
signoff/pending. gain_ladder first gave no value at slow_bcs_cold and
slow_bcs_hot (both at 27 C): one code's operating point fell back to the
transient one, which its post script refuses. The deck now seeds vpg at vdd
less 1.1 V beside ready, as the loop decks do; both corners then gave
0.1036 % and 3.116 % with no transient operating point, and the seven-corner
run above followed. The spec's three corners ran in the CI run named in
the README.

Schematics drawn by hand
------------------------

doric_core, doric_ota, doric_startup and doric_buffer are now drawn in
xschem with wires between pins, vdd at the top and vss at the bottom, and
the reason for each size beside its device. The npn13G2 arrays of the core
are vector instances (Q1[3:0], Q2[31:0], Q3[3:0]). The core and the start-up
keep their estimated wire loads, grouped apart from the circuit, and the
buffer has none. doric_trim stays generated by xschem/gen/doric_trim_gen.py,
which tests/test_generated.py still checks. The core and buffer generators
and their helper are gone.

The macro also has a symbol, xschem/doric_ref.sym, pinned as the top level's
doric_ref with the gain pins. It is a subcircuit with spice_primitive set, so
that a schematic of the die netlists an instance line and leaves the
definition to spice/doric_ref.spice. tests/test_symbol.py netlists a placed
copy (tests/cases/doric_ref_pins.sch) and checks its nets against the
.subckt line of spice/doric_ref.spice.

Netlists before and after
^^^^^^^^^^^^^^^^^^^^^^^^^

The device lines of build/xschem/CELL.spice from ``make netlist`` before the
redraw (commit b90c147, netlisted in an export of that commit) were compared
with those after it by ``python3 xschem/compare_netlists.py OLD.spice
NEW.spice``, which sorts them, maps vector instance names back to flat ones
and compares the .subckt and PININFO lines as well. Every device keeps its
name, model, nets and parameters.

========================  ============  ==========
Cell                      Device lines  Result
========================  ============  ==========
doric_core                67            identical
doric_ota                 5             identical
doric_startup             21            identical
doric_buffer              27            identical
========================  ============  ==========

Name mapping, doric_core only:

- XQ1[0] to XQ1[3] were XQ10 to XQ13
- XQ2[0] to XQ2[31] were XQ200 to XQ231
- XQ3[0] to XQ3[3] were XQ30 to XQ33

Nothing matches on these names. The saturation-margin rules of
doric_ref/headroom.py match MOS devices by block and nets, the benches probe
nets and not devices, and no MOS device was renamed. doric_buffer keeps its
device names, nets and even its line order, and after ``make netlist layout``
``signoff extract signoff/doric_buffer.toml doric_buffer`` reports "Circuits
match uniquely".

Same figures at tt
^^^^^^^^^^^^^^^^^^

The redrawn cells give the old figures at tt, compared with the same
commands on an export of the commit before:

- ``signoff sim signoff/doric_ref.toml dc --corner tt --at temp=27 --at
  vdd=3.3`` (extracted buffer): vref 1.20194 V and tap 1.04379 V before and
  after the redraw on b90c147, and 1.20185 V and 1.04379 V before and after
  it on the merge with the gain trim (6ec9e0a). Both round to the 1.2019 V
  of the README's results.
- ``signoff sim signoff/doric_buffer.toml follower --corner tt`` (extracted
  buffer alone): least phase margin 64.93 deg on b90c147 and 64.66 deg with
  the gain trim, at 125 C and 2.7 V, every one of the nine points unchanged
  by the redraw.
- headroom, noise and supply at tt, 27 C, 3.3 V on b90c147: 0.1605 V,
  293.79 nV/rtHz and 158.02 uA, unchanged.

Symbol netlist errors without ports
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

xschem returned 10 with a complete netlist when the placed symbol's trim
and gain nets were named by plain labels, since its check reports a net
with inputs and no driver as an error. The test case drives them from input
ports, as the die's trim logic would.

xschem finds doric_ref.sym by name only with PDK=ihp-sg13g2, as the
Makefile sets it. With PDK naming another kit, the project's folder did not
reach xschem's library path, so the test sets PDK itself.

Drawn core
----------

layout/doric_core.tcl draws doric_core in Magic with the kit's generators,
and takes the npn13G2 cell from the kit's GDS after ``gds readonly true``,
since the kit's Magic generator gives an npn13G2 that the DRC deck refuses.
``make build/layout/doric_core.gds`` writes the GDS and the LEF view, and
doc/img/doric_core_layout.png shows the cell.

- The bipolar array is 10 columns by 7 rows of the kit's cell at 6.7 by
  7.91 um. The outer ring holds 30 dummy units with every terminal on vss.
  Counted from 0 at the bottom, rows 1, 3 and 5 hold Q2 and rows 2 and 4
  both read D 2 1 3 2 2 3 1 2 D (D a dummy, digits the device), so that
  the centroids of Q1, Q2 and Q3 all fall on the array's centre. Base and
  collector are joined on Metal1 beside the emitter, 0.22 um from the kit
  cell's 0.7 um wide emitter Metal1 (M1.e), the emitters run on
  Metal2 rails to vss, and each row's nets run on Metal3 above it. A ptap
  strip lies under every row and above the last, with a column at each
  side, so every collector lies within about 4 um of a tie (LU.b asks
  20 um).
- R1 and R2 share one rppd segment, w=1u l=26.2u, in a row of nine at
  2 um pitch: a dummy, three of R2, R1, three of R2 and a dummy. R2's six
  segments are in series, with the link across R1 on Metal3. RZ
  (l=30.7u) stands beside the row under CC. Every rppd has bar 0, and
  EXTBlock is drawn as a mask hint over the row and over RZ, since Magic
  writes none.
- The PMOS sources lie in one row: a dummy, MPA, MPB, MPC, MPI, MPM, MPI,
  MPC, MPB, MPA and a dummy, then MBP and MBD. Every source is a 2.5u/3u
  finger (MPM one, the others two), and every cascode a 5u/1u finger
  standing over its source unit in the same order. The NMOS driver, its
  cascode and the cascode bias are below them, single fingers as in the
  schematic (see Failures). The band of MNC and MBN0 has its ptap strip
  below it and a ptap column at its west end (Failures met, below).
- CC (cap_cmim, 50 x 50 um) has its top plate on vdrv through TopMetal1
  and its bottom plate on RZ through Metal5. Every port is labelled on a
  Metal4 trunk, bot on Metal3.

The schematic now draws R2 as the vector instance R2[5:0] of six
segments, and its estimated wire loads are gone.

Resistor ratio
^^^^^^^^^^^^^^

Six segments make R2 157.2u long in place of 157u, with five more pairs of
contact heads. With the core as a schematic and the buffer extracted:

- ``signoff sim signoff/doric_ref.toml dc --corner tt --at temp=27 --at
  vdd=3.3``: vref 1.2055 V and tap 1.047 V, against 1.2018 V and 1.0436 V
  with R2 as one segment. The 3.7 mV is about 1.6 PTAT trim steps, well
  inside the span.
- ``signoff sim signoff/doric_ref.toml ladder --corner tt``: largest step
  0.193 %, span 5.985 %, step 2.327 mV.

Sign-off
^^^^^^^^

From ``signoff run signoff/doric_core.toml`` in the CI run named in the
README (SIGNOFF PASS), which simulates the merged netlist of ``make
merged``:

==================  ===================================================
Check               Result
==================  ===================================================
drc                 no violation in the kit's KLayout deck
lvs                 66 devices and 9 ports match; 110 devices extracted
pex                 366.4 fF of wiring (doric_core.wiring_fF), 38.3 fF
                    of it on vpg against the 50 fF estimated before
lef                 3 of 3 items
area                17132 um2 (doric_core.area_um2), 138.5 x 123.7 um
core_phase_margin   69.74 deg worst (ff_hot, 125 C, 2.7 V), 78.66 deg
                    greatest, extracted core
==================  ===================================================

LVS drops the 30 dummy npn13G2 units, the four dummy PMOS and the two
dummy rppd segments, whose terminals all sit on one supply, so none of them
enters the schematic. Magic's extraction keeps them (70 npn13G2 against
the schematic's 40), and ``make merged`` drops every shorted dummy and
merges parallel fingers, so the netlist that every bench simulates holds the
schematic's 40 npn13G2.

Failures met
^^^^^^^^^^^^

- Metal1 space beside the emitter (M1.e). The base-collector strap of each
  npn13G2 unit stood 0.20 um from the kit cell's emitter Metal1, which is
  0.7 um wide over a 1.555 um run, where M1.e asks 0.22 um: 70 spaces, one
  a unit. The strap now starts 0.57 um east of the unit's centre.
- Substrate tie reach (LU.b). The band of MNC and MBN0 had a ptap strip
  only below it, the channel above holding the PMOS ntap, so the far end
  of MBN0 (16 um wide) lay about 20.3 um from a tie. A ptap column at the
  band's west end, joined to the strip below, brings it within about 7 um.

The kit's KLayout deck reports neither: its LU.b flags only a transistor
whose whole Activ lies beyond 20 um of the ties, and its M1.e did not
report these pairs. A KLayout script run on the GDS outside the
repository, reading each rule as written, found both on the earlier
layout and neither after the fix; no check in CI reads these two rules
beyond the kit deck.

Trim bench on the extracted core
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The trim bench was timed at tt on a copy of signoff/doric_ref.toml, once as
it is and once with a ``layout`` key for doric_core as well, each by
``signoff sim -j 2 CONFIG trim --corner tt`` (20 samples, two cores, the
machine shared with other work):

==========================  ===========  ========  ==========  =========
Core in the trim bench      npn13G2      CPU       Wall        Wall,
                            instances                          repeat
==========================  ===========  ========  ==========  =========
schematic                   40           336.2 s   172.5 s     175.0 s
extracted                   70           545.6 s   278.5 s     247.8 s
==========================  ===========  ========  ==========  =========

The extracted core holds 110 devices against the schematic's 66: the 30
dummy units, 12 more MOS (the units split as drawn and four dummies) and
two dummy rppd segments, with 366 fF of wiring. The bench took 62 % more
CPU time. trim2 simulates the same macro and was not timed. Both runs
trimmed every sample.
The worst trimmed error was 0.6105 % on the schematic core and 0.6526 % on
the extracted one. untrimmed_sigma read 0.926 % and 1.152 %, against
0.835 % at tt before R2 was split. With more mismatch instances every
later device draws another value, and 20 samples leave about 16 % of
uncertainty on a sigma, so these runs do not show that the drawn core
spreads more.

Those timings are of Magic's extraction as it stands. With the merged
netlist, the CI run of 43e27fa gave the trim bench's 60 samples (20 at each
corner, eight at a time on 8 cores) 1459 s in all, 24.3 s a sample, and the
CI run of 955320d 2249 s of runs sharing eight cores twelve ways,
about 1500 s of one core, 25 s a sample.

Gain trim and the two-temperature procedure
-------------------------------------------

Gain trim in doric_gain
^^^^^^^^^^^^^^^^^^^^^^^

doric_gain (ports ``vdd vss out fb gain0 .. gain4``) keeps the divider of
5 and 33 units of 1u/20u rppd, but the unit on each side of the tap is
replaced by a fine section. From ``out`` down, the string holds 4 units, 14
segments, the 31 segments of the fine section (taps ``g[0]`` to ``g[31]``),
15 segments and 32 units. A segment is 4u/2.4u rppd, 174 Ohm, a thirtieth of
a unit, so at gain code 16 there are 4 units and 30 segments above ``fb`` and
32 units and 30 segments below, 38/33 as before. Gain code c selects
``g[c]``; ``g[0]`` is nearest ``out``, so a higher code leaves less below
``fb`` and gives a higher vref. A five-level NMOS tree (2u/0.45u, odd inputs
on gaink, even inputs on gaink_b) selects the tap, and the complements are
made from vdd by 1u and 0.5u inverters, as in doric_trim.

The segments are 4u wide because the ratio of unit to segment then moves by
1.6 % over -40 to 125 C (typical rppd), against 4 % for a 1u segment of the
same resistance. Since the ratio enters the gain at code 16 with a weight of
about 2 %, the gain at mid code moves by about 0.03 % over temperature. In
the dc bench at tt the output at code 16 reads 1.2019 V at 27 C, as before,
and 1.2004 and 1.2001 V at -40 and 125 C (schematic, extracted buffer).

Lead capacitors
~~~~~~~~~~~~~~~

CF (1.0 pF) now runs from ``out`` to ``fb`` after the tree. With the tree's
resistance R in series with the divider, the zero and the pole that CF forms
with inn's 0.22 pF stay in the ratio 0.868 (CF + Cin) / CF = 1.06, whatever
R is, so the tree's resistance does not cost phase as it would between CF
and the gate.

With CF alone the macro margin fell from 60.8 to 56.4 degrees (buffer_loop,
ff_hot, 125 C, 2.7 V, extracted buffer, 2u switches). A design deck of the
divider alone (``out`` driven, ``fb`` loaded with 0.22 pF, ff_hot) showed
why. The tree's on half hangs about 0.4 pF of junction and channel
capacitance on the fine section, at the divider's 23 kOhm, and ``fb`` lagged
``out`` by 10.2 degrees at 4.5 MHz against 2.8 degrees for the old divider.
Narrower switches help only in part (7.0 degrees at 1u, 4.7 degrees at 0.6u
without the wire loads). We added CS, a cap_cmim of 44u x 44u (2.9 pF), from
``out`` to ``g[16]``, which makes the string a compensated divider. The lag
at 4.5 MHz is then 1.2 to 1.9 degrees over gain codes 0, 16 and 31, less
than the old divider's, and the macro margin at ff_hot, 125 C, 2.7 V reads
61.7 degrees at code 16, 60.8 at code 0 and 61.9 at code 31.

Wire loads are estimates until the cell is drawn: 20 fF on ``out``, 10 fF on
``fb`` and 2 fF on each tap.

Gain trim figures
~~~~~~~~~~~~~~~~~

gain_ladder bench, all 32 gain codes at trim code 16, 27 C and 3.3 V, from
the CI run on the final 12u/7.7u segments (schematic, extracted buffer):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - Span
   * - tt
     - 0.1034 %
     - 3.110 %
   * - ss_cold
     - 0.1032 %
     - 3.104 %
   * - ff_hot
     - 0.1036 %
     - 3.116 %

Operating points from scratch
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

With the gain tree in place, the ladder bench at tt, 27 C and 3.3 V failed
its operating point at trim code 25 (transient operating point, time step
too small at the core's Q2 units, after gmin and source stepping), and the
first gain_ladder run at tt settled at gain code 0 with ``ready`` low and
vref near 0 V (largest step 98.5 %). Either ``.nodeset v(xdut.xopen.ready)``
at vdd or ``gmin=1e-15`` found the right state (1.2228 V at trim code 25).
Both ladder decks now seed ``ready`` high, as buffer_loop already does. The
ladder at tt then reads 0.1937 % and 6.004 %.

Two-temperature trim
^^^^^^^^^^^^^^^^^^^^

``two_temperature_trim`` in doric_ref/trim.py takes the mid-code readings
at 27 C and at a second temperature, both at 3.3 V. Their differences from
the nominal shape (the typical model by default) give the part's PTAT error
and its constant error; the nominal shape carries the curvature between the
two temperatures. The predicted output of every pair of PTAT and gain codes
is the nominal output of that pair plus the part's errors, scaled by the gain
code's divider ratio, and the pair with the smallest worst error from -40 to
125 C at 3.3 V is chosen, a tie going to the pair nearer mid codes. The
result is flagged clamped when the continuous least-squares pair lies more
than half a step beyond either span.

The second reading is taken at 110 C. With the model's part spread at tt
(200 parts drawn with seed 7) and 0.1 mV of reading error, the worst
predicted error after trim is 0.162, 0.145, 0.154 and 0.152 % for second
readings at 85, 100, 110 and 125 C, so the model's shapes do not decide it.
We chose 110 C because a reading error then reaches the ends of the range
amplified at most 1.18 times (1.0 at 125 C, 1.4 at 85 C), while a handler a
few degrees off still reads the part inside the range that the model is
fitted over. The procedure refuses a second temperature within 40 C of the
first, where a 0.1 mV reading error already moves the -40 C end by more than
a gain step.

trim2 bench
~~~~~~~~~~~

The trim2 command bench reads each sample at mid codes at 27 C and at
110 C (``.temp`` after the header, read back from each log), trims both
codes against the typical model, and sweeps the trimmed part from 125 to
-40 C at 2.7, 3.3 and 3.6 V. Results with 20 samples at each corner
(schematic, extracted buffer):

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst error
     - Sample
     - Predicted worst
   * - tt
     - 0.2175 %
     - 6
     - 0.067 to 0.122 %
   * - ss_cold
     - 0.1556 %
     - 9
     - 0.079 to 0.127 %
   * - ff_hot
     - 0.2326 %
     - 6
     - 0.072 to 0.118 %

The row (at most 0.5 %) holds for every sample. The samples that read
lowest (1.17 to 1.18 V, PTAT codes 25 to 29) keep the largest errors, 0.19
to 0.23 %, about twice what the procedure predicts, so part of their error
lies outside the PTAT and constant shapes or scales with the PTAT code.

A sample takes about 33 CPU seconds against about 23 for the trim bench
(11 min 3 s of CPU for 20 samples at tt, against 69 s for 3 samples of the
trim bench), 1.4 times as long, of which about 0.5 s is the procedure's
table of 1024 code pairs from the model.

The macro's operating point from scratch failed now and then in these
decks: a tt sample at 110 C, an ss_cold sample's sweep at 3.6 V from 125 C
with ready seeded, and another ss_cold sample at 27 C with the designed
state seeded (time step too small at the core's Q2 units, after gmin and
source stepping). The bench now tries each deck with ready seeded, then
with the designed state as buffer_loop seeds it, then bare. At ff_hot,
sample 6 needed the bare deck for its sweeps, whose mid-code reading came
out 10 uV from the first (reltol leaves about 120 uV), so the bench accepts
the same part within 50 uV where the trim bench asks 1 uV.

Macro margin at the end gain codes
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

buffer_loop prints the macro margin at gain codes 0 and 31 beside the mid
code (schematic, extracted buffer). Worst of each corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Follower
     - Code 16
     - Code 0
     - Code 31
   * - tt
     - 62.8 deg
     - 66.2 deg
     - 65.3 deg
     - 66.4 deg
   * - ss_cold
     - 66.7 deg
     - 69.7 deg
     - 68.9 deg
     - 69.8 deg
   * - ff_hot
     - 57.7 deg
     - 61.7 deg
     - 60.8 deg
     - 61.9 deg

Every worst is at 125 C and 2.7 V. The follower margin at ff_hot moved from
58.0 to 57.7 degrees, since CS now loads vref through the string, and the
macro margin from 60.8 to 61.7 degrees.

The first version of the bench reached the end codes with alterparam and
reset after the mid-code runs. Its operating point from scratch at gain code
31 fell back to a transient one at tt, -40 C, 3.6 V and left that macro held
(no unity crossing), and failed outright at ss_cold, 27 C, 3.6 V. Each end
code is now a macro of its own in the same deck, seeded as the others, which
gives 69.2, 71.8, 71.0 and 71.7 degrees at tt, -40 C, 3.6 V.

Supply rejection and saturation margins
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

psrr at ff_hot (9 conditions): psrr_100k at least 62.5 dB (125 C, 2.7 V),
psrr_3meg 10.6 dB at worst (stretch, unmet as before). At ss_cold, 125 C,
2.7 V, the README's worst point (49.2 dB), it now reads 58.3 dB, with the
tap's share at 51.7 dB and the buffer's own (with doric_gain) at 53.1 dB: the
gain tree's gate charge reaches the output with the opposite sign to the
trim tree's. At ss_cold, -40 C, 2.7 V the psrr deck's operating point fell
back to a transient one that had not ended after 20 minutes, so psrr_100k
has no value there.

Short segments and the operating point
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The psrr deck at ss_cold, -40 C, 2.7 V (schematic, extracted buffer) stayed
in its transient operating point with ready seeded, with the designed state
seeded, and with gmin=1e-15, each cut off after 4 minutes. ngspice warned of
a singular matrix at string nodes of doric_gain (``a[11]``, ``l[23]``,
``xrb[11]``), where the 2.4u segments see the largest field for a given
voltage during the Newton steps. In a copy of the same deck with the
segments drawn 12u/7.2u (same squares), the operating point converged at
once, without any seed (1.2034 V); at 8u/4.8u it still fell back to a
transient operating point. The 12u/7.2u segment reads a unit / 32.2 at typical
and moves only 0.4 % over -40 to 125 C, so a segment near 12u/7.7u would keep
a unit / 30. It carries ten times the area, so CS must be sized again against
the larger string capacitance, and dc, both ladders, buffer_loop, psrr and
trim2 run again. The segments are now 12u/7.7u (a unit / 30.19 at typical, 30.15 to
30.26 over -40 to 125 C) and CS is 56u x 56u (4.7 pF), which brings the
divider's lag at 4.5 MHz back to 1.1 degrees (design deck, ff_hot). After
the change (schematic, extracted buffer): dc at tt, 27 C, 3.3 V reads
1.2018 V; psrr at ss_cold, -40 C, 2.7 V converges without a transient
operating point and reads 58.6 dB at 100 kHz and 10.9 dB at 3 MHz;
buffer_loop at ff_hot, 125 C, 2.7 V reads 57.4 degrees in follower and 61.9,
60.5 and 61.7 degrees in the macro at gain codes 16, 0 and 31; the planted
fault reads 1.2334 V at tt; gain_ladder at tt reads 0.1034 % and 3.110 %,
ladder at tt 0.1937 % and 6.004 %, and trim2 at tt with 5 samples 0.098 to
0.146 % (23 to 27 s a sample). The operating-point failures met earlier in the
ladder, buffer_loop and trim2 decks may share this cause; their seeds stay.
The trim2 and margin tables above were taken with the 4u/2.4u segments and
CS of 44u x 44u; the README and the datasheet give the CI figures of the
final cell.

The headroom bench printed vsat for every PSP device, and ngspice reads the
brackets of a vector instance's name as an index, so it stopped at
doric_gain's tree. It now prints only the devices that it judges; doric_gain's
switches and inverters are exempt like doric_trim's.

Model of the output
-------------------

doric_ref/model.py gives vref against temperature, supply, the PTAT trim code
and the gain code, with its parameters from block simulations at one corner.
The output is the buffer's closed-loop gain times the tap, less the buffer's
offset, plus a line term:

- tap = Vbe3(T) + I(T) (R2(T) + R_k r(T)), where R_k is the ladder's
  resistance below tap k at 27 C and r(T) = 1 + tc1 (T - 27) + tc2 (T - 27)^2
  is the ladder's rppd.
- gain = 1 / (beta_g (1 + 1 / L_g)), where beta_g is the divider fraction at
  gain code g and L_g = L_16 beta_g / beta_16. L_16 follows from the measured
  closed-loop gain at code 16.
- vref = gain (tap - Vos(T)) + S(T) (vdd - 3.3 V), with one line slope S
  below 3.3 V and one above.

Vbe3, I, R2, the buffer's gain and offset and the line slopes are tables on a
5 C grid from -40 to 125 C, interpolated linearly. Between grid points the
curvature of Vbe3 leaves about 3 uV. The rppd coefficient of the ladder is a
quadratic fit (residue 1e-7 of the value). R2 keeps a table of its own,
because at 1 um width its temperature coefficient differs from the ladder's
4 um rppd by 0.71 to 0.86 % of its value over the range.

The typical set is doric_ref/parameters/tt.json, written by the model bench at
tt and copied by ``make model-parameters``.

Model bench
^^^^^^^^^^^

``signoff sim signoff/doric_ref.toml model --corner X`` runs
doric_ref/model_bench.py. Every deck includes signoff's header and netlists,
sets ``.temp 27`` after the header and checks the analysis temperature in its
log, and every temperature sweep runs from 125 C down and is checked against
its grid.

.. list-table::
   :header-rows: 1

   * - Deck
     - Circuit
     - Gives
   * - core
     - start-up, core, OTA and trim string at code 16, ibias into the
       buffer's bias diode
     - Vbe3, v(bot), v(top) and the tap against temperature, .noise at the
       tap
   * - ladder
     - doric_trim alone, 8.1 uA forced through it
     - R_k for the 32 codes at 27 C, string resistance against temperature
   * - gain
     - doric_gain alone, 1.2 V on its top
     - beta_g for the 32 gain codes at 27 C
   * - buffer
     - buffer and doric_gain biased by the core, input from a source, 20 pF
       and 40 kOhm load
     - gain and offset against temperature (two inputs), tap-to-vref gain
       and .noise at vref with a quiet input
   * - line
     - macro at code 16
     - reading at 27 C and 3.3 V, sweeps at 2.7, 3.3 and 3.6 V
   * - mismatch (20 seeds)
     - core alone over temperature; buffer and divider biased by the
       fixture's copy of the ibias branch
     - spread of the tap, split into a PTAT part and a constant part, and the
       buffer's input-referred spread
   * - trimmed
     - macro at the code that trim_code gives for the reading
     - vref from -40 to 125 C at 3.3 V, every 2.5 C

The I of branch C is the ladder's voltage over its resistance at each
temperature. The mismatch runs use the header with the kit's mismatch
sections and seeds 1 to 20, one draw a run, because ngspice's ``mc_source``
kept the first draw. The bench prints agree_mv, the largest difference between
the trimmed sweep and the model at the same codes, and with no row
model_sigma_pct and model_vn_10k_nv.

Results
^^^^^^^

Model bench on the drawn schematics of the core, OTA, start-up and buffer
with the gain trim in doric_gain, every block as a schematic except the
extracted buffer:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Compared with
   * - agree_mv (at most 1 mV)
     - 0.042
     - 0.041
     - 0.042
     - trimmed macro, code 15, 13 and 17
   * - model_sigma_pct
     - 0.832 %
     - 0.830 %
     - 0.833 %
     - trim bench at tt, same netlists: 0.837 % over the 20 readings
   * - model_vn_10k_nv
     - 293.95
     - 306.5
     - 281.1
     - noise bench at tt, same netlists: 293.96 nV/rtHz
   * - CPU time of one run
     - 140 s
     - 121 s
     - 117 s
     -

The last CI run (generated schematics) gave untrimmed_sigma 1.27 % at tt, and
the model gave 1.210 % on the same netlists. On the drawn schematics both
20-sample figures moved together, to 0.837 and 0.832 %, with the same seeds.
The nominal output did not move (the Vbe3 table agrees to 1e-11 V), so the
change is in the draws. With 20 samples a sigma is known to about 16 %.

The agreement is set by the simulator rather than the model. Below 57.5 C
the model is within 6 uV of the trimmed macro. From 57.5 to 122.5 C it reads
up to 42 uV low, at the grid points and between them alike. Copies of the tt
decks at reltol=1e-6 (outside the bench) show why: the core deck's tap moves
by up to 37 uV there, the trimmed sweep by 6 uV or less, and the buffer's
sweep not at all. Against the trimmed sweep at 1e-6 the model is within
0.1 uV below 57.5 C. We keep the project's reltol=1e-4 in every deck, since
42 uV is 4 % of the limit. Before the trimmed sweep took points between the
grid's, it agreed to 0.1 uV, which did not test the interpolation.

Trim yield
^^^^^^^^^^

``make trim-yield`` runs the model bench at each corner and then
``python3 -m doric_ref.trim_yield build/model/tt.json build/model/ss_cold.json
build/model/ff_hot.json``. It draws 1,000 parts a corner from that corner's
spread (seed 2026), trims each with trim_code from its reading at 27 C and
3.3 V, and with two_temperature_trim from readings at 27 and 110 C against the
typical model, and checks the output from -40 to 125 C at 2.7, 3.3 and 3.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - One temperature, within 1.5 %
     - Worst
     - Two temperatures, within 0.5 %
     - Worst
   * - tt
     - 100.0 %
     - 0.747 %
     - 100.0 %
     - 0.133 %
   * - ss_cold
     - 100.0 %
     - 0.737 %
     - 100.0 %
     - 0.137 %
   * - ff_hot
     - 100.0 %
     - 0.703 %
     - 100.0 %
     - 0.142 %

These figures are from the model, on the drawn schematics with the final
gain trim (12u/7.7u segments) and the extracted buffer, with
doric_ref/parameters/tt.json refreshed from the same run. The yield script
took about 8 minutes on one core after the three model benches. On the
generated schematics, whose spread read 1.21 %, the same run gave 100.0,
99.8 and 100.0 % after one temperature (worst 1.154, 1.723 and 1.444 %, the
ss_cold misses being parts beyond the PTAT span) and 100.0 % at every corner
after two (worst 0.279 %).

Spread from 100 samples
^^^^^^^^^^^^^^^^^^^^^^^

A 20-sample sigma is uncertain by about 16 % (one sigma), and the order of
the netlist alone has moved the CI figure by more than that, since it
decides which device gets which draw. ``make model-spread`` fits the
model's spread from 100 mismatch samples at tt, seeds 101 to 200, which no
CI run uses (benches/model_spread.toml, ``python3 -m doric_ref.model_bench
--samples 100 --first-seed 101``), and then runs the yield script with that
spread on each corner's nominal tables from the model bench. The last run,
on the final circuit of revision 4's first step (core, OTA and buffer
extracted), took 362 s of CPU for the fit and about 450 s for the yield:

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed sigma
     - One temperature, within 1.5 %
     - 99.9th percentile
     - Worst of 1,000
     - Two temperatures, within 0.5 %
     - 99.9th percentile
     - Worst of 1,000
   * - tt
     - 1.228 %
     - 100.0 %
     - 1.063 %
     - 1.253 %
     - 100.0 %
     - 0.200 %
     - 0.226 %
   * - ss_cold
     - 1.221 %
     - 99.8 %
     - 1.529 %
     - 1.814 %
     - 100.0 %
     - 0.242 %
     - 0.283 %
   * - ff_hot
     - 1.231 %
     - 100.0 %
     - 1.201 %
     - 1.450 %
     - 100.0 %
     - 0.177 %
     - 0.236 %

These are model figures. The spread from 100 samples (1.23 %) is about
half as large again as the 20-sample figure of the CI run, as the earlier
100 held-out seeds (1.09 %) had shown. The budget of a 1.2 % 99.9th
percentile after the one-temperature trim is missed at ss_cold (1.53 %)
and just met at ff_hot (1.20 %), because the parts beyond the PTAT span
keep their error. The two-temperature trim keeps its 0.3 % budget at every
corner.

Limits of the model
^^^^^^^^^^^^^^^^^^^

- The spread keeps the tap's error as a part in proportion to absolute
  temperature (sigma 9.2 mV at 27 C, tt) and a constant part (sigma
  5.1 mV), correlated at -0.38, and the buffer's as a constant input offset
  (sigma 1.0 mV). An error of another shape over temperature is not drawn.
- The core's and the buffer's spreads are taken as independent, and so are
  their noise sources.
- Noise is at 27 C, 3.3 V and mid codes only.
- The line slopes come from the macro at code 16; their change with code is
  not modelled.

Failures met
^^^^^^^^^^^^

- Mismatch with ``mc_source``. Each pass of a control loop with ``setseed``
  and ``mc_source`` gave the same tap to 10 digits, so the draws were not
  redrawn. Each seed now gets its own run with its own header.
- Slow mismatch sweeps. A three-point sweep (125, 42.5 and -40 C) of the core
  and buffer together took 14 s a sample, with gmin stepping at each point.
  The core alone is now swept in 16.5 C steps (2.3 s) and the buffer takes
  one operating point at 27 C (2.1 s), which brings the bench to about
  130 s of CPU a corner.

Trim bench sweeps at 2.7 V from 125 C
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The trim bench at tt on the merged netlists (drawn schematics and the gain
trim, 4u/2.4u segments) gave no figure for samples 6, 10, 13 and 19. Their
trimmed sweeps at 2.7 V stopped at 125 C with "Transient op failed, timestep
too small" in a Q1 unit, after gmin and source stepping had failed. A copy
of sample 6's deck with only ``ready`` seeded ran in 21 s. The trim bench
now tries the same three starting guesses as trim2 and accepts the same part
within 50 uV. At tt with 20 samples, two samples then needed the designed
state as their guess, and every sample gave a figure.

Drawn OTA
---------

layout/doric_ota.tcl draws doric_ota with the band router of the buffer's
script: rows of PCell units, drains and gates rising on Metal2 to Metal3
buses above their row, sources falling to the tie strip below it, and Metal4
trunks west of the array that join the buses and carry the port labels.
From the bottom up the cell holds:

- MT alone in a well on vdd. Its drain riser lands on the tail tie of the
  pair's well just above it, and vbp is one short bus to its trunk.
- Two rows of the input pair in one well on tail. M1 and M2 are eight units
  each of two 10u/2u fingers, in the order 1 2 2 1 1 2 2 1 in the lower row
  and 2 1 1 2 2 1 1 2 in the upper one, so that both devices share one
  centroid. A dummy unit with every terminal on tail ends each row.
- The loads between two substrate ties, four 4u/5u units a device in the
  order 3 4 4 3 3 4 4 3, with a dummy on vss at each end.

LVS drops the shorted dummies after merging the parallel fingers, so the
schematic carries none. doc/img/doric_ota_layout.png shows the cell.

Results
^^^^^^^

From ``signoff run signoff/doric_ota.toml`` in the CI run named in the
README unless the table says otherwise. That configuration simulates the
merged netlist of ``make merged``: Magic's extraction with its parallel
fingers merged and its shorted dummies dropped (see Failures). The first
rows below were taken before that step was part of the flow.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - DRC, LEF
     - No violation, LU.b included. LEF 73.22 x 53.81 um with 6 pins.
   * - LVS
     - 5 devices and 6 ports match. The layout holds 51 devices, 10 of them
       dummy fingers.
   * - doric_ota.area_um2
     - 3979.2 um2
   * - doric_ota.wiring_fF
     - 257.8 fF in all. By net, each coupling counted on both of its nets:
       tail 128.1, d1 97.4, inn 82.7, inp 82.1, out 68.6, vss 48.7, vdd 4.1
       and vbp 3.9 fF.
   * - ota_loop.pm_deg, Magic's extraction unmerged (development copy)
     - 67.3 to 75.8 degrees at the 15 points that converged, none at the
       other 12.
   * - ota_loop.pm_deg, merged netlist, before the loop decks' seeds
     - 66.96 degrees worst, at ff_hot, 125 C, 2.7 V. The schematic gives
       69.05 and the extracted layout 67.30 degrees at ff_hot, 27 C, 2.7 V.
   * - ota_loop.pm_deg, merged netlist, as signed off
     - 69.07 degrees worst, at ff_hot, 125 C, 2.7 V, and at most 78.03.
       Between the two rows the start-up gained its power-down devices and
       the deck its seeds (Failures, loop decks).
   * - Saturation margin of M1 and M2, merged netlist
     - 0.216 V least, at ff_hot, 125 C, 2.7 V (headroom bench at 2.7 V over
       -40, 27 and 125 C, and at 3.6 V at -40 and 27 C). The macro's least
       stays 0.1232 V at ss_cold, -40 C, 2.7 V, as on the schematic.

Making the first M1 unit of the lower pair row an M2 unit (line 24 of the
script) fails LVS with M1 at W=140 and M2 at W=180 against 160.

Power-down
----------

enable high runs the macro and enable low powers it down. Every power-down
device sits in doric_startup, so the core and the OTA keep their ports.
With enable low, the gate line vpg sits at vdd, so every current mirrored
from it stops, and the driver MND is cut at its gate, so the vpg switch
carries no current. MH0 and MH1 carry none either, since hold sits at vdd.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - With enable low
   * - MEP, MEN
     - 1u and 0.5u, L=0.5u
     - enable_b at vdd (plain CMOS on vdd)
   * - MPG
     - 0.5u/0.5u PMOS
     - holds vpg at vdd (0.5u keeps its overlap on vpg under 1 fF)
   * - MDD
     - 1u/1u NMOS
     - pulls vdrv, with CC and the driver's gate, to vss
   * - MUE
     - 0.5u/0.5u PMOS
     - disconnects the weak pull-up MU from kick
   * - MKD
     - 0.5u/1u NMOS
     - holds kick at vss, so MK stays off
   * - MHE
     - 1u/0.5u PMOS
     - lifts hold, so ready falls at once and the buffer holds vref at 0 V
   * - CU
     - 15u x 15u cap_cmim
     - keeps pullup near vdd (Failures)
   * - CM
     - 15u x 15u cap_cmim
     - keeps hh0 near vdd (Failures)

When enable rises, MUE hands MU's charge to kick, MK pulls vpg down and the
core starts as it does at power-up. vref stays at 0 V until ready and then
settles. vpg rises up to 0.34 V above vdd for a few tens of ns as kick
jumps, which only holds the PMOS sources off harder.

The power_down bench holds the limits of this mode. It runs the macro from a
1 us supply ramp, pulls enable low through 1 kOhm with 5 ns edges for
1 ms, and then gives a 1 us low pulse. Worst over tt, ss_cold and ff_hot at
-40, 27 and 125 C and 2.7 and 3.6 V, with the drawn core, OTA and buffer
extracted (``signoff sim signoff/doric_ref.toml power_down``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst
     - Where
   * - Supply current 20 us after enable falls
     - 67.4 nA
     - ff_hot, 125 C, 3.6 V
   * - Supply current at the end of the low period
     - 5.38 nA
     - ff_hot, 125 C, 3.6 V
   * - vref with enable low
     - 4.5 uV
     - ss_cold, 125 C, 2.7 V
   * - Wake-up to 1 %, after 1 ms low
     - 18.9 us
     - ss_cold, -40 C, 3.6 V
   * - Wake-up to 1 %, after a 1 us pulse
     - 20.0 us
     - ss_cold, -40 C, 3.6 V
   * - Peak of vref during a wake-up
     - 1.2599 V
     - ff_hot, 125 C, 2.7 V

The current 20 us after enable falls is still the tail of the discharge of
the core's nodes, and the current at the end is leakage. signoff first
failed the power_down_vref row, reading 0.0045 mV against 10 mV as a figure
printed without its unit prefix; the bench now lists vref_off_mv under
as_printed. A development deck of the same
sequence on the schematic blocks, before the drawn core, gave at most
54 nA, 8.2 nA, 2 uV, 19.3 us and 1.2506 V.

Before the drawn blocks, at tt, 27 C, 3.3 V with the extracted buffer,
psrr_100k read 61.5975 dB against 61.5979 dB before the power-down, the
supply current 158.138 uA against 158.023 uA (the MH chain's 0.12 uA), and
the saturation margin 0.1619 V over 153 judged devices as before. With the
drawn core, OTA and buffer the same benches read 61.78 dB, 157.94 uA and
0.1627 V, and startup_1us and startup_1ms at every corner give 17.10 us
and 0 us of settling and peaks of 1.2601 and 1.2544 V.

Default tolerances
^^^^^^^^^^^^^^^^^^

An integrator's deck runs the macro with ngspice's defaults. The
configurations signoff/integration.toml (the drawn blocks) and
signoff/integration_schematic.toml (every block's schematic) set only
``method=gear reltol=1e-4``. They run in CI and hold the 100 ms ramps of
``make ramp-100ms``, with 1 Ohm of supply resistance and with none, and
op_codes (drawn blocks only), a plain operating point at trim codes 4
and 28 at 27 C with a temperature sweep from -40 C up after each. Before
revision 4, ``signoff sim benches/integration.toml op_codes --corner tt
--samples 12`` gave, over
the 24 operating points and 24 sweeps of 12 mismatch samples:

.. list-table::
   :header-rows: 1

   * - Circuit
     - Operating points that fell back
     - Sweeps that fell back
     - Result of the fallback
   * - Before power-down (25e19f7)
     - 0 of 24
     - 1 of 24
     - sample 3 at code 4 landed with ready low and vref at 0 V
   * - Final, schematic core
     - 0 of 24
     - 1 of 24
     - sample 11 at code 4: the transient operating point failed

The samples are not the same parts, because the added devices move the
mismatch draws. A sweep that fell back did so at its first points (-40 to
-30 C), after singular-matrix warnings at doric_gain's string nodes and the
rppd model's vmax warnings, which a Newton step gives when it puts volts
across single segments. On the failing sample of the final circuit, a plain
operating point at -40 C failed as well, and succeeded at once with
``.nodeset`` on vpg at vdd less 1.18 V. The same sample swept from 125 C
down to -40 C ran without a fallback, while the sweep from -40 C up still
fell back with gmin 1e-15 alone and with the three start-up options.

Start-up from zero current at -40 C still needs the options. With the
defaults, the 1 us ramp (startup_1us, extracted buffer) stopped 0.1 to
0.15 us into the ramp at 4 of 6 points (tt, ss and ff at -40 C, 2.7 and
3.6 V), while the 1 ms ramp passed at all six. In the development deck,
which reaches the running state on a 1 ms ramp, 11 of 12 wake-ups at -40 C
ran with the defaults and the wake-up after the 1 us pulse at ss_cold,
2.7 V stopped 0.98 us after enable rose. chgtol 1e-16 alone cleared it.

Mode changes
------------

doric_startup is as in revision 3. The ride-through, the enable pull-down
and the hysteresis below were built and run, and withdrawn; their rows stay
in signoff/pending with the reason.

Ride-through (withdrawn)
^^^^^^^^^^^^^^^^^^^^^^^^

A supply step must never release the buffer's hold on a running macro. CH
(1.35 pF from vdd to hold) keeps ready low on a fast power-up ramp, and on a
running macro it lifts hold by nearly the whole step. CS (40u x 40u,
2.4 pF) was hung from hold to hs. While ready was low, MPS shorted it, so
CH alone lifted hold on a fast ramp. Once ready was high, MNS tied hs to
vss and a 0.9 V step in 100 ns lifted hold by about 0.3 V. supply_step
then read ready at most 77 mV under vdd and vref from 1.1055 to 1.3078 V,
back within 1 % in under 0.4 us, at every corner and -40/27/125 C (before
CE was added). With CS, MPS, MNS, the enable pull-down and CE, the CI run of
452618d lost three 1 ms supply ramps at -40 C (time step too small in the
core at 0.83 ms, as ready rose), and the core loop at ff_hot, -40 C, 2.7 V
and the gain ladder at ss_cold, 27 C, 3.3 V to transient operating points.
Those rows had been met with the start-up of revision 3, so the start-up
went back to it.

Release
^^^^^^^

The release still overshoots. At ff_hot, 125 C, 2.7 V the buffer slews out
of hold at about 5 V/us and vref peaks about 52 mV above its final value.
Three soft releases were tried and withdrawn, each because it broke the
macro's operating point at some corner (Failures): a third input device on
a ramp node inside the buffer, ready rising through a weak pull-up with its
gate on hold, and the same with its gate on a full-swing copy of ready. The
overshoot rows stay in signoff/pending with their figures. The peak stays
under the 1.32 V row at every point.

Enable (withdrawn)
^^^^^^^^^^^^^^^^^^

MPD (0.5u/200u NMOS) pulled enable to vss at all times, biased by MB1 and
MB2 (0.5u/200u and 0.5u/50u diodes in series from vdd) at 0.05 to 0.27 uA.
It drew 37 to 66 nA from the pin's driver at 3.6 V, and with CE (20u x 20u)
held an open pin low on both supply ramps (enable_open: at most 205 nA and
6.0 mV). It was withdrawn with the ride-through. Enable's levels, from the
enable_levels deck (enable ramped up and down over 1 ms each through
1 kOhm, with the pull-down in place; the inverter MEP, MEN and the PMOS
devices MPG and MHE that set them are those of revision 3):

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd
     - Inverter switches
     - Core released (rising)
     - ready rises
     - ready falls
     - Core held (falling)
   * - tt, 27 C
     - 2.7 V
     - 1.233 V
     - 1.838 V
     - 2.057 V
     - 1.981 V
     - 1.254 V
   * - tt, 27 C
     - 3.6 V
     - 1.631 V
     - 2.622 V
     - 2.984 V
     - 2.879 V
     - 1.691 V
   * - ss_cold, -40 C
     - 2.7 V
     - 1.216 V
     - 1.708 V
     - 1.956 V
     - 1.866 V
     - 1.231 V
   * - ss_cold, -40 C
     - 3.6 V
     - 1.613 V
     - 2.491 V
     - 2.902 V
     - 2.770 V
     - 1.652 V
   * - ff_hot, 125 C
     - 2.7 V
     - 1.258 V
     - 2.021 V
     - 2.234 V
     - 2.165 V
     - 1.293 V
   * - ff_hot, 125 C
     - 3.6 V
     - 1.658 V
     - 2.802 V
     - 3.108 V
     - 3.026 V
     - 1.945 V

A low level is at most 0.45 vdd and a high level at least vdd less 0.46 V.
MPG and MHE are PMOS devices on vdd, so a high level from a lower rail
does not wake the macro.

Ready's threshold
^^^^^^^^^^^^^^^^^

The ready_threshold deck ramps the supply up and down at 1 V/ms in one run.
ready rises at 2.10 to 2.43 V at the corners and at up to 2.562 V in the
crossings (slow_bcs_hot), and the two thresholds read 77 to 113 mV apart.
Those figures are of the withdrawn start-up with CS. The difference is
hold's lag behind the ramp and CS's charge step, not a hysteresis of the
circuit (Failures, hysteresis on hold).

Centring
^^^^^^^^

doric_gain's divider moved by five segments from above fb to below it and
two more below (RA 9, RB 17 segments of 12u/7.7u), which sets the gain at
gain code 16 to 1.1462 in place of 38/33. vref at tt, 27 C, 3.3 V and mid
codes reads 1.20001 V (dc bench, extracted core, OTA and buffer) against
1.2056 V before. The gain span at ss_cold, 27 C, 3.3 V reads 3.098 %
against 3.104 % before.


CI time
-------

The CI run of 83cfe98, the first with the core and the OTA drawn, took
33 min 18 s on 8 cores, four of its runs failing their operating point
(Failures, loop decks). With those mended (43e27fa), ``.ci/run`` on a clean
clone passed in 31 min 50 s. Its run folders give the time of each run;
the runs of doric_ref's spec summed to 11441 s of one core:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Sum of run times
     - Longest run
   * - buffer_loop_gain
     - 27
     - 1728 s
     - 288 s, ss_cold, -40 C, 2.7 V
   * - trim2
     - 60
     - 1690 s
     - 112 s
   * - buffer_loop
     - 27
     - 1624 s
     - 262 s, tt, -40 C, 3.3 V
   * - trim
     - 60
     - 1459 s
     - 136 s
   * - power_down
     - 18
     - 1028 s
     - 106 s, tt, -40 C, 3.6 V
   * - psrr
     - 27
     - 842 s
     - 143 s, tt, -40 C, 2.7 V
   * - the other eleven
     - 
     - 3070 s
     - 127 s, gain_ladder

signoff ran the spec's runs eight at a time, so the stage took 1453 s. The
faults stage took 296 s: signoff gave each of the three faults two
workers, and vdrv_pulldown_wrong_polarity ran its 18 power_down runs in nine
rounds. The three block configurations took 95 s one after another.

At -40 C the two buffer decks spent about 95 s in ngspice's direct Newton
iteration, with the rppd model's vmax warnings, before dynamic gmin stepping
found the point in 9 s. Both decks now set ``noopiter``, which starts at the
gmin stepping: buffer_loop's 27 runs took 75 s on 8 cores and
buffer_loop_gain's 71 s, and every phase margin is within 0.0003 degrees of
the run before. With that change alone (eba541a), ``.ci/run`` on a clean
clone passed in 24 min 21 s: doric_ref's spec took 1061 s, its runs summing
to 8396 s, and its faults stage 290 s, still held by the power_down fault.
That run also tried the three block configurations at once; they took 92 s
against 95 s one after another, since their spec runs fill the cores, so
``make check`` runs them one after another again.

signoff queues the runs in the order of the rows, and power_down's rows
came last, so its 89 s runs at -40 C ended the spec stage with most cores
idle. The own rows of signoff/doric_ref.toml now start with the power_down
rows and the gain ladder's, whose runs take longest.

The CI run of 2a42e1f, with that order, passed in 27 min 42 s. Its runs
summed to 9496 s against 8396 s, the trim bench's alone to 1604 s against
1283 s with no change to it, so the machine's own spread is about a tenth.
The model bench's two corner runs, queued with their row near the end,
ended its spec stage (1219 s), and its faults stage took 5 min again. In
every CI run each fault ran two runs at a time on 8 workers, so the
power_down fault's 18 transients took nine rounds after the other faults
had ended. The model's corner row now leads the own rows, and ``make
check`` gives signoff half as many workers again as cores (``-j 12`` on 8),
which leaves four to each fault; each ngspice run keeps one thread.

The CI run of 955320d, with both changes, passed in 25 min 49 s: its
faults stage took 167 s, against 290 s, but its spec stage 1262 s. Its runs
took half as long again each, as twelve shared eight cores, and their sum
over 1.5 was about 9970 s, against 9496 s for 2a42e1f and 8396 s for
eba541a, so the extra workers did not speed the spec stage up, and the
machine ran slower than for eba541a. The CI run of 6cc62b7, which changed
only comments, passed in 22 min 46 s with the same figures: spec stage
1106 s, faults stage 164 s. So the aim of 25 minutes is met with the
workers and the row order above when the machine runs at the speed of the
eba541a run, and missed by under a minute when it runs as for 955320d.
What is left to take out is simulation:
the trim benches (about a third of the spec's time), psrr's runs at
-40 C, which spend about 100 s each in gmin stepping, and power_down's at
-40 C.

Tried and not kept:

- noopiter on psrr: at ss_cold, -40 C, 2.7 V the operating point then failed
  dynamic and true gmin stepping and source stepping. With gmin 1e-15 and
  the loop decks' seeds as well it fell back to the transient operating
  point and ran for over 10 minutes.
- noopiter on the ladder decks: no faster (113 s at tt), since each code's
  operating point is found by gmin stepping either way.
- noopiter on the core loop decks: at tt, -40 C, 2.7 V the operating point
  fell back to the transient one and failed.
- KLU, ngspice's other sparse solver, on power_down: the run at tt, -40 C,
  2.7 V took 35 s against 78 s with the same figures to 1.2 pA and 3 ns,
  but the runs at ff_hot, 125 C took over six minutes against 25 s. KLU is
  also recorded as breaking .noise (signoff notes on tool traps).
- itl1=25 on psrr: its runs at -40 C were no faster, since their time is
  spent in gmin stepping.
- A largest time step of 5 us in place of 0.5 us on power_down: the 1 ms
  low period took 578 points in place of 2343, but the run at tt, -40 C,
  2.7 V was no faster, since its time goes into the start-up and the
  wake-ups.
- chgtol 1e-15 on power_down: 61 and 63 s against 74 and 73 s at tt and
  ss_cold, -40 C, 2.7 V, while 3e-16 stopped the run at tt at its 41st
  point, so the setting stays at 1e-16.

power_down's runs at -40 C are slow because of chgtol 1e-16: 84 s at tt,
2.7 V against 7 s without it, but without it the 1 us supply ramp stops at
10 us with a time step too small in an npn13G2 of the core.

The CI run of 1720ac2 (revision 4's first step, with the start-up of
revision 3) ran signoff with one worker a core, so the run folders' times
are the simulation's CPU time. ``python3 -m doric_ref.run_times
build/signoff``, which .ci/run prints, gave by configuration and stage:

.. list-table::
   :header-rows: 1

   * - Configuration, stage
     - Sum of run times
   * - doric_ref, spec
     - 8470 s (trim 2167 s, power_down 928 s, psrr 731 s, buffer_loop 499 s)
   * - doric_ref, faults
     - 662 s (trim_msb_gates_swapped's ladder runs 291 s)
   * - doric_buffer, doric_core, doric_ota
     - 653 s
   * - integration and integration_schematic
     - 2016 s (op_codes 1652 s, the four 100 ms ramps 364 s)

Against the run before revision 4 (about 9,500, 1,300 and 1,000 s), the
merged trim bench took 2167 s against about 3,150 s for trim and trim2,
and the power-down fault 2 s against 644 s. The new benches took
supply_step 242 s, ready_threshold 223 s and enable_open 278 s. The two
integration configurations, new in CI, hold op_codes (12 samples, 1652 s
here, where three samples fell back to transient operating points that
took up to 547 s) and the four 100 ms ramps (45 to 147 s each). The run
folders sum to 11,801 s. ``make check`` took 2222 s of wall time on
8 cores and 11,480 s of user and 105 s of system CPU in all, layout,
DRC, LVS and extraction included, so CI's CPU time is about 11,585 s. On
2 cores that is about 97 minutes, against CI's limit of 120.

``.ci/run`` on a clean clone of a6d8d0b, whose circuits and benches are
those of 1720ac2 and which gave the same figures, took 3415 s of wall time
on 8 cores and 17,889 s of user and 147 s of system CPU, so CI's CPU time
was about 18,036 s; its run folders sum to 18,337 s (trim 3475 s,
op_codes 2352 s, power_down 1567 s, psrr 1191 s). Each bench whose time
is recorded above for the run of 1720ac2 (trim, power_down, psrr,
buffer_loop, supply_step, ready_threshold, enable_open, op_codes) took 1.4
to 1.7 times as long, with the same netlists, so the machine ran slower.

The clean run of c6be6b8 (the core's layout changed for M1.e and LU.b)
took 3417 s of wall time on 8 cores and about 18,265 s of CPU (18,114 s
user, 151 s system); its run folders sum to 18,614 s. The last clean run,
of 9be5c43, whose core GDS has the same shapes, took 2682 s of wall time
and about 13,840 s of CPU (13,716 s user, 123 s system); its run folders
sum to 14,111 s (trim 2755 s, op_codes 1741 s, power_down 1031 s, psrr
901 s). On 2 cores CI would take about 115 minutes at the speed of that
run and about 152 minutes at that of c6be6b8, against CI's limit of 120,
and the 30-minute aim is missed on 8 cores in every run since 1720ac2.
Not resolved.
