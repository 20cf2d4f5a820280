doric-ref datasheet
===================

doric-ref is a trimmed 1.200 V bandgap reference macro for IHP SG13G2. It
runs from one 2.7 to 3.6 V rail over -40 to 125 C and drives up to 20 pF in
parallel with 40 kOhm. A current-mode npn13G2 core sets a tap voltage with
zero slope near its middle, a 5-bit PTAT trim moves that slope, and an
indirectly compensated buffer amplifies the tap by 38/33 through a divider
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
   doric_startup --+------ vpg (PMOS gate line, pulled low until the core runs)
        ready -----|------------------------------------------> doric_buffer enable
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
   * - trim0 to trim4
     - input
     - PTAT trim code, trim4 the MSB, static CMOS levels on the vdd rail;
       code 16 is mid-span and a higher code gives a higher output
   * - gain0 to gain4
     - input
     - gain trim code, gain4 the MSB, static CMOS levels on the vdd rail;
       code 16 gives a gain of 38/33 and a higher code a higher output

The trim and gain pins have no pull resistors and must be driven. xschem
symbol: xschem/doric_ref.sym, pinned as the subcircuit doric_ref in
spice/doric_ref.spice.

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

Figures are from ``.ci/run`` on a clean clone of commit 0bf6cc6
(2026-12-25), from the tables that ``signoff run`` wrote, over the corners tt
(3.3 V, 27 C), ss_cold (ss MOS, wcs passives and npn13G2) and ff_hot (ff
MOS, bcs passives and npn13G2), at -40, 27 and 125 C and the supplies that
each row names, with 20 pF in parallel with 40 kOhm on vref. The buffer is
simulated from its extracted layout and the other blocks as schematics with
estimated wire loads (marked extracted buffer). Model figures come from the
Python model, fitted by the model bench at the same corner.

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
     - 1.2018
     -
     - V
     - extracted buffer (dc)
   * - Output voltage, untrimmed, mid codes
     - every corner, -40 to 125 C, 2.7 to 3.6 V
     - 1.1949
     -
     - 1.2088
     - V
     - extracted buffer (dc)
   * - Output sigma over mean, untrimmed
     - 20 mismatch samples, 27 C, 3.3 V, each corner
     -
     - 0.835
     - 0.837
     - %
     - extracted buffer (trim)
   * - Output sigma over mean, untrimmed
     - model spread, each corner
     -
     - 0.83
     -
     - %
     - model
   * - Error after the one-temperature trim
     - 20 samples a corner, -40 to 125 C, 2.7 to 3.6 V
     -
     -
     - 0.620
     - %
     - extracted buffer (trim)
   * - Error after the two-temperature trim
     - 20 samples a corner, -40 to 125 C, 2.7 to 3.6 V
     -
     -
     - 0.193
     - %
     - extracted buffer (trim2)
   * - Temperature coefficient, box method, one-temperature trim
     - 20 samples a corner, 3.3 V
     -
     - 15.6
     - 46.2
     - ppm/C
     - extracted buffer (trim)
   * - Temperature coefficient, box method, two-temperature trim
     - 20 samples a corner, 3.3 V
     -
     - 9.2
     - 12.2
     - ppm/C
     - extracted buffer (trim2)
   * - Line regulation
     - 2.7 to 3.6 V, worst temperature, trimmed
     -
     - 0.019
     - 0.069
     - mV/V
     - extracted buffer (trim)
   * - Load regulation
     - 100 uA step on top of 40 kOhm
     - 0.10
     -
     - 0.43
     - mV/mA
     - extracted buffer (load_step)
   * - Output dip, 100 uA load step in 100 ns
     -
     - 8.9
     -
     - 15.1
     - mV
     - extracted buffer (load_step)
   * - PTAT trim step, largest
     - 27 C, 3.3 V, each corner
     -
     - 0.194
     - 0.196
     - %
     - extracted buffer (ladder)
   * - PTAT trim span, code 0 to 31
     - 27 C, 3.3 V, each corner
     - 5.94
     - 6.00
     -
     - %
     - extracted buffer (ladder)
   * - Gain trim step, largest
     - 27 C, 3.3 V, each corner
     -
     - 0.103
     - 0.104
     - %
     - extracted buffer (gain_ladder)
   * - Gain trim span, code 0 to 31
     - 27 C, 3.3 V, each corner
     - 3.10
     - 3.11
     -
     - %
     - extracted buffer (gain_ladder)
   * - PSRR at 100 kHz
     - every corner and condition
     - 57.7
     - 60.8
     -
     - dB
     - extracted buffer (psrr)
   * - PSRR at 3 MHz
     - every corner and condition
     - 10.0
     - 10.7
     -
     - dB
     - extracted buffer (psrr), stretch row of 25 dB missed
   * - Output noise density at 10 kHz
     - tt, 27 C, 3.3 V
     -
     - 293.9
     -
     - nV/rtHz
     - .noise estimate, extracted buffer (noise)
   * - Output noise density at 10 kHz
     - model, tt
     -
     - 294.0
     -
     - nV/rtHz
     - model
   * - Supply current, load included
     - tt, 27 C, 3.3 V
     -
     - 158.0
     -
     - uA
     - extracted buffer (supply)
   * - Settling to 1 % after VDD passes 2.7 V, 1 us ramp
     - -40 to 125 C, 2.7 and 3.6 V
     - 8.3
     -
     - 17.8
     - us
     - extracted buffer (startup_1us)
   * - Settling to 1 % after VDD passes 2.7 V, 1 ms ramp
     - -40 to 125 C, 2.7 and 3.6 V
     -
     - 0
     - 0
     - us
     - extracted buffer (startup_1ms)
   * - Output peak from zero supply, 1 us and 1 ms ramps
     - -40 to 125 C, 2.7 and 3.6 V
     -
     -
     - 1.260
     - V
     - extracted buffer (startup_1us, startup_1ms)
   * - Buffer phase margin, follower, buffer alone
     - every corner and condition
     - 59.3
     -
     -
     - deg
     - extracted (doric_buffer follower)
   * - Buffer phase margin in the macro, gain codes 16, 0, 31
     - every corner and condition
     - 60.6
     - 69.8
     -
     - deg
     - extracted buffer (buffer_loop, buffer_loop_gain)
   * - Core loop phase margin
     - every corner and condition
     - 59.5
     - 64.4
     -
     - deg
     - extracted buffer (core_loop)
   * - Model against transistors, trimmed output over temperature
     - tt, ss_cold, ff_hot, 3.3 V
     -
     - 0.042
     - 0.042
     - mV
     - model and extracted buffer (model)

