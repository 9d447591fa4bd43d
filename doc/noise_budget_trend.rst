Noise-budget trend against the reference report
===============================================

This page reruns the noise budget of the report "A 107dB DR, 106dB SNDR
Sigma-Delta ADC Using a Charge-Pump Integrator for Audio Application" on the
project's behavioural loop. You get the report's tables 8 to 14 (section 5.1)
and table 15 (section 5.2) side by side with this loop, and a statement for
each row of whether the loop moves the way the report says. The loop's SNR
without the tone's harmonics is the figure compared with the report's SNR.
Its SNDR stands in a column of its own. The absolute levels differ, so the
page compares the trends, that is how far each non-ideality pulls a row
below its own ideal.

The loop
--------

The loop is the third-order CRFB modulator of ``trowelsize.modulator``, with
a three-level quantizer and a DAC of one reference voltage per level. Its NTF
has an out-of-band gain H_inf of 1.5 and optimised zeros. The study runs it
unscaled, with c1 = c2 = c3 = 1, and the input feeds the first integrator
only. The report's resonator coefficient of 9.03e-5 in its section 6.3 is the
one of optimised zeros at OSR 256 with c = 1, so its loop ran unscaled too.
One call of ``loop.simulate`` runs every row of a table at once, with one set
of non-idealities per row.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Report table
     - Non-ideality
     - How the loop models it
   * - 8
     - Finite DC gain
     - The same gain on all three integrators, or 58, 58 and 50 dB in
       table 15, with the pole (1 + A)/(1 + A + C1/C2) of the report's
       eq. (54). C1/C2 is each integrator's own input coefficient, a1 on the first and c = 1 on the other two.
   * - 9
     - GBW and slew rate
     - All three integrators, single-pole settling with β = 1 over half a
       clock period, slewing while the step exceeds SR × τ.
   * - 10
     - Saturation
     - All three integrators clipped at ±Vsat.
   * - 11
     - Switch kT/C noise
     - White input noise of in-band power kT/(Cs OSR), the report's eq. (60),
       passed as ``ktc_v2``.
   * - 12
     - Op-amp noise
     - White input noise of in-band power Vn²/OSR, with Vn the rms
       input-referred noise, passed as ``ota_inband_v2``.
   * - 13
     - Sampling jitter
     - A Gaussian sampling-time error of the given rms times du/dt of the
       tone, passed as ``jitter_s``.
   * - 14, 15
     - Each alone and all together
     - The report's chosen values, one row each, and one row with all of them.

Running the study
-----------------

You run the whole study from the project root with the command below, or
with ``make trend``. It prints a line for each loop it builds, for each
dynamic-range sweep, for the jitter-tone fit and for each table it runs,
with the wall time. The run that made this page took about one minute.

.. code-block:: text

   PYTHONPATH=. .venv/bin/python -m trowelsize.modulator.trend --out doc

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Option
     - Meaning
   * - ``--out``
     - Folder that receives ``noise_budget_trend_tables.rst`` and the plots in
       ``noise_budget_trend/``. Required.
   * - ``--seed``
     - Seed of the noise generator, 1 unless you give another.
   * - ``--samples``
     - Samples of each run, 65,536 unless you give another. At 4,096 the
       ideal loop of section 5.1 idles at -100 dBFS, and the dynamic-range
       sweep stops with an error.
   * - ``--tables``
     - Report tables to run, all of 8 to 15 unless you name some. An unknown
       table stops the run before anything is written.

Each table is one loop call with the ideal loop as its first row. A row that
draws random noise (kT/C, op-amp noise, jitter, all together) runs eight
times, as eight rows of the same call, and its figure is the median of the
eight. The generated file records the command and the seed that made it.

Every table also runs a second time on a loop whose H_inf is set so that the
linear model reaches the report's ideal figure. This second run is a changed
assumption and is listed apart from the main run. It places the loop's
ideal near the report's, so that small changes show above the floor.

Parameters
----------

