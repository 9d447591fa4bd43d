Benches
=======

The benches are plain ngspice decks under ``benches/``. Each deck runs on its
own with the kit's models and under ``signoff``, which replaces models, cells
and parameters. The ac, noise, offset and swing benches of ota_fd are built,
and the OTA ota_fd document describes them and their results. The ratio bench of cap_array
and the settle, settle_limit, startup and linearity benches of cp_integrator are built too,
and the sections below describe them. The modulator bench is not built yet,
and the row it serves stands in ``signoff/pending``. This page holds the rules
each bench must keep, including those that the reviews added.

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
   * - swing
     - ota_fd
     - Open loop, the DM servo holding the outputs at 0 to +-2.4 V
       differential, gain at 0.1 Hz at each point. No row, figures for the
       budget.
     - gain0_db, range_6db_v, gain_1v2_drop_db
   * - settle
     - cp_integrator
     - Clocks running, largest packet, phase 2 then held.
     - error_pct, idd_ma, slew_ns, vg_peak_v, out_peak_v
   * - settle_limit
     - cp_integrator
     - Output held at the first state's limit, largest reversing packet,
       phase 2 then held.
     - error_pct, out_peak_v, vg_peak_v, the node margins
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

The ac bench folds each crossing's phase into -360 to 0 deg before it takes a
phase margin, because ngspice unwraps the phase from 1 Hz and at ff_cold the
CM return ratio's unwrapped phase once read +234 deg at its crossing, a
margin of 414 deg that would pass any row.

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
1/5, from the design point's 10, 10 and 50 units a side. The unit counts are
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
from the second, both run on the extraction of this release. The signoff run
of this release (``signoff run signoff/cp_integrator.toml -j 4``) gave the
same mean plus and minus 3 sigma at every corner, and met the row.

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
     - -0.0095
     - -0.0209
     - 0.0136
     - -0.0616
     - 0.0198
   * - ss_hot
     - -0.0087
     - -0.0201
     - 0.0136
     - -0.0608
     - 0.0207
   * - ss_cold
     - -0.0087
     - -0.0201
     - 0.0136
     - -0.0608
     - 0.0207
   * - ff_cold
     - -0.0106
     - -0.0220
     - 0.0136
     - -0.0627
     - 0.0187

The nominal error is negative because the wiring between the plate nets adds
0.482 % to Ci2 (121.1 fF, its edge capacitance) and 0.472 % to each Cs group
(23.7 fF). The extracted wiring does not follow the MIM's corner, so the error
moves a little with the MIM's 0.9 and 1.1 scale at ff and ss. The kit draws
one mismatch value for each cap_cmim instance, 1 % over the square root of its
area in um2, which is 0.055 % for the 18.26 um unit. The same seed draws the
same values at every corner, so the spread repeats, and the mean is offset
from the nominal by the choice of the worse side. With one CI2P unit left
out, the missing_cf_unit_ratio fault reaches 1.91 % to 2.00 % in the signoff
run of this release, and the row fails at every corner.

Each run takes about 0.1 s on one thread. With ``trowelsize bench`` on three
workers, the row's 80 runs took 3.4 s of wall time in the second command. In
the signoff run of this release they took 17.7 s summed and 5.7 s of wall
time on four cores, as ``scripts/bench_times.py`` printed, against a run
budget of 2 minutes.

Settle bench
------------

The settle bench serves the specification's settling and current rows on the
cp_integrator schematic, and the project's node-range rows (design review rows
R5 and R6). It runs the integrator with its clocks for four periods in which
each period moves the largest packet, then measures the fifth, in which phase
2 is held so that the step can settle fully.

Design
~~~~~~

The clocks follow the plan in Charge-pump integrator, section Clock timing,
with PHI1 already high at t = 0 so that the operating point leaves no plate of
the sampling capacitors floating. The input swings to +0 dBFS and -0 dBFS in
turn (VINP at 2.25 V and 1.05 V) and the decision to DN and DP in turn, so
every period integrates the largest packet, 0.48 V differential, and the
output returns to where it began.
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
       gate delay comes out of the settling time. PHI2 falls 4 ns before
       this instant. Read there, the output fails 0.02 % at tt.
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

In this release the first command refuses the ff_cold run, whose operating
point converges only through ngspice's transient fallback, while ``signoff``
keeps it with a note. The section Results of the linearity bench below says
more. The settle bench's figures are in Charge-pump integrator, section
Results.

Settle bench at the state's limit
---------------------------------

