Noise-budget trend against the reference report
===============================================

This page reruns the noise budget of the report "A 107dB DR, 106dB SNDR
Sigma-Delta ADC Using a Charge-Pump Integrator for Audio Application" on the
project's behavioural loop. You get the report's tables 8 to 14 (section 5.1)
and table 15 (section 5.2) side by side with the SNDR of this loop, and a
statement for each row of whether the loop moves the way the report says.
The absolute levels differ, so the page compares the trends, that is how far
each non-ideality pulls a row below its own ideal.

The loop
--------

The loop is the third-order CRFB modulator of ``trowelsize.modulator``, with
a three-level quantizer and a DAC of one reference voltage per level. Its NTF
has an out-of-band gain H_inf of 1.5 and optimised zeros. Its states are
scaled so that the first two integrators swing to ±1 V at the maximum stable
amplitude (MSA), and the input feeds the first integrator only. One call of
``loop.simulate`` runs every row of a table at once, with one set of
non-idealities per row.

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
       eq. (54). C1/C2 is each integrator's own input coefficient.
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

You run the whole study from the project root with the command below. It
prints a line for each loop it builds and for each table it runs, with the
wall time, and the run that made this page took about two minutes.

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
     - Samples of each run, 65,536 unless you give another.
   * - ``--tables``
     - Report tables to run, all of 8 to 15 unless you name some. An unknown
       table stops the run before anything is written.

Each table is one loop call with the ideal loop as its first row. A row that
draws random noise (kT/C, op-amp noise, jitter, all together) runs eight
times, as eight rows of the same call, and its figure is the median of the
eight. The generated file records the command and the seed that made it.

Every table also runs a second time on a loop whose H_inf is set so that the
linear model reaches the report's ideal figure. This second run is a changed
assumption and is listed apart from the main run. It exists because the main
loop's ideal level is 20 dB below the report's at OSR 128, and a floor that
low hides the small changes of tables 8, 9, 10 and 13.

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
   * - NTF
     - H_inf 1.5, optimised zeros
     - H_inf 1.5, optimised zeros
     - Assumed
   * - Reference voltage, the quantizer level
     - 1 V
     - 1 V
     - Assumed, as the design runs from 1 V
   * - State scaling
     - ±1 V at the MSA
     - ±1 V at the MSA
     - Assumed
   * - Tone
     - 3014.6 Hz, the odd bin nearest 2953.5 Hz
     - 2968.8 Hz, the odd bin nearest 2953.5 Hz
     - Assumed. 2953.5 Hz is the frequency at which eq. (62) gives 124 dB
       with 34 ps.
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

How the rows are compared
-------------------------

The generated tables give four comparisons for each row. The difference is
this loop's SNDR less the report's SNR, taken to the nearer end where the
report gives a range. The change is each figure less its own ideal, 124.2 dB
(section 5.1) or 134.8 dB (section 5.2) for the report, and the loop's ideal
row for the loop. The added error alone is the SNR that the error of that
row would give on its own, found by removing the ideal's error power from
the row's, and is given only for drops of more than 1 dB. The verdict is
"trend agrees" when the two changes lie within 1.5 dB, the spread the report
itself gives for its noisy all-together row. It is "added error agrees" when
the added errors lie within 1.5 dB, "under the floor" when neither the loop
nor the report's added error would move this loop by 1 dB, and "miss"
otherwise.

The 1 dB resolution comes from the loop itself. The loop is deterministic,
so any small change to it reshuffles its quantization noise, and the ideal
row then moves by up to about 1 dB although nothing was added.

Results
-------

.. include:: noise_budget_trend_tables.rst

Plots
-----

Each plot shows the report and both runs of the loop against the swept
parameter. The left panel gives the absolute SNR with the ideal levels as
dotted lines, and the right panel the change from each ideal. Error bars
span the eight noise realisations. All six plots come from
``python -m trowelsize.modulator.trend --out doc`` with seed 1.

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

The figures below are those of the run named above, seed 1.

Table 8, finite DC gain
   At 80, 60 and 54 dB both the report and the loop stay within 0.3 dB of
   their ideals. At 52 and 50 dB the report loses 1.7 and 3.8 dB, while the
   main loop loses at most 0.4 dB. The report's added error there, 127.4 and
   122.7 dB, is too small to move a 104.3 dB floor, so the main run cannot
   tell. The second run, with its 121.9 dB floor, agrees at 52 dB and loses
   1.6 dB at 50 dB against the report's 3.8 dB.