The report states the values in the first rows below. The others it does not
give, and the study takes the values shown.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Parameter
     - Section 5.1
     - Section 5.2
     - Source
   * - Order, structure, quantizer
     - 3, CRFB, three levels
     - 3, CRFB, three levels
     - Report
   * - OSR
     - 128
     - 256
     - Report
   * - Sampling rate
     - 5.6448 MHz, 2 × 22.05 kHz × 128 from the band of eq. (59)
     - 10.24 MHz, stated with the clock generator
     - Report
   * - Input amplitude
     - 0.5 V, stated with eq. (62) and Figure 46
     - 0.4 V, stated with Figure 53
     - Report
   * - Non-ideality values
     - Tables 8 to 14
     - Table 15
     - Report
   * - State scaling
     - None, c = 1
     - None, c = 1
     - Report, from its g of section 6.3
   * - NTF
     - H_inf 1.5, optimised zeros
     - H_inf 1.5, optimised zeros
     - Assumed
   * - Reference voltage, the quantizer level
     - 1 V
     - 1 V
     - Assumed, as the design runs from 1 V
   * - Tone of every table but 13
     - 3014.6 Hz, the odd bin nearest 2953.5 Hz
     - 2968.8 Hz, the odd bin nearest 2953.5 Hz
     - Assumed. 2953.5 Hz is the frequency at which eq. (62) gives 124 dB
       with 34 ps.
   * - Tone of table 13
     - 5254.1 Hz, the odd bin nearest the fitted 5242.6 Hz
     - none
     - Fitted to the report's table 13, see below
   * - Samples and window
     - 65,536, Hann
     - 65,536, Hann
     - Assumed
   * - Temperature for kT/C
     - 27 °C
     - 27 °C
     - Assumed
   * - Op-amp β, gain capacitor ratio
     - 1, the integrator's own coefficient
     - 1, the integrator's own coefficient
     - Assumed
   * - Noise realisations and seed
     - 8, seed 1
     - 8, seed 1
     - Assumed

The report states no tone frequency. Jitter costs a tone in proportion to its
frequency, so the study takes the tone from a least-squares fit of the du/dt
model, -20 log(2π f t) + 10 log(OSR), added to the report's 124.2 dB ideal,
to the seven rows of table 13. The fit gives 5242.6 Hz with an rms misfit of
0.26 dB, and table 13 runs at the nearest odd bin, 5254.1 Hz. Every other
table keeps the eq. (62) tone.

How the rows are compared
-------------------------

The generated tables give four comparisons for each row, all of them on the
loop's SNR without the tone's harmonics. A harmonic counts where its three
bins lie wholly inside the band. The difference is this loop's SNR less the
report's SNR, taken to the nearer end where the report gives a range. The
change is each figure less its own ideal, 124.2 dB (section 5.1) or 134.8 dB
(section 5.2) for the report, and the loop's ideal row for the loop. The
added error alone is the SNR that the error of that row would give on its
own, found by removing the ideal's error power from the row's, and is given
only for drops of more than 1 dB. The verdict is "trend agrees" when the two
changes lie within 1.5 dB, the spread the report itself gives for its noisy
all-together row. It is "added error agrees" when the added errors lie within
1.5 dB, "under the floor" when neither the loop nor the report's added error
would move this loop by 1 dB, and "miss" otherwise.

The 1 dB resolution comes from the loop itself. The loop is deterministic,
so any small change to it reshuffles its quantization noise, and the ideal
row then moves by up to about 1 dB although nothing was added.

The SNDR column keeps the harmonics. The ideal loop of section 5.1 has its
third harmonic at -105.3 dBc, which holds its SNDR at 104.3 dB against an SNR
of 112.6 dB. Clipping also shows mostly as harmonics, so for table 10 read
both columns.

The generated file ends with two tables about the report alone. The first
sets each report figure against the report's own equations or its other
rows. The second gives the error that the loop's settling model leaves after
a 2 V step for each row of table 9. Both decide whose a miss is.

Dynamic range
-------------