The settle_limit bench serves the project's rows limit_settling,
limit_node_high, limit_node_low, limit_cm_error and limit_dm_error (design
review row R11). When phase 2 begins, the DAC edge kicks the virtual ground,
and the output follows it through Ci2, so the output first jumps the wrong
way. The settle bench moves its packet from a state near zero. Here the first
state already sits at its peak when the largest packet that reverses it
arrives, so the jump pushes one output furthest from VCM. The bench shows how
far that output goes, whether any node leaves the rails, and whether the
packet still settles to the settling row's 0.02 %.

Design
~~~~~~

``benches/settle_limit.sp`` is the settle deck with these differences.

* The DM servo holds VOUTP - VOUTN at ``state_v`` instead of zero, so Ci2
  starts charged to the state. ``state_v`` is first_swing_v of the ``[budget]``
  table of ``designs/cp_integrator.toml``, the first integrator's peak that
  ``trowelsize budget`` reads from the behavioural loop at the peak amplitude
  (1.35 V differential in this release). The deck holds a copy, and
  ``tests/test_benches.py`` fails when the two differ, so a new budget
  needs a new copy.
* The measured packet is the first phase 2 of the run. It is the largest
  reversing packet: -0 dBFS (VINP at 1.05 V, VINN at 2.25 V) with the DAC
  at +1 (DP high). Its settled step is -0.476 V, back toward zero from the
  +1.35 V state. From 50 ns into that phase 2, the clocks hold, and phase 2
  runs to 600 ns after it began, as in the settle bench. The input and the
  decision hold through the run.
* dm_error_mv is the differential output at the operating point less
  state_v, in mV. cm_error_mv is as in the settle bench.

Both signs were run on the schematic at the four corners. The packet above
moves the output back toward zero, and the DAC edge first drives the outputs
further apart. In the signoff run of this release VOUTN goes from 0.67 V below
VCM to 1.21 V to 1.26 V below, and VOUTP from about 0.68 V to 1.06 V to 1.09 V
above. The other sign steps outward by 0.476 V from a state of the same size.
``trowelsize bench cp_integrator settle_limit`` on a copy of the deck with
state_v at -1.35 V, the mirror image of +0 dBFS with DN from +1.35 V, shows
that its jump points inward. No output goes further than 0.93 V to 0.95 V
from VCM there, a few tens of mV past where it settles.
``benches/measure.py settle_limit`` fails a run whose settled step does not
point back toward zero, so those runs end in an error after their
``post.log`` has printed each output's path.

Since the measured packet is the first, it starts from the servos' operating
point, not from a state that the CMFB has run on for a few periods as in the
settle bench. start_cm_mv therefore lies within 0.02 mV of cm_error_mv. The
bootstrapped switches drive the first phase 1 as they do in the settle bench
(boost_v).
The same deck with state_v set to 0 gives 0.0734 % at ss_hot, against the
settle bench's 0.0731 %, so the start from the operating point changes the
figure by less than 1 %. With state_v set to 0.5 V it gives 0.0761 %.
``trowelsize bench cp_integrator settle_limit --corner ss_hot`` made both
figures on copies of the deck with state_v changed.

Figures
~~~~~~~

``benches/measure.py settle_limit`` reads ``settle_limit.raw`` and the deck's
state_v, integrate_ns and period_ns from the log. It prints the settle bench's
figures error_pct, step_v, slew_ns, settle_ns, start_cm_mv, vg_peak_v,
out_peak_v, boost_v and the four node margins. idd_ma is left out, since
there is no clock period before the packet. It adds these figures.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - state_v
     - The deck's state, VOUTP - VOUTN at the operating point.
   * - start_dm_mv
     - VOUTP - VOUTN over the 20 ns before the packet, less state_v.
   * - out_start_v
     - Largest distance of either output from VCM when PHI2 rises. out_peak_v
       less out_start_v is the wrong-way jump.

``post.log`` also prints where each output starts and how far out it goes,
and when. The post fails when state_v, integrate_ns or period_ns is missing
from the log or garbled, when the raw file or one of its vectors is missing,
and when the step does not reverse the state.

Results
~~~~~~~

The signoff run of this release made every figure in this table, and
``trowelsize bench cp_integrator settle_limit -j 2`` printed the same figures
and the run times. The signoff run left limit_settling open on its pending
row.