Table 9, GBW and slew rate
   Nine of the twelve rows agree in both runs, all of them rows where the
   report loses 0.9 dB or less. The report's drops at 12 MHz with 90 and
   80 V/us and at 40 MHz with 30 V/us do not appear in either run.

Table 10, saturation voltage
   From ±3 V down to ±1 V neither the report nor the main loop changes. Both
   fall off a cliff below ±1 V, but at different points and by different
   amounts. With the 0.5 V tone the main loop's states peak at 0.64, 0.72 and
   0.48 V, so ±0.8 V clips nothing, and ±0.6 V breaks the loop down to
   60.6 dB where the report still gives 104.9 dB. The second run's states
   peak at 0.85, 0.86 and 1.15 V, so it already loses 1.7 dB at ±1 V.

Table 11, switch kT/C noise
   The added error agrees for 2 pF to 0.5 pF in the main run, and every row
   agrees in the second run. The main run's trend cannot agree, because its
   ideal sits 19.9 dB lower and kT/C noise then costs it less. From 2 pF to
   0.5 pF the report's figures lie within 1 dB of its own eq. (60), which
   gives 98.9, 97.6, 95.9 and 92.9 dB.

Table 12, op-amp noise
   The added error agrees for 50 and 20 uV in the main run and for all five
   rows in the second run. At 10 uV and below the noise lies under the main
   loop's floor. The report's figures follow the Vn²/OSR model within 0.7 dB.

Table 13, sampling jitter
   From 34 to 100 ps the report and both runs agree, and the second run also
   agrees at 150 ps. In the main run no jitter row can show an effect,
   because the du/dt model at 3.01 kHz, 0.5 V and OSR 128 puts the jitter
   error at 144.9 dB for 34 ps and 126.0 dB for 300 ps, far under 104.3 dB.

Table 14, each alone and all together
   In the main run every single non-ideality but op-amp noise agrees in
   trend or added error, and op-amp noise lies under the floor. All
   non-idealities together give 95.3 dB, from 95.0 to 96.1 dB over the eight
   realisations, inside the report's 95 to 96.5 dB. In the second run every
   row agrees, and all together give 95.8 dB. The report's saturation row
   gives 123.6 dB here against 124.2 dB for the same ±1 V in its table 10.

Table 15, behavioural model at OSR 256
   GBW, slew rate and saturation change neither the report nor the loop. The
   loop's resonator coefficient before scaling is g = 9.036e-5, which matches
   the report's 9.03e-5 of section 6.3. That is the coefficient of the
   optimised zeros with unit c coefficients. After the state scaling the
   loop uses 2.417e-4. All together the main loop gives 107.2 dB, inside the
   report's 107 to 107.5 dB, but this agreement pairs two misses of opposite
   sign, listed below.

Listed misses
-------------

These rows disagree, and they stay in the tables above. A row that the main
run marks "under the floor" is listed here when the second run, or the way
the loop behaves, shows the disagreement.