The study sweeps the ideal main loop with its test tone from -100 dBFS up to
the highest amplitude at which that tone runs stable, and fits a unit-slope
line through the points at or below -30 dBFS. The dynamic range runs from
where that line crosses 0 dB up to the highest stable amplitude, never up to
0 dBFS. The maximum stable amplitude (MSA) comes from short runs of three
other tones, so the sweep steps down from it in 0.25 dB steps, at most 2 dB,
until the full-length run is stable. ``spectrum.peak_and_range`` takes that
limit as ``stable_to_dbfs`` and leaves every amplitude above it out of the
peak.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Ideal main loop, from ``python -m trowelsize.modulator.trend --out doc``, seed 1
     - Section 5.1
     - Section 5.2
   * - MSA of the three-tone search
     - -1.25 dBFS
     - -1.00 dBFS
   * - Highest stable amplitude of the test tone
     - -1.25 dBFS
     - -1.25 dBFS
   * - Peak SNDR at stable amplitudes
     - 109.6 dB at -1.25 dBFS
     - 129.1 dB at -1.25 dBFS
   * - Dynamic range up to the stable amplitude
     - 110.5 dB
     - 130.5 dB
   * - The same line run up to 0 dBFS, not used
     - 111.8 dB
     - 131.7 dB

The report's 107 dB dynamic range is a measured figure of its chip, and this
page does not compare it with the ideal loop.

Results
-------

.. include:: noise_budget_trend_tables.rst

Plots
-----

Each plot shows the report and both runs of the loop against the swept
parameter. The left panel gives the absolute SNR, the loop's without
harmonics, with the ideal levels as dotted lines, and the right panel the
change from each ideal. Error bars span the eight noise realisations. All six
plots come from ``python -m trowelsize.modulator.trend --out doc`` with seed 1.

Table 8, finite DC gain, from ``python -m trowelsize.modulator.trend --out doc``, seed 1.

.. image:: noise_budget_trend/table08_dc_gain.png
   :alt: Table 8, SNR against op-amp DC gain, report and loop

Table 9, GBW and slew rate, from ``python -m trowelsize.modulator.trend --out doc``, seed 1.

.. image:: noise_budget_trend/table09_gbw_slew.png
   :alt: Table 9, SNR for each GBW and slew-rate pair, report and loop

Table 10, saturation voltage, from ``python -m trowelsize.modulator.trend --out doc``, seed 1.

.. image:: noise_budget_trend/table10_saturation.png
   :alt: Table 10, SNR against integrator saturation voltage, report and loop

Table 11, switch kT/C noise, from ``python -m trowelsize.modulator.trend --out doc``, seed 1.

.. image:: noise_budget_trend/table11_ktc.png
   :alt: Table 11, SNR against sampling capacitor, report and loop

Table 12, op-amp noise, from ``python -m trowelsize.modulator.trend --out doc``, seed 1.

.. image:: noise_budget_trend/table12_opamp_noise.png
   :alt: Table 12, SNR against input-referred op-amp noise, report and loop

Table 13, sampling jitter, from ``python -m trowelsize.modulator.trend --out doc``, seed 1.

.. image:: noise_budget_trend/table13_jitter.png
   :alt: Table 13, SNR against rms sampling jitter, report and loop

Where the trends agree
----------------------

The figures below are those of the run ``python -m trowelsize.modulator.trend --out doc``, seed 1.

Table 8, finite DC gain
   At 80, 60 and 54 dB both the report and the main loop stay within 1.1 dB
   of their ideals, and the main loop does not tell 52 dB from its floor. The
   second run agrees at all five rows, losing 2.4 dB at 50 dB against the
   report's 3.8 dB.

Table 9, GBW and slew rate
   Nine of the twelve rows agree in both runs, all of them rows where the
   report loses 0.9 dB or less. The report's drops at 12 MHz with 90 and
   80 V/us and at 40 MHz with 30 V/us appear in neither run, and are listed
   as the report's misses below.

