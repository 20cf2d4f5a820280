doric-ref datasheet
===================

doric-ref is a trimmed 1.200 V bandgap reference macro for IHP SG13G2. It
runs from one 2.7 to 3.6 V rail over -40 to 125 C and drives up to 20 pF in
parallel with 40 kOhm. A current-mode npn13G2 core sets a tap voltage with
zero slope near its middle, a 5-bit PTAT trim moves that slope, and an
indirectly compensated buffer amplifies the tap by 1.1462 through a divider
with a 5-bit gain trim. The buffer's compensation capacitor runs from the
output to the source of its NMOS folding cascode, not to the output stage's
gate, so that gate stays free to follow VDD and the output keeps at least
40 dB of supply rejection at 100 kHz. Every device is a kit device (sg13_hv
MOS, npn13G2, rppd, cap_cmim).

Block diagram
-------------

::

                           vdd
                            |
   enable --> doric_startup +-- vpg (PMOS gate line, pulled low until the core runs,
                  |         |        held at vdd while enable is low)
                  +-- vdrv held at vss while enable is low
        ready --------------|---------------------------------> doric_buffer enable
                   |
   doric_core -----+-- vpg ----------------------> doric_ota (tail on vpg)
     ina, inb -----------------------------------> doric_ota inp, inn
     vdrv <--------------------------------------- doric_ota out
     top, bot --> doric_trim (32 PTAT taps, trim0..4) -- tap --> doric_buffer inp
     ibias ---------------------------------------------------> doric_buffer ibias
                    doric_buffer out = vref --> doric_gain (divider, 32 gain taps, gain0..4)
                                                    fb --> doric_buffer inn

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd
     - supply
     - 2.7 to 3.6 V
   * - vss
     - supply
     - ground
   * - vref
     - output
     - 1.200 V after trim, for up to 20 pF in parallel with 40 kOhm
   * - enable
     - input
     - static CMOS level on the vdd rail; high runs the macro, low powers
       it down and holds vref at 0 V
   * - trim0 to trim4
     - input
     - PTAT trim code, trim4 the MSB, static CMOS levels on the vdd rail;
       code 16 is mid-span and a higher code gives a higher output
   * - gain0 to gain4
     - input
     - gain trim code, gain4 the MSB, static CMOS levels on the vdd rail;
       code 16 gives a gain of 1.1462 and a higher code a higher output

The enable, trim and gain pins have no pull devices and must be driven. An
open enable leaves the macro undefined (signoff/pending). xschem symbol:
xschem/doric_ref.sym, pinned as the subcircuit doric_ref in
spice/doric_ref.spice.

enable's input levels, from the enable_levels deck (enable ramped through
1 kOhm over 1 ms, tt, ss_cold and ff_hot at their own temperatures, 2.7
and 3.6 V, schematic start-up; the run had a weak pull-down on the pin,
since withdrawn, and the inverter and PMOS switches that set the levels
are unchanged):

.. list-table::
   :header-rows: 1

   * - Level
     - At 2.7 V
     - At 3.6 V
   * - Low, the macro powers down
     - at most 1.23 V
     - at most 1.65 V
   * - High, the macro runs
     - at least 2.24 V
     - at least 3.11 V

A low level is at most 0.45 vdd and a high level at least vdd less 0.46 V.
The power-down devices are PMOS on vdd, so a high level from a lower rail
does not wake the macro.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 2.7
     - 3.3
     - 3.6
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Load capacitance on vref
     -
     -
     - 20
     - pF
   * - Load resistance on vref
     - 40
     -
     -
     - kOhm
   * - Supply ramp from 0 V to vdd
     - 1 us
     -
     - 1 ms
     -

Electrical characteristics
--------------------------

