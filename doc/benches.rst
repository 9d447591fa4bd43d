Benches
=======

The benches are plain ngspice decks under ``benches/``. Each deck runs on its
own with the kit's models and under ``signoff``, which replaces models, cells
and parameters. The ac, noise and offset benches of ota_fd are built, and
doc/ota_fd.rst describes them and their results. The ratio bench of cap_array
and the startup bench of cp_integrator are built too, and the sections below
describe them. The others are not built yet, and every row they serve stands
in ``signoff/pending``. This page holds the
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
     - settled_us, vcm_error_mv, and the end state end_cm_v, end_cmfb_v,
       end_vcmref_v and end_vg_v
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

Settle bench
------------

The settle bench serves the specification's settling and current rows on the
cp_integrator schematic, and the project's node-range rows (design review rows
R5 and R6). It runs the integrator with its clocks for four periods in which
each period moves the largest packet, then measures the fifth, in which phase
2 is held so that the step can settle fully.

Design
~~~~~~

The clocks follow the plan in doc/cp_integrator.rst, with PHI1 already high at
t = 0 so that the operating point leaves no plate of the sampling capacitors
floating. The input swings to +0 dBFS and -0 dBFS in turn (VINP at 2.25 V and
1.05 V) and the decision to DN and DP in turn, so every period integrates the
largest packet, 0.4 V differential, and the output returns to where it began.
The input changes in phase 2 and the decision in phase 1, when their switches
are open. The fifth period takes +0 dBFS with DN, and from 50 ns into its phase
2 the clocks and the decision hold, so phase 2 runs on for 600 ns. Each output
carries 3.3 pF.

The deck needs an operating point, since the virtual grounds and the CMFB node
have no DC path of their own. B-sources hold the virtual grounds at VCM, give
the CMFB node the SC CMFB's own steady-state relation (CMFB = VCMREF + output
common mode - VCM, gain 1), and hold the output difference near zero through a
current into the first-stage outputs. Each source switches off at the first
time step, so the transient runs on the cell's own loops. A 1 GH inductor or a
1e9 F low-pass would freeze the servos as well, but they put entries near
1e24 into the solver's matrix at the first, short time steps, and the
transient then failed at ss_hot, ss_cold and ff_cold with a time step too
small. The deck runs with ``option sparse rshunt=1e12 abstol=1e-14
reltol=1e-4``, without which the operating point or the first steps failed at
one corner or another. Since the four periods before the measured one run on
the block's own CMFB, the measured integration starts from the common mode
that the CMFB reaches, within a few mV (start_cm_mv against the startup
bench's phase1_cm_mv below).

``benches/measure.py settle`` reads ``settle.raw`` and the start of the
measured integration that the deck prints.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - error_pct
     - Differential output 97.66 ns after PHI2 rises against the settled step,
       the mean of the last 20 ns of the held phase, as a magnitude in % of
       the step. The step counts from PHI2's edge, so the DAC's 1.5 ns of
       gate delay comes out of the settling time.
   * - idd_ma
     - Mean current from VDD over the clock period before the measured one,
       which moves the largest packet the other way. It includes the 10 uA
       into IBIAS.
   * - slew_ns, settle_ns
     - Time from PHI2's edge to the last exit from 10 % and from 0.02 % of the
       step around the settled value.
   * - vg_peak_v, out_peak_v
     - Largest distance of either virtual ground and of either output from
       VCM in the measured phase 2.
   * - start_cm_mv, step_v, boost_v
     - Output common mode minus VCM over the 20 ns before the measured
       integration, the settled step, and the least gate drive of the
       bootstrapped switches above their input halfway through each phase 1.
   * - node_high_margin_v, node_low_margin_v
     - VDD + 0.3 V less the highest voltage of any node of the cell, and its
       lowest voltage plus 0.3 V, over the whole run. The scan takes every
       net of cp_integrator and its subcells and the ports VOUTP, VOUTN and
       IBIAS. It leaves out the nodes inside the kit's device models and the
       bench's own nets, and prints every node's range into ``post.log``.
   * - boost_high_margin_v, boost_low_margin_v
     - The same margins for the boosted nodes BT and BG of each side, where
       the high margin is taken from their rise above the input they ride
       on.

The rows ``settle_cm_error`` and ``settle_dm_error`` hold the operating
point's errors to 10 mV, and ``node_high``, ``node_low``, ``boost_high`` and
``boost_low`` hold the four margins to zero or more, at every corner.

You run the bench with::

    trowelsize bench cp_integrator settle -j 4
    signoff sim signoff/cp_integrator.toml settle --schematic --corner ss_hot

Startup bench
-------------

The startup bench serves the project's two startup rows (Design review
findings, second review, case 5.2). It powers cp_integrator up from VDD = 0
with the clocks running and no servo of any kind, so the output common mode
ends where the block's own SC CMFB puts it.

Design
~~~~~~

The deck ramps the supply from 0 to the corner's VDD in 1 us. VCM, VREFP,
VREFN, both inputs and the 10 uA into IBIAS ramp with it from 0 to their
final values, as they would on a chip where they all come from the same
supply. A level that stood at its final value while VDD was still 0 would
forward-bias the junctions of the PMOS wells on its pin. Each clock is a unit
pulse scaled by the supply, in the clock plan of the settle bench, so the
clocks run from t = 0 and grow with VDD.