.. list-table::
   :header-rows: 1
   :widths: 12 22 14 16 36

   * - Table
     - Row
     - Report (dB)
     - Loop (dB)
     - Reason
   * - 14, 15
     - Ideal modulation
     - 124.2, 134.8
     - 104.3, 124.3
     - The report's NTF and quantizer scaling are not the ones assumed here.
       The linear model gives 109.0 dB at OSR 128 and needs H_inf 2.27 for
       124.2 dB, but only H_inf 1.73 for the report's 134.8 dB at OSR 256.
       The report gains 10.6 dB from OSR 128 to 256 although its tone also
       falls by 1.9 dB, where a fixed third-order NTF gains 21 dB per octave.
       The loop's own SNDR at OSR 128 is a further 4.7 dB below the linear
       model, because its third harmonic at -105.3 dBc dominates. Without the
       harmonics its SNR is 112.6 dB.
   * - 8
     - 50 dB
     - 120.4
     - 120.3 in the second run, -1.6 against -3.8
     - Not known. One possible reason is the capacitor ratio of eq. (54).
       The loop takes C1/C2 from its scaled coefficients, 0.18 to 0.39, and
       the report does not state the ratios its simulation used.
   * - 9
     - 12 MHz with 90 and 80 V/us, 40 MHz with 30 V/us
     - 118.8, 112.8, 121.8
     - 121.0, 121.0, 121.3 in the second run
     - These settings leave no visible error in this loop's settling model.
       At 12 MHz, τ = 13.3 ns and SR × τ is 1.19 V at 90 V/us and 1.06 V at
       80 V/us, above the main loop's integrator step bound of 0.63 V, and
       settling leaves 0.13 % of each step. The second run's step bound is
       1.03 V, and its three 12 MHz rows lose the same 0.9 dB
       whatever the slew rate. At 40 MHz and 30 V/us, SR × τ is 0.12 V and a
       0.63 V step slews for 17 ns, then settles for 18 τ. The report's drops
       need larger steps or another settling model. Its integrator swings are
       shown only in its Figure 46, whose values the text does not give, so
       the exact reason is not known.
   * - 10
     - ±0.8 V and ±0.6 V
     - 120.3, 104.9
     - 104.3, 60.6 in the main run
     - The states' peaks against the clip level differ between the report
       and this loop. The loop's scaling puts the ±1 V swing at the MSA of
       -1.25 dBFS, 4.8 dB above the 0.5 V tone, and the report's integrator
       swings are not given in its text. Why the report degrades gently at
       ±0.6 V is not known.
   * - 10
     - ±1 V, second run
     - 124.2
     - 120.2
     - The second run's third state peaks at 1.15 V with the 0.5 V tone, so
       ±1 V clips it. This belongs to the changed H_inf, not to the report.
   * - 11
     - 2.5 pF, main run
     - 101.8
     - 98.6
     - The report's row lies 1.9 dB above its own eq. (60), which gives
       99.9 dB. Why is not known.
   * - 13
     - 200, 250 and 300 ps, second run
     - 121.5, 120.7, 119.0
     - 120.7, 120.4, 120.1
     - Not known. The report's added error at 300 ps, 120.6 dB, is 5.4 dB
       larger than the du/dt model gives at 3.01 kHz. A tone near 5.6 kHz
       would account for it, and the report states no tone frequency.
   * - 15
     - Finite DC gain, 58, 58 and 50 dB
     - 130.6
     - 123.6 in the main run, 134.0 in the second
     - Not known. The second run loses nothing where the report loses
       4.2 dB. The capacitor ratio named for table 8 is one possible reason.
   * - 15
     - Sampling jitter, 17 ps
     - 130.7
     - 124.5, 134.6 in the second run
     - Not known. The du/dt model gives 154.1 dB at 2.97 kHz, 0.4 V and
       OSR 256. The report's 132.8 dB of added error would need a tone near
       34 kHz, above the 20 kHz band.
   * - 15
     - Switch kT/C noise, Cs 10 pF
     - 110.4
     - 107.2
     - Not known. Eq. (60) gives 106.9 dB at 10 pF, OSR 256 and 0.4 V, and
       the loop follows it. The report's row lies 3.5 dB above, although its
       section 5.1 rows follow the same equation.
   * - 15
     - Op-amp noise, Vn 1.5 uV
     - 108.0
     - 123.2
     - Not known. The Vn²/OSR model that fits the report's table 12 gives
       129.6 dB for 1.5 uV at OSR 256, and would need about 18 uV rms for
       108 dB.
   * - 15
     - All non-idealities
     - 107 to 107.5
     - 107.2
     - The figure agrees, but only because the loop's kT/C row is 3.1 dB
       worse and its op-amp noise row 21.6 dB better than the report's. The
       report's own kT/C and op-amp rows, 110.4 and 108.0 dB, would add to
       about 106.0 dB, below its all-together range.

Notes on the loop
-----------------

The loop adds ``ktc_v2``, ``ota_inband_v2`` and ``ota_sampled_v2`` into one
input noise, so the choice of ``ota_inband_v2`` for the op-amp noise makes no
difference to the figures.

The ideal loop of section 5.1 shows a third harmonic of the tone at
-105.3 dBc, which sets its SNDR to 104.3 dB. The set-up table lists the SNR
without the harmonics beside it, so you can tell the harmonic from the noise
floor when you compare with other loops.