Figures are from ``.ci/run`` on a clean clone of commit 1720ac2
(2026-12-26), from the tables that ``signoff run`` wrote, over the corners tt
(3.3 V, 27 C), ss_cold (ss MOS, wcs passives and npn13G2) and ff_hot (ff
MOS, bcs passives and npn13G2), at -40, 27 and 125 C and the supplies that
each row names, with 20 pF in parallel with 40 kOhm on vref. Two groups of
rows come from other runs: the trim step and span, the buffer's phase
margins in the macro and the supply current, which gave no value at one
condition in that run (signoff/pending), from the run of 452618d, whose
blocks differ only in the start-up; and the box-method temperature
coefficients and the line regulation, which the trim bench prints but
signoff's tables do not hold, from the CI run of 955320d, before the gain
divider was centred. The core, the OTA and the buffer are simulated from
their extracted layouts (the core and the OTA with parallel fingers merged
and dummies dropped) and the start-up, the trim ladder and the gain network
as schematics with estimated wire loads. Every transistor figure below is
of that netlist. Model figures come from the Python model, fitted by the
model bench at the same corner, except the untrimmed sigma, whose spread
``make model-spread`` fits from 100 mismatch samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 24 7 7 7 8 17

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source (bench)
   * - Output voltage, untrimmed, mid codes
     - tt, 27 C, 3.3 V
     -
     - 1.2000
     -
     - V
     - dc
   * - Output voltage, untrimmed, mid codes
     - every corner, -40 to 125 C, 2.7 to 3.6 V
     - 1.1944
     -
     - 1.2076
     - V
     - dc
   * - Output sigma over mean, untrimmed
     - model, spread fitted from 100 mismatch samples at tt (seeds 101 to
       200), 27 C, 3.3 V, each corner
     - 1.22
     - 1.23
     - 1.23
     - %
     - model (``make model-spread``)
   * - Output sigma over mean, untrimmed, of the CI run's samples
     - the CI run's 20 mismatch samples a corner, 27 C, 3.3 V: 0.788 % at
       the worst corner (ff_hot); a figure of those samples, not the
       part's spread
     -
     -
     -
     - %
     - trim
   * - Error after the one-temperature trim
     - worst of the CI run's 20 samples a corner, -40 to 125 C, 2.7 to
       3.6 V
     -
     -
     - 0.577
     - %
     - trim
   * - Error after the two-temperature trim
     - worst of the CI run's 20 samples a corner, -40 to 125 C, 2.7 to
       3.6 V
     -
     -
     - 0.171
     - %
     - trim
   * - Temperature coefficient, box method, one-temperature trim
     - 20 samples a corner, 3.3 V
     -
     - 18.7
     - 53.3
     - ppm/C
     - trim
   * - Temperature coefficient, box method, two-temperature trim
     - 20 samples a corner, 3.3 V
     -
     - 9.7
     - 11.9
     - ppm/C
     - trim
   * - Line regulation
     - 2.7 to 3.6 V, worst temperature, trimmed
     -
     - 0.022
     - 0.037
     - mV/V
     - trim
   * - Load regulation
     - 100 uA step on top of 40 kOhm
     - 0.10
     -
     - 0.43
     - mV/mA
     - load_step
   * - Output dip, 100 uA load step in 100 ns
     -
     - 8.97
     -
     - 15.18
     - mV
     - load_step
   * - PTAT trim step, largest
     - 27 C, 3.3 V, each corner
     -
     - 0.193
     - 0.196
     - %
     - ladder
   * - PTAT trim span, code 0 to 31
     - 27 C, 3.3 V, each corner
     - 5.92
     - 5.99
     -
     - %
     - ladder
   * - Gain trim step, largest
     - 27 C, 3.3 V, each corner
     -
     - 0.103
     - 0.104
     - %
     - gain_ladder
   * - Gain trim span, code 0 to 31
     - 27 C, 3.3 V, each corner
     - 3.10
     - 3.11
     -
     - %
     - gain_ladder
   * - PSRR at 100 kHz
     - every corner and condition
     - 58.7
     - 61.8
     -
     - dB
     - psrr
   * - PSRR at 3 MHz
     - every corner and condition
     - 11.1
     - 12.5
     -
     - dB
     - psrr, stretch row of 25 dB missed
   * - Output noise density at 10 kHz
     - tt, 27 C, 3.3 V
     -
     - 321.6
     -
     - nV/rtHz
     - .noise estimate (noise)
   * - Output noise density at 10 kHz
     - model, tt
     -
     - 323.1
     -
     - nV/rtHz
     - model
   * - Supply current, load included
     - tt, 27 C, 3.3 V
     -
     - 157.9
     -
     - uA
     - supply
   * - Supply current, enable low
     - every corner, -40 to 125 C, 2.7 and 3.6 V, end of 1 ms low
     -
     -
     - 5.4
     - nA
     - power_down
   * - Settling to 1 % after VDD passes 2.7 V, 1 us ramp
     - -40 to 125 C, 2.7 and 3.6 V
     - 7.2
     -
     - 17.1
     - us
     - startup_1us
   * - Settling to 1 % after VDD passes 2.7 V, 1 ms ramp
     - -40 to 125 C, 2.7 and 3.6 V
     -
     - 0
     - 0
     - us
     - startup_1ms
   * - Output peak from zero supply, 1 us and 1 ms ramps
     - -40 to 125 C, 2.7 and 3.6 V
     -
     -
     - 1.247
     - V
     - startup_1us, startup_1ms
   * - Wake-up to 1 % after enable rises
     - -40 to 125 C, 2.7 and 3.6 V
     - 6.6
     -
     - 20.0
     - us
     - power_down
   * - Buffer phase margin, follower, buffer alone
     - every corner and condition
     - 59.3
     -
     -
     - deg
     - doric_buffer.toml, buffer extracted
   * - Buffer phase margin in the macro, gain codes 16, 0, 31
     - every corner and condition
     - 60.1
     - 69.4
     -
     - deg
     - buffer_loop, buffer_loop_gain
   * - Core loop phase margin
     - every corner and condition
     - 68.0
     - 72.9
     -
     - deg
     - core_loop
   * - Model against transistors, trimmed output over temperature
     - tt, ss_cold, ff_hot, 3.3 V
     -
     - 0.042
     - 0.042
     - mV
     - model