Table 10, saturation voltage
   From ±3 V down to ±1 V neither the report nor the main loop changes. The
   unscaled main loop's states peak at 0.158, 0.459 and 0.957 V with the
   0.5 V tone, so ±0.8 V clips the third state.

Table 11, switch kT/C noise
   From 2 pF to 0.5 pF the added error agrees in the main run, and the
   second run agrees at those rows too. The loop's 1 pF row gives 95.8 dB
   against the report's 96.6 dB.

Table 12, op-amp noise
   At 50 and 20 uV the added error agrees in the main run. The second run
   agrees in trend at all five rows, within 0.6 dB. The report's rows follow
   the Vn²/OSR model within 0.5 dB.

Table 13, sampling jitter
   On the fitted 5254.1 Hz tone the second run agrees in trend at all seven
   rows, within 0.8 dB. The main run's rows lie under its floor, as its
   ideal of 111.8 dB on that tone hides the report's added errors, whose
   SNR is 120.6 dB or more.

Table 14, each alone and all together
   In the main run every single non-ideality but op-amp noise agrees in
   trend or added error. All non-idealities together give 95.9 dB, from
   95.6 to 96.6 dB over the eight realisations, inside the report's 95 to
   96.5 dB.

Table 15, behavioural model at OSR 256
   Unscaled, the loop's resonator coefficient is g = 9.036e-5, the report's
   9.03e-5. With c = 1 the finite-gain pole of eq. (54) uses C1/C2 = 1 on the
   second and third integrators, and 58, 58 and 50 dB cost the main loop
   2.8 dB against the report's 4.2 dB, so the row agrees. Scaled states
   would take C1/C2 from the scaled coefficients and lose less. GBW, slew rate and
   saturation change neither the report nor the main loop. All together the
   main loop gives 107.9 dB against the report's 107 to 107.5 dB.

Listed misses
-------------

Every row marked "miss" in either run is listed here, with whose miss it is.
A miss is the report's when the report's figure departs by more than 1.5 dB
from its own equations or its own other rows, in the two tables at the end
of the generated file. It is the loop's when the report is consistent there
and the loop is not. All figures come from ``python -m trowelsize.modulator.trend --out doc``, seed 1.

