Benches
=======

The benches are plain ngspice decks under ``benches/``. Each deck runs on its
own with the kit's models and under ``signoff``, which replaces models, cells
and parameters. The ac, noise and offset benches of ota_fd are built, and
doc/ota_fd.rst describes them and their results. The ratio bench of cap_array
and the linearity bench of cp_integrator are built too, and the sections below
describe them. The others are not built yet, and every row they serve stands in
``signoff/pending``. This page holds the rules each bench must keep, including
those that the reviews added.

.. list-table::
   :header-rows: 1
   :widths: 12 14 40 34

   * - Bench
     - Cell
     - Configuration
     - Figures
   * - ac
     - ota_fd
     - Phase-2 feedback network around the OTA, Tian probes in the DM and CM
       loops, DC servos.
     - dc_gain_db, ugf_mhz, pm_deg, cm_pm_deg
   * - noise
     - ota_fd
     - Unity gain, .noise from 20 Hz to 20 kHz, DC servos.
     - vn_uvrms, white_nv
   * - offset
     - ota_fd
     - Unity gain, .op with the DC servos, 20 fixed-seed mismatch samples.
     - vos_mv
   * - settle
     - cp_integrator
     - Clocks running, largest packet, phase 2 then held.
     - error_pct, idd_ma, slew_ns, vg_peak_v, out_peak_v
   * - ratio
     - cap_array, extracted
     - .ac at 1 kHz between the labelled plate nets of each group, one group
       driven at a time, 20 mismatch samples.
     - error_pct, error_p_pct, error_n_pct, and each group's capacitance
   * - linearity
     - cp_integrator
     - Charge per cycle swept over VIN at each DAC level.
     - gain_error_pct, dac_gain_error_pct, hd3_db
   * - startup
     - cp_integrator
     - VDD ramp from 0 in 1 us, clocks running, no servo.
     - settled_us, vcm_error_mv
   * - modulator
     - cp_integrator
     - Behavioural loop fed with the extracted ratios, the linearity curve
       and the noise terms below.
     - sndr_db

Ratio bench
-----------

The ratio bench serves the specification's ratio row, the capacitor ratio
(Cs1 + Cs2)/(2 Ci2) between the labelled plate nets of cap_array against the
design ratio. It measures the capacitors alone. The realised gain of one
integration, with the switch junctions and charge injection, belongs to the
linearity bench.

The deck holds each of the twelve plate nets and VCM with its own 0 V source.
It drives one group's top plate with AC 1 at 1 kHz, reads the current into
the source of that group's bottom plate, and takes C = Im(I)/(2 pi f). Since
every other net sits at AC ground, that current holds only what joins the two
plate nets directly, which is the MIM units and the wiring between the two
nets. The driven net's capacitance to the shields, the dummies and the
substrate returns through the driving source, which the deck does not read.
By reciprocity, driving the bottom plate gives the same figure. The deck runs
one .ac point for each of the six groups.

Each side's error is ((Cs1 + Cs2)/(2 Ci2) / design ratio - 1) x 100, and
error_pct is the side of larger magnitude with its sign. The design ratio is
1/6, from the design point's 10, 10 and 60 units a side. The unit counts are
parameters of the deck, and ``tests/test_ratio_bench.py`` compares them with
the design point.

You run the bench on the extracted array after ``make layout`` and
``signoff extract signoff/cp_integrator.toml cap_array``::

    trowelsize bench cap_array ratio -j 3 --netlist build/extracted/cap_array.spice
    trowelsize bench cap_array ratio -j 3 --samples 20 --netlist build/extracted/cap_array.spice

Without ``--netlist`` it runs on the schematic, where every unit is equal and
the nominal error is zero to within 1e-12 %.

Results
~~~~~~~

The nominal column comes from the first command above and the sample columns
from the second. ``signoff run signoff/cp_integrator.toml -j 3`` gave the same
mean plus and minus 3 sigma at every corner, and met the row.

.. list-table:: error_pct on the extracted array, %
   :header-rows: 1
   :widths: 16 16 16 16 18 18

   * - Corner
     - Nominal
     - Mean of 20
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
   * - tt
     - -0.0105
     - -0.0173
     - 0.0149
     - -0.0621
     - 0.0275
   * - ss_hot
     - -0.0095
     - -0.0163
     - 0.0149
     - -0.0612
     - 0.0285
   * - ss_cold
     - -0.0095
     - -0.0164
     - 0.0149
     - -0.0612
     - 0.0285
   * - ff_cold
     - -0.0116
     - -0.0204
     - 0.0121
     - -0.0567
     - 0.0160