Typ is tt at 27 C and 3.3 V, or the median of the 20 samples at tt for the
trimmed figures; Min and Max are over every corner and condition that the
row names. The supply current and the noise are specified at tt alone.

The errors after trim and the sigma of the CI run's samples come from 20
mismatch samples a corner. A sigma from 20 samples is uncertain by about
16 % (one sigma), and the worst of 20 parts is no percentile. With the
model's spread fitted from 100 samples, the 99.9th percentile of 1,000
model parts a corner after the one-temperature trim is 1.06 % (tt) to
1.53 % (ss_cold), since a part beyond the PTAT span keeps its error, and
after the two-temperature trim 0.18 to 0.24 % (Output error before and
after trim).

Output error before and after trim
----------------------------------

The output error is given against 1.200 V, from -40 to 125 C and 2.7 to
3.6 V, at each corner, from the CI run named under Electrical
characteristics, except the sigma, which is the model's.

.. list-table::
   :header-rows: 1

   * - State
     - Codes
     - Worst error
     - Source
   * - Before trim, nominal parts
     - 16, 16
     - -0.47 to +0.63 % (1.1944 to 1.2076 V)
     - dc, every corner and condition
   * - Before trim, mismatch
     - 16, 16
     - sigma 1.23 % at tt, 27 C and 3.3 V
     - model, spread fitted from 100 samples (``make model-spread``)
   * - After the one-temperature trim
     - PTAT code from the 27 C reading, gain 16
     - 0.577 % (limit 1.5 %)
     - trim, worst of the CI run's 20 samples a corner (ss_cold, sample
       15)
   * - After the two-temperature trim
     - PTAT and gain codes from the 27 C and 110 C readings
     - 0.171 % (own limit 0.5 %)
     - trim, worst of the CI run's 20 samples a corner (ff_hot, sample 17)

The one-temperature trim leaves each part's constant error and the
curvature, which is why its worst case sits near the ends of the range. The
two-temperature trim takes out the constant error with the gain code and
leaves the curvature and half a step of each code (doc/img/trimmed_vref.png).

With the model's spread fitted from 100 mismatch samples at tt (seeds 101
to 200, which no CI run uses), 1,000 model parts a corner (seed 2026),
trimmed by both procedures and checked from -40 to 125 C at 2.7, 3.3 and
3.6 V, give (the last run of ``make model-spread``, in doc/notes.rst,
Spread from 100 samples):

.. list-table::
   :header-rows: 1

   * - Corner
     - Untrimmed sigma
     - One temperature, 99.9th percentile
     - Worst
     - Two temperatures, 99.9th percentile
     - Worst
   * - tt
     - 1.23 %
     - 1.06 %
     - 1.25 %
     - 0.20 %
     - 0.23 %
   * - ss_cold
     - 1.22 %
     - 1.53 %
     - 1.81 %
     - 0.24 %
     - 0.28 %
   * - ff_hot
     - 1.23 %
     - 1.20 %
     - 1.45 %
     - 0.18 %
     - 0.24 %

These are model figures. After the one-temperature trim 0.2 % of the
ss_cold parts exceed 1.5 %, because their untrimmed error lies beyond the
PTAT span and a part beyond the span keeps its error. After the
two-temperature trim every one of the model's parts lies within 0.3 %; the
model's spread holds only PTAT and constant errors, so this is no bound on
silicon.

Power-down
----------

