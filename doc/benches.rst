Benches
=======

The benches are plain ngspice decks under ``benches/``. Each deck runs on its
own with the kit's models and under ``signoff``, which replaces models, cells
and parameters. The ac, noise and offset benches of ota_fd are built, and
doc/ota_fd.rst describes them and their results. The ratio bench of cap_array
is built too, and the section below describes it. The others are not built
yet, and every row they serve stands in ``signoff/pending``. This page holds the
rules each bench must keep, including those that the reviews added.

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