The nominal error is negative because the wiring between the plate nets adds
0.482 % to Ci2 (145.6 fF, its edge capacitance) and 0.472 % to each Cs group
(23.7 fF). The extracted wiring does not follow the MIM's corner, so the error
moves a little with the MIM's 0.9 and 1.1 scale at ff and ss. The kit draws
one mismatch value for each cap_cmim instance, 1 % over the square root of its
area in um2, which is 0.055 % for the 18.26 um unit. The same seed draws the
same values at every corner, so the spread repeats, and the mean is offset
from the nominal by the choice of the worse side. With one CI2P unit left
out, the missing_cf_unit_ratio fault reaches 1.58 % to 1.66 %, and the row
fails at every corner.

Each run takes about 0.1 s on one thread. With ``trowelsize bench`` on three
workers, the row's 80 runs took 2.4 s and 3.4 s of wall time in two runs of
the second command. In ``signoff run signoff/cp_integrator.toml -j 3`` they
took 14.8 s summed and 6.6 s of wall time, against a run budget of 2 minutes
in ``scripts/bench_times.py``.

Linearity bench
---------------

The linearity bench measures the charge that one integration of cp_integrator
delivers, as the step of the differential output VOUTP - VOUTN, over the
differential input at DAC level 0 and at zero input for DAC +1 and -1. It
covers design review rows R1 and R2. Its figures feed the behavioural loop and
the modulator bench, so the specification has no row for them, and the project
adds none. A row on the gain errors would only repeat the SNDR row with a
guessed bound, and the plan treats them as coefficient errors, which the CRFB
loop tolerates.
The bench's own rows hold its operating points, as every deck with a servo
does.

How the deck runs
~~~~~~~~~~~~~~~~~

``benches/linearity.sp`` runs eleven transients in one ngspice process. The
first nine hold the differential input v at -1.2 V to +1.2 V in steps of
0.3 V, with VINP = VCM + v/2 and VINN = VCM - v/2, at DAC level 0. The last two
hold zero input at DAC +1 (DP high) and DAC -1 (DN high). Between runs the
control loop sets the level with ``alterparam`` and ``reset``, so every run
starts from its own operating point, held by the settle bench's servos. The
outputs start together at every level, and the integrator cannot drift towards
a rail across levels.

The clocks follow the settle bench: phase 1 from t = 0 with PHI1 already high,
phase 2 from half a period, 3 ns gaps, PHI1D and PHI2D 1 ns late. The plates
that PHI1D drives start at the run's input level through ``.ic``. The first
integration is not measured, since it starts from the operating point, where
the boost capacitor of the bootstrapped switch has not been charged. The step
is the change of VOUTP - VOUTN over the second integration, read 91.66 ns into
the second and the third period. That moment lies late in phase 1, about 90 ns
after every switch of phase 2 has opened, and the output moves by less than
0.25 uV over the 20 ns before it at tt.

Each run writes ``linearity_N.raw`` with the outputs, the inputs and DP and
DN, and the post command ``python3 benches/measure.py linearity`` reads the
input and the DAC level from those waveforms. The deck prints the worst
operating point of the eleven as cm_error_mv and dm_error_mv, and the timing,
the reference and the unit counts for the post.

ngspice's ``reset`` drops the options that the ``option`` command set, so the
deck sets its options after each ``reset``, and a test checks that order.
With the options set before the loop, every run used ngspice's reltol of
1e-3, and HD3 read -95.0 dB instead of -101.1 dB at tt.

Figures
~~~~~~~

The design ratio a1 comes from the unit counts in the deck,
(CS1P + CS2P)/(2 CI2P) = 1/6, and ``tests/test_linearity_bench.py`` compares
them with the design point. The full scale is 1.2 V, the deck's vref.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - gain_error_pct
     - Least-squares slope of the step over the nine input levels, divided by
       a1, minus 1, in %
   * - dac_gain_error_pct
     - (step at DAC -1 - step at DAC +1) / (2 x 1.2 V x a1) - 1, in %
   * - hd3_db
     - Third harmonic of a 1.2 V peak sine (0 dBFS) through the cubic fitted
       to the nine steps
   * - offset_uv
     - The cubic's value at zero input, in uV
   * - dac_plus_step_v, dac_minus_step_v
     - The steps at DAC +1 and DAC -1
   * - fit_residual_uv
     - RMS residual of the cubic fit, in uV
   * - cm_error_mv, dm_error_mv
     - Output common mode minus VCM and differential output at the worst of
       the eleven operating points, held to 10 mV by the rows
       linearity_cm_error and linearity_dm_error