The inputs sit at VCM and the DAC at level 0 (DP = DN = 0). Outside the
modulator's loop the integrator has no DC feedback for the output difference,
so any other input or DAC level would drive the outputs apart within a few
periods, and the bench would no longer see the CM loop alone. Each output
carries 3.3 pF, as in the settle bench. The run lasts 40 clock periods
(7.81 us), the architecture's CI budget for startup.

The operating point at t = 0 is the unpowered circuit with every node at 0 V.
There is no DC servo, inductor, ``.ic`` or ``uic`` in the deck. With the
settle bench's options, ``option sparse rshunt=1e12 abstol=1e-14
reltol=1e-4``, the operating point and the transient run at all four corners.
The deck saves only the nodes that the post script and a designer read, which
keeps the raw file near 6 MB.

Figures
~~~~~~~

``benches/measure.py startup`` reads the clock period and the ramp time that
the deck prints into its log, and the waveforms from ``startup.raw``. It
compares the output common mode (VOUTP + VOUTN)/2 with VCM point by point.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - settled_us
     - Time from the start of the supply ramp after which the output common
       mode stays within 25 mV of VCM to the end of the run. The crossing is
       interpolated between time points. A common mode that never leaves the
       band settles at 0.
   * - vcm_error_mv
     - Output common mode minus VCM over the last clock period, at its largest
       magnitude and with its sign. Of two equal deviations, the earlier
       counts.
   * - end_cm_v, end_cmfb_v, end_vcmref_v, end_vg_v
     - Means over the last clock period of the output common mode, of CMFB, of
       VCMREF and of the virtual grounds' common mode. They are the state that
       the settle and linearity benches are to start from.
   * - ramp_us, period_ns
     - The deck's ramp time and clock period, which set the windows.

Where the common mode ends outside the band or leaves it anywhere in the last
clock period, the run has not settled. The post script then still prints
vcm_error_mv, and prints the run's length as settled_us, a lower bound that
fails the row. The post script fails, and the run gives no figures, when the
supply ends more than 1 mV from the corner's VDD, when the last period begins
before the ramp ends, and when the log, a timing figure in it, the raw file or
one of its vectors is missing or garbled. It prints the end state into
``post.log`` first, so a failed run still shows where the common mode went.

You run the bench at the four corners, and under ``signoff`` at one corner,
with::

    trowelsize bench cp_integrator startup -j 2
    signoff sim signoff/cp_integrator.toml startup --schematic --corner tt

Results
~~~~~~~

The block starts at every corner on the schematic. The first command above
made every figure in this table and the run times, and ``signoff sim`` at each
of the four corners gave the same figures and met both rows.

.. list-table:: Startup on the cp_integrator schematic
   :header-rows: 1
   :widths: 12 12 14 12 12 14 12 12

   * - Corner
     - settled_us
     - vcm_error_mv
     - end_cm_v
     - end_cmfb_v
     - end_vcmref_v
     - end_vg_v
     - Run, s
   * - tt
     - 2.145
     - +12.38
     - 1.6558
     - 1.0455
     - 1.0469
     - 1.6423
     - 72.9
   * - ss_hot
     - 2.054
     - +13.07
     - 1.6577
     - 1.0969
     - 1.0927
     - 1.6391
     - 67.6
   * - ss_cold
     - 2.249
     - +9.11
     - 1.6541
     - 1.1111
     - 1.1111
     - 1.6420
     - 71.0
   * - ff_cold
     - 2.340
     - +15.03
     - 1.6569
     - 0.9946
     - 1.0004
     - 1.6450
     - 73.3

The common mode comes within 25 mV of VCM 1.05 us to 1.34 us after the ramp
ends, against the row's 5 us. Over the last period it sits 4.1 mV to 7.7 mV
above VCM on average, and its largest error comes just after phase 2 begins
(7.715 us in each corner's ``post.log``).

The settle bench's servo sets CMFB to VCMREF plus the output common mode's
error, which is the SC CMFB's relation with ideal switches. At the end of the
startup run CMFB lies between 5.8 mV below and 4.2 mV above VCMREF, while the
output common mode lies 4.1 mV to 7.7 mV above VCM. The real state therefore
departs from that relation by up to 12.7 mV, at ff_cold. The settle and
linearity benches do not start from the startup state yet.

No loop holds the virtual grounds' common mode, which is the OTA's input
common mode. Each phase 2 shares it with Cs1 and Cs2 in series, which phase 1
has reset to VCM, so it relaxes by Ci2/(Ci2 + Cs1 Cs2/(Cs1 + Cs2)) = 30/32.5
a period, a time constant of 12.5 periods (2.4 us). It ends 5 mV to 11 mV
below VCM and is still moving at the end of the run. No row holds it.

The four runs take 67.6 s to 73.3 s each on one thread, and 146.2 s of wall
time on two workers. ``signoff sim`` took 67 s to 74 s a corner. The run
budget in ``scripts/bench_times.py`` is 4 minutes of wall time on CI's two
cores.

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
  The startup bench above holds these rows.
* The settle and linearity decks start from the common-mode state that the
  block's own CMFB reaches. A deck under ``signoff`` cannot read another run's
  end state, so their servo gives the CMFB node the SC CMFB's own
  steady-state relation with gain 1, and switches off at the first time step.
  The periods before the measured one then run on the CMFB itself. The
  settle bench's start_cm_mv against the startup bench's phase1_cm_mv shows
  how close that start is.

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