Typ is tt at 27 C and 3.3 V, or the median of the 20 samples at tt for the
trimmed figures; Min and Max are over every corner and condition that the
row names. The supply current and the noise are specified at tt alone.

Output error before and after trim
----------------------------------

The output error is given against 1.200 V, from -40 to 125 C and 2.7 to
3.6 V, at each corner.

.. list-table::
   :header-rows: 1

   * - State
     - Codes
     - Worst error
     - Source
   * - Before trim, nominal parts
     - 16, 16
     - -0.43 to +0.73 % (1.1949 to 1.2088 V)
     - extracted buffer (dc, every corner and condition)
   * - Before trim, mismatch
     - 16, 16
     - sigma 0.84 % at 27 C and 3.3 V
     - extracted buffer (trim, 20 samples a corner)
   * - After the one-temperature trim
     - PTAT code from the 27 C reading, gain 16
     - 0.620 % (limit 1.5 %)
     - extracted buffer (trim, 20 samples a corner)
   * - After the two-temperature trim
     - PTAT and gain codes from the 27 C and 110 C readings
     - 0.193 % (own limit 0.5 %)
     - extracted buffer (trim2, 20 samples a corner)

The one-temperature trim leaves each part's constant error and the
curvature, which is why its worst case sits near the ends of the range. The
two-temperature trim takes out the constant error with the gain code and
leaves the curvature and half a step of each code (doc/img/trimmed_vref.png).

The model predicts the trim yield of 1,000 parts a corner (``make
trim-yield``, seed 2026, the model's spread at each corner, 2.7, 3.3 and
3.6 V, -40 to 125 C). These are model figures:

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

The transistor figures of the two-temperature trim run up to 0.19 %,
against 0.14 % from the model. The samples that read lowest keep the
largest residue, so part of their error lies outside the PTAT and constant
shapes that both the procedure and the model's spread assume.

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

The drawn buffer covers 20582 um2 (doric_buffer.area_um2 of ``signoff run
signoff/doric_buffer.toml``, about 152 x 135 um). The other blocks are not
drawn. Their areas below are estimates, made by ``make area``: the sum of
each cell's device footprints (MOS with contacted diffusion, rppd with its
heads, cap_cmim with its margin, npn13G2 as the kit's reference cell of
6.7 x 7.11 um), scaled by the ratio of the drawn buffer's area to its own
device footprints (3.58), which covers wiring, guard rings and spacing.

.. list-table::
   :header-rows: 1

   * - Block
     - Device footprints (um2)
     - Area (um2)
     - Source
   * - doric_startup
     - 1877
     - 6727
     - estimate
   * - doric_core
     - 5266
     - 18869
     - estimate
   * - doric_ota
     - 1425
     - 5106
     - estimate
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
     - about 97000
     - drawn buffer plus estimates

doric_gain is the largest block. Its 60 segments are 12u/7.7u rppd because
shorter segments left the macro's operating point singular in simulation,
and its 4.7 pF string capacitor keeps the phase of the loop that the gain
tree sits in.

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
trim, at 3.3 V (trim and trim2 benches, extracted buffer).

.. image:: img/psrr.png

Supply rejection of vref and of the tap that feeds the buffer (psrr bench,
tt, 27 C, 3.3 V, extracted buffer).

.. image:: img/loop_gains.png

Loop gains of the buffer in follower connection and as connected through
doric_gain, and of the core's loop through the OTA (buffer_loop and core_loop
benches, tt, 27 C, 3.3 V, extracted buffer).

.. image:: img/startup.png

vref after supply ramps of 1 us and 1 ms from 0 V (startup_1us and
startup_1ms benches, tt, 27 C, 3.6 V, extracted buffer). The output is held
at 0 V until the start-up asserts ready.

.. image:: img/doric_buffer_layout.png

The drawn buffer (layout/doric_buffer.tcl, Magic).

The curves were drawn by ``python3 doc/img/plots.py
build/signoff/doric_ref/spec`` from the run folders of the CI run named
above. ``make plots`` draws the same curves from fresh runs at tt alone
(the start-up then at 3.3 V).