The post fails when a figure of the log is missing or garbled, a raw file is
missing or cut short, the input moves during a run, DP and DN are both high, a
DAC run has an input, either DAC run is missing or repeated, the levels do not
span -1.2 V to +1.2 V, or fewer than five levels remain for the cubic.

Running the bench
~~~~~~~~~~~~~~~~~

Run the bench at the four corners on two ngspice processes, and the same
deck through signoff at tt::

    trowelsize bench cp_integrator linearity -j 2
    signoff sim signoff/cp_integrator.toml linearity --schematic --corner tt

Results
~~~~~~~

The first command above made every figure in this table, on the cp_integrator
schematic. Its four runs took 127.7 s of wall time on two workers. The second
command printed the same tt figures to its five digits.

.. list-table:: Linearity on the schematic
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain_error_pct
     - -0.2153
     - -0.2263
     - -0.2050
     - -0.2362
   * - dac_gain_error_pct
     - -1.3676
     - -1.2016
     - -1.1667
     - -1.5544
   * - hd3_db
     - -101.1
     - -86.3
     - -108.5
     - -106.8
   * - offset_uv
     - -0.03
     - 0.04
     - 0.01
     - -0.24
   * - fit_residual_uv
     - 0.17
     - 1.79
     - 0.22
     - 0.87
   * - cm_error_mv
     - -1.48
     - 4.16
     - -0.01
     - -5.86
   * - dm_error_mv
     - below 1e-9
     - below 1e-9
     - below 1e-9
     - below 1e-9
   * - Run time
     - 62.0 s
     - 60.0 s
     - 63.0 s
     - 65.6 s

The input gain is 0.21 % to 0.24 % low and the DAC gain 1.17 % to 1.55 % low.
Both come mostly from the middle node's capacitance, and Second simulations,
section Realised gain of the integrator, works them out by hand at tt. The
DAC gain is lower because the whole capacitance of the middle node in phase 2,
the series switch's channel included, divides the DAC level, while the input
reaches the middle node only through the capacitance of the Cs2 top plate. The
loop sees the difference of 1.0 % to 1.3 % as a change of the signal
transfer's gain, so the modulator bench should feed both figures to the
behavioural loop.

HD3 is -101 dB or better at tt and at both cold corners, well below the -80 dB
to -69 dB that design review row R1 gives for a transmission gate at the Cs2
input. At ss_hot it is -86.3 dB, and the residuals of the cubic fit follow a
wave of about 2.7 uV, which a cubic cannot follow. The OTA's settling sets it.
The same deck at half the clock rate gives -128.0 dB and a gain error of
-0.207 % at ss_hot (the third command under Accuracy below). The settle
bench's error at ss_hot is 0.0197 % against its row of 0.02 %
(``trowelsize bench cp_integrator settle --corner ss_hot``), so the
largest packets there end phase 2 just settled, and the part that is left
grows faster than the packet.

Accuracy
~~~~~~~~

At -100 dB the third harmonic of a 0 dBFS sine is 2 uV of output against a
fundamental of 0.2 V, and 1 uV on one step moves it by up to 0.19 uV. HD3 near
-100 dB therefore needs each step to about 1 uV. The same 1 uV at +1.2 V moves
gain_error_pct by 1.3e-4 %. ``scripts/linearity_accuracy.py`` runs the deck with other solver
options and compares each run's step with a reference run at reltol 1e-5 and
a largest time step of 0.2 ns::

    .venv/bin/python scripts/linearity_accuracy.py --corner tt
    .venv/bin/python scripts/linearity_accuracy.py --corner ss_hot --variant bench --variant reltol_1e-5 --variant reltol_1e-5_step_0.2n