.. list-table:: settle_limit on the cp_integrator schematic, state_v = 1.35 V
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - error_pct (limit_settling, at most 0.02)
     - 0.0121
     - **0.0808**
     - 0.0143
     - 0.0004
   * - settle_ns
     - 95.6
     - 108.5
     - 95.4
     - 92.2
   * - slew_ns
     - 30.9
     - 35.6
     - 32.3
     - 27.4
   * - step_v
     - -0.4763
     - -0.4767
     - -0.4768
     - -0.4758
   * - out_start_v
     - 0.677
     - 0.682
     - 0.678
     - 0.677
   * - out_peak_v
     - 1.247
     - 1.211
     - 1.258
     - 1.248
   * - range_6db_v / 2, results/ota_fd_swing.toml
     - 1.146
     - 0.887
     - 1.024
     - above 1.200
   * - vg_peak_v
     - 0.693
     - 0.650
     - 0.699
     - 0.696
   * - boost_v
     - 2.64
     - 2.48
     - 2.50
     - 2.76
   * - node_high_margin_v (limit_node_high, at least 0)
     - 0.092
     - 0.082
     - 0.104
     - 0.107
   * - node_low_margin_v (limit_node_low, at least 0)
     - 0.055
     - 0.084
     - 0.028
     - 0.086
   * - boost_high_margin_v
     - 0.88
     - 0.76
     - 0.73
     - 1.03
   * - boost_low_margin_v
     - 0.28
     - 0.28
     - 0.28
     - 0.27
   * - cm_error_mv (limit_cm_error, +-10)
     - -0.32
     - +4.37
     - +0.74
     - -4.08
   * - dm_error_mv (limit_dm_error, +-10)
     - -0.0030
     - -0.0050
     - -0.0026
     - -0.0030
   * - start_dm_mv
     - -0.0039
     - -0.0067
     - -0.0034
     - -0.0038
   * - Run, s (trowelsize bench)
     - 7.6
     - 6.0
     - 8.9
     - 10.5

The packet does not settle to 0.02 % at ss_hot. It reads 0.0808 % there,
against the settle bench's 0.0731 %, so limit_settling is unmet and stands in
``signoff/pending`` with its figure. The OTA's loop crosses at 12.4 MHz at
ss_hot, below the 18.2 MHz that the budget's settling need asks for
(``trowelsize budget`` of this release), and the optimiser of the next issue
resizes ota_fd. The same run at reltol 1e-5 and a largest step of 0.2 ns, on
a copy of the deck, gives 0.0808 % too, so the miss is not the solver's. The
other corners meet the row, within 0.0008 % of the settle bench's 0.0123 %,
0.0136 % and 0.0012 % at tt, ss_cold and ff_cold.

The wrong-way jump takes VOUTN 0.54 V to 0.59 V further out, to 1.21 V to
1.26 V from VCM, 2 ns to 4 ns after PHI2 rises. VOUTP moves 0.38 V to 0.41 V
further out. Against half the OTA's 6 dB range, which the swing bench
measures with both outputs held apart evenly, the peak lies beyond it at
ss_hot (137 %), ss_cold (123 %) and tt (109 %). At ff_cold it lies below
104 %, since the swing bench reached no 6 dB drop up to 2.4 V there. At
ss_hot the OTA's gain is therefore more than 6 dB down in the first
nanoseconds of the packet. The outputs reach 0.39 V to 2.74 V, and no node
leaves the rails. The tightest nodes are PHI1DL and BHP, as in the settle
bench, and not the outputs.

Each run takes 6 s to 11 s on one thread, and the four took 18.1 s of wall
time on two workers. In the signoff run of this release they took 27.5 s
summed and 14.2 s of wall time, as ``scripts/bench_times.py`` printed,
against a run budget of 2 minutes.

You run the bench with::

    trowelsize bench cp_integrator settle_limit -j 2
    signoff sim signoff/cp_integrator.toml settle_limit --schematic --corner ss_hot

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

The block starts at every corner on the schematic. The signoff run of this
release made every figure in this table and met both rows. The first command
above printed the same figures and the run times.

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
     - 2.144
     - +11.85
     - 1.6549
     - 0.9101
     - 0.9104
     - 1.6395
     - 81.7
   * - ss_hot
     - 1.860
     - +13.19
     - 1.6576
     - 0.9272
     - 0.9228
     - 1.6370
     - 72.2
   * - ss_cold
     - 2.054
     - +9.25
     - 1.6540
     - 0.9877
     - 0.9870
     - 1.6394
     - 71.9
   * - ff_cold
     - 2.340
     - -13.38
     - 1.6540
     - 0.8781
     - 0.8822
     - 1.6422
     - 79.7