enable high runs the macro and enable low powers it down. With enable low,
doric_startup holds the PMOS gate line vpg at vdd, so the core, the OTA,
the buffer's bias and the ladders carry no current, and it pulls the core
driver's gate vdrv to vss. It also disconnects the kick's pull-up and lifts
the ready detector's hold node, so ready falls at once and the buffer holds
vref at 0 V. Every wake-up starts from the power-up state. The kick starts
the core, vref stays at 0 V until ready and then settles, whether enable was
low for a long time or for a 1 us pulse.

The figures come from the power_down bench of the CI run named above, at
every corner, -40, 27 and 125 C and 2.7 and 3.6 V, with the core, the OTA
and the buffer extracted. The bench powers the macro up with a 1 us ramp,
pulls enable low through 1 kOhm with 5 ns edges at 100 us for 1 ms, and then
gives a 1 us low pulse. Currents are read from the transient, as 2 us
averages.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Worst
     - Limit (own row)
     - Where
   * - Supply current, 20 us after enable falls on a running macro
     - 67.4 nA
     - at most 1 uA
     - ff_hot, 125 C, 3.6 V
   * - Supply current, end of a 1 ms low period
     - 5.38 nA
     - at most 1 uA
     - ff_hot, 125 C, 3.6 V
   * - vref with enable low
     - 0.0045 mV
     - at most 10 mV
     - ss_cold, 125 C, 2.7 V
   * - Wake-up to within 1 % of final, after 1 ms low
     - 18.9 us
     - at most 50 us
     - ss_cold, -40 C, 3.6 V
   * - Wake-up to within 1 % of final, after a 1 us low pulse
     - 20.0 us
     - at most 50 us
     - ss_cold, -40 C, 3.6 V
   * - Peak of vref during a wake-up, after either
     - 1.2599 V
     - at most 1.32 V
     - ff_hot, 125 C, 2.7 V

The current 20 us after enable falls is still the tail of the discharge of
the core's nodes, and the current at the end of the low period is leakage.

Integration
-----------

The macro is simulated in ngspice with the kit's models and
``.options method=gear reltol=1e-4``, as in every bench of the project.
A chip-level deck needs the following.

- At 27 and 125 C, and at -40 C on supply ramps of 1 ms or slower, no
  further option is needed. CI runs a 100 ms ramp to 3.3 V at ss, -40 C
  with these options alone, with every block's schematic and with the
  drawn blocks, each with 1 Ohm of supply resistance and with none
  (signoff/integration.toml and signoff/integration_schematic.toml).
- Plain operating points and DC temperature sweeps from -40 C up, at trim
  codes 4 and 28, on 12 seeded mismatch samples at tt: with these options
  alone some of them fall back to a transient operating point (the
  op_codes rows of signoff/integration.toml, listed in signoff/pending).
  Seed the running state as below.
- At -40 C, a transient that starts the core from zero current (a supply
  ramp faster than about 1 ms, or enable rising) needs ``gmin=1e-15
  chgtol=1e-16 abstol=1e-13``. With the defaults, the 1 us ramp stopped with
  a time step too small at 4 of 6 points at -40 C, and one wake-up in 12
  (runs with the core and the OTA as schematics and the buffer extracted).
  The three options only make the run more exact; chgtol is the one that
  costs time, about ten times the run's length at -40 C.
- DC temperature sweeps from 125 C down to -40 C converge faster, since
  a sweep from -40 C begins from scratch at its hardest point.
- Where a plain operating point with enable high fails or lands with ready
  low, seed ready high and the gate line vpg between its cold and hot
  values: ``.nodeset v(X.xopen.ready)=VDD v(X.xopen.vpg)=VDD-1.1`` for an
  instance X, with ``gmin=1e-15``. The project's loop decks run so at every
  corner, -40 to 125 C and 2.7 to 3.6 V. Seeds of the whole cold state made
  the operating point fail at 125 C, and ready alone failed at some points.
- A deck with two macros spent about 95 s at -40 C in ngspice's direct
  Newton iteration before gmin stepping found the point in 9 s. ``.options
  noopiter`` skips that iteration; it gave the same point in the project's
  buffer decks, but made the operating point fail in its supply rejection
  and core loop decks, so try it deck by deck.
- enable is a static CMOS input on the vdd rail, driven like the trim pins.
  It can be low during power-up and may toggle at any time, and it must
  never be left open.

The drawn blocks come with LEF views (build/layout/doric_buffer.lef,
doric_core.lef and doric_ota.lef, written by Magic with their GDS by ``make
layout``), which pass signoff's lef check. They are build products and are
not kept in the repository.

Noise
-----