.. list-table:: Solver settings at tt, first command
   :header-rows: 1
   :widths: 26 10 14 14 11 12 13

   * - Variant
     - Run (s)
     - gain_error_pct
     - dac_gain_error_pct
     - hd3_db
     - Residual (uV)
     - Largest step difference (uV)
   * - reltol 1e-3
     - 53.8
     - -0.2205
     - -1.3672
     - -95.0
     - 2.36
     - 13.7
   * - bench: reltol 1e-4, abstol 1e-14, step 0.5 ns
     - 59.4
     - -0.2153
     - -1.3676
     - -101.1
     - 0.17
     - 0.71
   * - reltol 2e-4
     - 51.6
     - -0.2152
     - -1.3678
     - -101.9
     - 0.31
     - 1.27
   * - reltol 1e-4, abstol 1e-12
     - 59.9
     - -0.2152
     - -1.3676
     - -100.5
     - 0.12
     - 1.13
   * - reltol 1e-4, step 2 ns
     - 51.3
     - -0.2151
     - -1.3674
     - -100.7
     - 0.18
     - 1.08
   * - reltol 1e-5
     - 103.0
     - -0.2156
     - -1.3675
     - -100.9
     - 0.21
     - 0.03
   * - reltol 1e-5, step 0.2 ns (reference)
     - 128.5
     - -0.2156
     - -1.3675
     - -100.9
     - 0.21
     - 0

.. list-table:: Solver settings at ss_hot, second command
   :header-rows: 1
   :widths: 26 10 14 14 11 12 13

   * - Variant
     - Run (s)
     - gain_error_pct
     - dac_gain_error_pct
     - hd3_db
     - Residual (uV)
     - Largest step difference (uV)
   * - bench
     - 58.0
     - -0.2263
     - -1.2016
     - -86.30
     - 1.79
     - 1.14
   * - reltol 1e-5
     - 98.0
     - -0.2267
     - -1.2018
     - -86.32
     - 1.67
     - 0.05
   * - reltol 1e-5, step 0.2 ns (reference)
     - 124.5
     - -0.2267
     - -1.2018
     - -86.33
     - 1.67
     - 0

The bench keeps reltol 1e-4, abstol 1e-14 and a largest step of 0.5 ns. Each
step then lies within 0.7 uV of the reference at tt and 1.1 uV at ss_hot. The
gain errors move by less than 0.0005 %, and HD3 by 0.2 dB at tt and 0.04 dB at
ss_hot. Near -100 dB, HD3 is good to about 1 dB, as the spread of the
variants at reltol 1e-4 and 2e-4 shows. Figures below -105 dB say that the
third harmonic lies below the steps' resolution rather than where it lies. A
run takes about a minute a corner. Tightening to reltol 1e-5 doubles that and
moves nothing that matters. At reltol 1e-6 ngspice stops with "Timestep too
small" at 191 ns of a run at tt, and the runner refuses the run
(``scripts/linearity_accuracy.py --corner tt --variant reltol_1e-6``).

The half_rate variant doubles the clock period and keeps everything else,
which shows what the OTA's settling costs::

    .venv/bin/python scripts/linearity_accuracy.py --corner ss_hot --variant bench --variant half_rate

.. list-table:: Clock rate at ss_hot, third command
   :header-rows: 1
   :widths: 28 10 16 16 14 16

   * - Variant
     - Run (s)
     - gain_error_pct
     - dac_gain_error_pct
     - hd3_db
     - Residual (uV)
   * - bench, 5.12 MHz
     - 58.6
     - -0.2263
     - -1.2016
     - -86.3
     - 1.79
   * - half_rate, 2.56 MHz
     - 73.5
     - -0.2074
     - -1.1946
     - -128.0
     - 0.14

Operating point
---------------

A deck that needs an operating point closes the CM and DM loops at DC with
bench-only servos, prints the operating point's CM and DM errors, and is void
when either exceeds 10 mV. doc/ota_fd.rst says how the OTA's decks close the DM
loop, which differs from the 1 TOhm of design review row R3. The servos force the output common mode to VCM, so
they hide where the block's own CMFB would put it. Two rules cover that.

* The startup deck runs with no servo at all. Its settled_us and vcm_error_mv
  get rows of the project's own configuration at every corner, which fail CI:
  the output common mode settles within 5 us and stays within 25 mV of VCM.
  These rows come with the bench.
* The settle and linearity decks start from the common-mode state that the
  block's own CMFB reaches, taken from the startup bench's end state at the
  same corner, not from the servo's state.

Noise in the modulator bench
----------------------------

The modulator bench feeds the loop with every noise term of the budget, each
at the corner's temperature:

* the OTA's in-band noise from .noise over 20 Hz to 20 kHz, halved at the
  modulator input,
* the OTA's sampled white term, density x (pi/2) x beta x f_u / OSR, halved,
* the kT/C noise of the sampling network, 4kT/(Cs OSR) with Cs from the
  extracted capacitors.

The bench also prints the loop's total in-band noise next to the budget's full
sum, so that a term left out shows as a gap between the two.