The common mode comes within 25 mV of VCM 0.86 us to 1.34 us after the ramp
ends, against the row's 5 us. Over the last period it sits 4.0 mV to 7.6 mV
above VCM on average. Its largest error comes just after phase 2 begins
(7.715 us) at tt, ss_hot and ss_cold, and at the end of phase 2 (7.809 us,
-13.4 mV) at ff_cold, as each corner's ``post.log`` prints.

The settle bench's servo sets CMFB to VCMREF plus the output common mode's
error, which is the SC CMFB's relation with ideal switches. At the end of the
startup run CMFB lies between 4.1 mV below and 4.3 mV above VCMREF, while the
output common mode lies 4.0 mV to 7.6 mV above VCM. The real state therefore
departs from that relation by up to 8.1 mV, at ff_cold. The settle and
linearity benches do not start from the startup state yet.

No loop holds the virtual grounds' common mode, which is the OTA's input
common mode. Each phase 2 shares it with Cs1 and Cs2 in series, which phase 1
has reset to VCM, so it relaxes by Ci2/(Ci2 + Cs1 Cs2/(Cs1 + Cs2)) = 25/27.5
a period, a time constant of 10.5 periods (2.0 us). In the signoff run of
this release it ends 8 mV to 13 mV below VCM and still falls by 0.3 mV to
0.4 mV a period at the end of the run, as ``startup.raw`` shows. No row holds
it.

The four runs take 72 s to 82 s each on one thread, and 161.4 s of wall
time on two workers. The run budget in ``scripts/bench_times.py`` is 4 minutes
of wall time on CI's two cores.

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
1e-3. At reltol 1e-3 HD3 reads -88.4 dB instead of -99.3 dB at tt (Accuracy
below).

Figures
~~~~~~~

The design ratio a1 comes from the unit counts in the deck,
(CS1P + CS2P)/(2 CI2P) = 1/5, and ``tests/test_linearity_bench.py`` compares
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

The signoff run of this release made every figure in this table, on the
cp_integrator schematic, and the run times come from its logs. The first
command above printed the same figures at tt, ss_hot and ss_cold in 185.0 s
of wall time on two workers, and refused the ff_cold run. At ff_cold each of
the eleven operating points converged only through ngspice's transient
fallback, after source stepping and gmin stepping failed. ``signoff`` keeps
such a run and notes it, while the runner counts the fallback's warnings as
errors. The settle bench does the same at ff_cold.

.. list-table:: Linearity on the schematic
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain_error_pct
     - -0.2158
     - -0.2208
     - -0.2048
     - -0.2358
   * - dac_gain_error_pct
     - -1.3684
     - -1.1987
     - -1.1655
     - -1.5517
   * - hd3_db
     - -99.3
     - -85.8
     - -106.2
     - -105.1
   * - offset_uv
     - 0.09
     - -0.03
     - -0.03
     - 0.06
   * - fit_residual_uv
     - 0.32
     - 2.16
     - 0.43
     - 0.32
   * - cm_error_mv
     - -0.32
     - 4.37
     - 0.74
     - -4.08
   * - dm_error_mv
     - below 1e-9
     - below 1e-9
     - below 1e-9
     - below 1e-9
   * - Run time
     - 67.2 s
     - 65.1 s
     - 69.2 s
     - 109.5 s

The input gain is 0.20 % to 0.24 % low and the DAC gain 1.17 % to 1.55 % low.
Both come mostly from the middle node's capacitance, and Second simulations,
section Realised gain of the integrator, works them out by hand at tt. The
DAC gain is lower because the whole capacitance of the middle node in phase 2,
the series switch's channel included, divides the DAC level, while the input
reaches the middle node only through the capacitance of the Cs2 top plate. The
loop sees the difference of 1.0 % to 1.3 % as a change of the signal
transfer's gain, so the modulator bench should feed both figures to the
behavioural loop.

HD3 is -99 dB or better at tt and at both cold corners, well below the -80 dB
to -69 dB that design review row R1 gives for a transmission gate at the Cs2
input. At ss_hot it is -85.8 dB, and the residuals of the cubic fit follow a
wave of about 3.5 uV, which a cubic cannot follow. The OTA's settling sets it.
The same deck at half the clock rate gives -112.9 dB and a gain error of
-0.207 % at ss_hot (the second command under Accuracy below). The settle
bench's error at ss_hot is 0.0731 %, over its row of 0.02 % (signoff run of
this release), so the largest packets there end phase 2 unsettled, and the
part that is left grows faster than the packet.

Accuracy
~~~~~~~~