.. list-table::
   :header-rows: 1
   :widths: 9 19 12 14 9 37

   * - Table
     - Row
     - Report (dB)
     - Loop SNR (dB)
     - Whose
     - Numbers
   * - 14, 15
     - Ideal modulation
     - 124.2, 134.8
     - 112.6, 131.7
     - Report's, then the loop's
     - The report gains 10.6 dB from OSR 128 to 256. A fixed third-order NTF
       gains 21.0 dB, which its own section 2.4 also states, and 19.1 dB
       once the 0.4 V tone of section 5.2 is counted. From its 134.8 dB at
       OSR 256 the report's ideal at OSR 128 would be about 115.7 dB, so
       8.5 dB of the 11.6 dB gap is the report's. The 3.1 dB left at both
       OSRs is the loop's, from its assumed NTF and quantizer scaling.
   * - 8
     - 50 dB, main run
     - 120.4
     - 111.3
     - Loop's
     - The main loop loses 1.3 dB against the report's 3.8 dB. The second
       run, with its ideal near the report's, loses 2.4 dB and agrees, so
       the miss belongs to the main loop's lower ideal and its NTF.
   * - 9
     - 12 MHz with 90 and 80 V/us, 40 MHz with 30 V/us
     - 118.8, 112.8, 121.8
     - 112.9, 112.9, 112.6 (second run 124.3, 125.2, 124.7)
     - Report's
     - With the states inside ±1 V, as the report's table 10 shows, no step
       exceeds 2 V. After a 2 V step the report's lossless 12 MHz, 100 V/us
       row leaves 2.77 mV, 15.6 times the 178 uV of its 40 MHz, 30 V/us row,
       which loses 2.4 dB, and 35 times the 79 uV of its 20 MHz, 80 V/us
       row, which loses 0.9 dB. No settling of the single-pole kind that
       its Figure 44 describes can order these rows. From 100 to 80 V/us at
       12 MHz the error grows only from 2.77 to 3.23 mV, while the report
       loses 11.4 dB.
   * - 10
     - ±0.8 V and ±0.6 V, main run
     - 120.3, 104.9
     - 96.2, 77.1
     - Loop's
     - The report's own ±1 V rows of tables 10 and 14 agree within 0.6 dB.
       The loop's third state peaks at 0.957 V, so ±0.8 V clips it and
       costs 16.4 dB against the report's 3.9 dB. The report gives its
       swings only in its Figure 46, so the loop's swing is the one known to
       differ.
   * - 10, 14, 15
     - Saturation, and all together in table 14, second run
     - 124.2 to 104.9 (table 10), 123.6 and 95 to 96.5 (table 14), 134.8
       (table 15)
     - 122.8 to 60.6 (table 10), 87.6 and 87.1 (table 14), 131.5
       (table 15)
     - Loop's
     - The second run's states peak at 0.706, 1.252 and 2.297 V at OSR 128
       and at 0.245, 0.595 and 1.086 V at OSR 256, so ±2 V and ±1 V clip
       them. This belongs to the changed H_inf.
   * - 11
     - 2.5 pF, both runs
     - 101.8
     - 99.8, 99.9
     - Report's
     - Eq. (60) on the report's ideal gives 99.8 dB, and the report's row
       lies 2.0 dB above it. The loop lies on eq. (60).
   * - 12, 14
     - 10, 8.3 and 5 uV, and 8.3 uV in table 14, main run
     - 111.4, 112.8, 116.6, 112.8
     - 110.1, 110.6, 112.6, 110.6
     - Loop's
     - The report follows Vn²/OSR within 0.5 dB, and the second run agrees
       at every row within 0.6 dB. The main loop's added error is 2.1 and
       2.0 dB smaller than the report's at 10 and 8.3 uV, and 5 uV leaves
       it at 112.6 dB. The noise changes the main loop's own floor, which is
       not a fixed noise at 112.6 dB. The rows differ from the report by
       1.3, 2.2 and 4.0 dB.
   * - 15
     - Finite DC gain, 58, 58 and 50 dB, second run
     - 130.6
     - 134.2
     - Loop's
     - The second run loses 2.6 dB against the report's 4.2 dB, 0.1 dB past
       the tolerance, where the main run agrees. This belongs to the changed
       H_inf.
   * - 15
     - Sampling jitter, 17 ps
     - 130.7
     - 131.1, 136.6 in the second run
     - Report's
     - The tone fitted to the report's table 13 gives 134.6 dB for 17 ps at
       OSR 256, and the report's row lies 3.9 dB below it. Halving the
       jitter and doubling the OSR should gain 9 dB on table 13's 34 ps row,
       which already loses nothing.
   * - 15
     - Switch kT/C noise, Cs 10 pF, second run
     - 110.4
     - 107.9
     - Report's
     - Eq. (60) gives 106.9 dB at 10 pF, OSR 256 and 0.4 V, and the report's
       row lies 3.5 dB above it, although its table 11 follows the same
       equation within 1 dB from 2 pF down. The main run agrees only in
       trend, as both drop by about 24 dB from ideals that differ.
   * - 15
     - Op-amp noise, Vn 1.5 uV, both runs
     - 108.0
     - 127.6, 129.4
     - Report's
     - Vn²/OSR, which fits the report's table 12 within 0.5 dB, gives
       128.4 dB for 1.5 uV at OSR 256. The report's row lies 20.4 dB below.
       Its own single rows of table 15 add up to 106.0 dB, below its
       all-together range of 107 to 107.5 dB.

What was not run
----------------

The study runs only the behavioural loop. No transistor-level bench, no
other tone than the two named above and no other seed than 1 made the
figures on this page. The budget of the Budget page passes the loop's maximum
stable amplitude as the stable limit, and its dynamic range fell from 102.7 dB
to 101.4 dB (``trowelsize budget`` of this release).