The output noise is a .noise estimate of the macro at mid codes, with every
device's noise included (130 rppd bodies among them). The kit's devices
are silent in an ngspice transient, so no time-domain figure is given.
doc/img/noise.png shows the spectrum with the model's, which sums the
blocks' own .noise densities times their gains to vref.

.. image:: img/noise.png

Area
----

The buffer, the core and the OTA are drawn, and their areas are signoff's
figures (CELL.area_um2 of ``signoff run`` on each block's configuration in
the CI run named above). The other blocks are not drawn. Their areas are
estimates, made by ``make area``: the sum of each cell's device footprints
(MOS with contacted diffusion, rppd with its heads, cap_cmim with its
margin, npn13G2 as the kit's reference cell of 6.7 x 7.11 um), scaled by the
ratio of the drawn buffer's area to its own device footprints (3.58),
which covers wiring, guard rings and spacing.

.. list-table::
   :header-rows: 1

   * - Block
     - Device footprints (um2)
     - Area (um2)
     - Source
   * - doric_startup
     - 2377
     - 8518
     - estimate
   * - doric_core
     - 5320
     - 17132
     - drawn, signoff
   * - doric_ota
     - 1260
     - 3979
     - drawn, signoff
   * - doric_trim
     - 826
     - 2960
     - estimate
   * - doric_buffer
     - 5744
     - 20582
     - drawn, signoff
   * - doric_gain
     - 11878
     - 42556
     - estimate
   * - Macro
     -
     - about 95700
     - drawn blocks plus estimates, without the wiring between blocks

doric_gain is the largest block. Its 60 segments are 12u/7.7u rppd because
shorter segments left the macro's operating point singular in simulation,
and its 4.7 pF string capacitor keeps the phase of the loop that the gain
tree sits in. The core's 138.5 x 123.7 um hold a ring of 30 dummy npn13G2
around its 40 units, and its 50u x 50u loop capacitor.

Trim procedures
---------------

Both procedures read vref at 3.3 V with both codes at 16 and write the codes
to the trim and gain pins. The one-temperature procedure takes a reading at
27 C and sets the PTAT code, leaving the gain code at 16:

::

   python3 -m doric_ref.trim 1.2034

The two-temperature procedure adds a reading at a second temperature near the
top of the range (110 C). It fits the part's PTAT error and constant error to
both readings after taking out the curvature that the typical model predicts,
and returns the PTAT code and the gain code that give the least predicted
worst error from -40 to 125 C:

::

   python3 -m doric_ref.trim --hot 1.2012 --hot-temp 110 1.2034

Each prints the codes and the predicted error. A reading beyond the span gets
the end code with its predicted error. A missing or garbled reading, or a
second temperature outside -40 to 125 C or within 40 C of 27 C, is refused.

Curves
------

.. image:: img/trimmed_vref.png

Output error against temperature of the 20 mismatch samples at tt after each
trim, at 3.3 V (trim bench, extracted core, OTA and buffer).

.. image:: img/psrr.png

Supply rejection of vref from 10 Hz to 100 MHz at tt, 27 C, 3.3 V and at
the condition with the least rejection at 100 kHz, ss_cold, 125 C, 2.7 V
(psrr bench, extracted core, OTA and buffer). The dotted lines mark 100 kHz
and 3 MHz.

.. image:: img/loop_gains.png

Loop gains of the buffer in follower connection and as connected through
doric_gain, and of the core's loop through the OTA (buffer_loop and core_loop
benches, tt, 27 C, 3.3 V, extracted core, OTA and buffer).

.. image:: img/startup.png

vref after supply ramps of 1 us and 1 ms from 0 V (startup_1us and
startup_1ms benches, tt, 27 C, 3.6 V, extracted core, OTA and buffer). The
output is held at 0 V until the start-up asserts ready.

.. image:: img/doric_buffer_layout.png

The drawn buffer (layout/doric_buffer.tcl, Magic).

.. image:: img/doric_core_layout.png

The drawn core (layout/doric_core.tcl, Magic): the npn13G2 array in its ring
of dummies, the interleaved rppd row of R1 and R2, the PMOS source and
cascode rows, and CC.

.. image:: img/doric_ota_layout.png

The drawn OTA (layout/doric_ota.tcl, Magic): the common-centroid input pair
in two rows with dummies at each end, the interleaved loads and the tail.

The curves were drawn by ``python3 doc/img/plots.py
build/signoff/doric_ref/spec`` from the run folders of the CI run of
1720ac2. ``make plots`` draws the same curves from fresh runs at tt alone
(the start-up then at 3.3 V).