At -100 dB the third harmonic of a 0 dBFS sine is 2.4 uV of output against a
fundamental of 0.24 V, and 1 uV on one step moves it by up to 0.19 uV. HD3
near -100 dB therefore needs each step to about 1 uV. The same 1 uV at +1.2 V
moves gain_error_pct by 1.1e-4 %. ``scripts/linearity_accuracy.py`` runs the
deck with other solver options and compares each run's step with a reference
run at reltol 1e-5 and a largest time step of 0.2 ns. These two commands made
the three tables below on the design point of this release. They ran four
variants at once, so each run time includes the load of the others::

    .venv/bin/python scripts/linearity_accuracy.py --corner tt -j 4
    .venv/bin/python scripts/linearity_accuracy.py --corner ss_hot --variant bench --variant half_rate --variant reltol_1e-5 --variant reltol_1e-5_step_0.2n -j 4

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
     - 50.3
     - -0.2189
     - -1.3694
     - -88.4
     - 4.39
     - 18.2
   * - bench: reltol 1e-4, abstol 1e-14, step 0.5 ns
     - 75.4
     - -0.2158
     - -1.3684
     - -99.3
     - 0.32
     - 0.71
   * - reltol 2e-4
     - 68.4
     - -0.2159
     - -1.3686
     - -98.6
     - 0.36
     - 0.60
   * - reltol 1e-4, abstol 1e-12
     - 71.7
     - -0.2157
     - -1.3686
     - -100.0
     - 0.31
     - 1.86
   * - reltol 1e-4, step 2 ns
     - 55.0
     - -0.2155
     - -1.3681
     - -99.0
     - 0.36
     - 1.47
   * - reltol 1e-5
     - 120.7
     - -0.2161
     - -1.3684
     - -98.9
     - 0.39
     - 0.04
   * - reltol 1e-5, step 0.2 ns (reference)
     - 144.1
     - -0.2161
     - -1.3685
     - -98.9
     - 0.38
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
     - 65.5
     - -0.2208
     - -1.1987
     - -85.79
     - 2.16
     - 1.37
   * - reltol 1e-5
     - 110.0
     - -0.2213
     - -1.1988
     - -85.77
     - 2.10
     - 0.03
   * - reltol 1e-5, step 0.2 ns (reference)
     - 147.8
     - -0.2213
     - -1.1989
     - -85.79
     - 2.10
     - 0

The bench keeps reltol 1e-4, abstol 1e-14 and a largest step of 0.5 ns. Each
step then lies within 0.7 uV of the reference at tt and 1.4 uV at ss_hot. The
gain errors move by less than 0.001 %, and HD3 by 0.4 dB at tt and less than
0.01 dB at ss_hot. Near -100 dB, HD3 is good to about 1.5 dB, as the spread of
the variants at reltol 1e-4 and 2e-4 shows. Figures below -105 dB say that
the third harmonic lies below the steps' resolution rather than where it
lies. A run takes about a minute a corner. Tightening to reltol 1e-5 takes
1.6 to 1.7 times as long and moves nothing that matters. At reltol 1e-6
ngspice stops with "Timestep too small" at 289 ns of a run at tt, after
217 s, and the runner refuses the run (``scripts/linearity_accuracy.py
--corner tt --variant reltol_1e-6``).

The half_rate variant doubles the clock period and keeps everything else,
which shows what the OTA's settling costs. The second command above ran it
beside the bench.

.. list-table:: Clock rate at ss_hot, second command
   :header-rows: 1
   :widths: 28 10 16 16 14 16

   * - Variant
     - Run (s)
     - gain_error_pct
     - dac_gain_error_pct
     - hd3_db
     - Residual (uV)
   * - bench, 5.12 MHz
     - 65.5
     - -0.2208
     - -1.1987
     - -85.8
     - 2.16
   * - half_rate, 2.56 MHz
     - 81.3
     - -0.2075
     - -1.1943
     - -112.9
     - 0.58

Operating point
---------------

A deck that needs an operating point closes the CM and DM loops at DC with
bench-only servos, prints the operating point's CM and DM errors, and is void
when either exceeds 10 mV. The OTA's decks also print their DM servo's loop gain
and are void when it exceeds 0.01 (design review row R13). OTA ota_fd, section
DC servos, says how the OTA's decks close the DM loop, which differs from the
1 TOhm of design review row R3. Every CM servo gives the CMFB node the SC
CMFB's own steady-state relation, gain 1, so the output common mode sits where
the block's own CMFB would put it, but a servo still cannot show whether that
CMFB settles there. Two rules cover that.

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
