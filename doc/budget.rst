Budget
======

The budget sizes the charge-pump integrator's capacitors and sets the OTA's
targets from the loop and from what the OTA's benches measured. You run it with ``make budget``, which
calls ``trowelsize budget``. It synthesises the NTF, realises and scales the
CRFB loop, bounds the first integrator's gain by the OTA's measured swing,
sizes every candidate array with the hand equations, picks Cs with
the behavioural loop, builds the chosen array for its area, prints the table
below and writes the sizes into ``designs/cp_integrator.toml``. ``make
budget-check`` (part of ``make test``) recomputes everything and fails if the
design point no longer matches.

The limits it answers to (settling, current, OTA noise, OTA gain and the SNDR
goal) and the corner temperatures are read from the locked
``signoff/cp_integrator.limits.toml``. Nothing of the specification is typed
again in the code.

The chosen design
-----------------

Every figure in this section comes from ``trowelsize budget --check`` on this
release, loop seed 1, 65,536 samples a run. The budget reads three results
files that the benches wrote, each naming the command that made it.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Quantity
     - Value
     - Set by
   * - NTF
     - order 3, OSR 128, H_inf 1.5
     - the architecture, optimised zero pair
   * - Maximum stable amplitude
     - -1.25 dBFS
     - loop, three tones across the band
   * - OTA range, differential
     - +-1.774 V
     - swing bench, least of ss_hot and ss_cold (results/ota_fd_swing.toml)
   * - a1 realised
     - 1/5 (0.2)
     - largest a1 whose first-state excursion stays inside that range
   * - First state, peak and excursion
     - 1.35 V and 1.474 V differential
     - 16 tones, 4 levels and 4 noise draws, state less the wrong-way jump
   * - Cs a side, Ci2 a side
     - 10.0 pF, 25.0 pF
     - smallest Cs whose loop peak SNDR reaches 101 dB with the OTA at its
       targets
   * - Units per group
     - CS1 and CS2 10 each, CI2 50
     - 0.5 pF units, 14 x 10 active array
   * - Array cell area
     - 107,324 um2
     - layout generator's floor plan
   * - Virtual-ground capacitance a side
     - 0.443 pF at ss_hot
     - OTA input and virtual-ground switch (results/virtual_ground.toml)
   * - Phase-2 feedback factor
     - 0.896
     - Ci2/(Ci2 + Cs/4 + C_vg) at cap wcs
   * - kT/C at 125 C, at the input
     - 4.14 uVrms
     - 4kT/(Cs OSR)
   * - OTA in-band noise target
     - 5.87 uVrms
     - the OTA's half of the thermal noise power, less the sampled white term
       of the measured 12.4 nV/rtHz
   * - Input-pair gate area for that target
     - 4.4 times today's
     - the measured flicker noise cut to fit, at the same white density
   * - Settling need at ss_hot
     - 18.2 MHz loop crossing, 20.3 MHz gain bandwidth, 31.4 MHz second pole
     - tau of 8.77 ns for 0.02 % after 20 ns of slewing, 60 deg of margin
   * - Supply current for that need
     - 0.628 mA
     - the measured OTA, its output stage scaled with the second pole
   * - Loop peak SNDR at 125 C, OTA at its targets
     - 101.3 dB at -1.5 dBFS
     - every non-ideality below
   * - Dynamic range
     - 101.4 dB
     - unit-slope line through -100 to -40 dBFS, up to the -1.25 dBFS stable limit
   * - Loop peak SNDR with the measured OTA
     - 99.35 dB at Cs 10 pF
     - the OTA measured at ss_hot (results/ota_fd_noise.toml)
   * - In-band OTA noise that 101 dB needs at Cs 10 pF
     - 7.40 uVrms
     - the loop at noise levels of 2 to 12 uVrms

The OTA built today misses the settling need and the noise that the loop
needs. At ss_hot its loop crosses at 12.4 MHz against the 18.2 MHz that the
settling row needs, and the settling row is unmet there on the schematic
(0.0731 % in the signoff run of this release). Its 11.97 uVrms in band is
above the 7.40 uVrms that the SNDR goal needs. Both figures are the
optimiser's targets.

The first state's swing
-----------------------

The first integrator's output must stay where the OTA keeps its gain. The
swing bench measures that range at each corner, and the budget takes the
least of ss_hot and ss_cold, the two corners at 3.0 V. At ss_hot the OTA's
gain has fallen 6 dB at 1.774 V differential.

Before it settles, the output first jumps the wrong way at the DAC edge. The
kick of the virtual ground passes to the output through Ci2, and at cap wcs
the jump is 3.8 times the settled step (0.911 V a side for the largest
packet, against a settled step of 0.240 V). The loop keeps, sample by sample,
the first state less that jump, which is the furthest the output goes in
that period. The budget runs 16 tones across the band at the stable limit
and 0.25, 0.5 and 1 dB below it, each with four kT/C noise draws, at every
candidate size, and takes the worst sample.

.. list-table:: Worst first-state excursion over all sizes
   :header-rows: 1

   * - a1
     - 1
     - 1/2
     - 1/3
     - 1/4
     - 1/5
   * - Excursion, V differential
     - 6.850
     - 3.505
     - 2.400
     - 1.848
     - 1.474

The search stops at the first a1 inside the range, 1/5, and that a1 holds at
every size, so that no size rides on a lucky noise draw. The first state's
peak spreads from 1.16 V to 1.35 V over the tones, levels and draws, about
15 %.

The budget also prints the greatest state plus the largest jump, 3.17 V. No
a1 meets that sum, since the largest jump alone is 1.82 V differential. No
sample of the loop holds both at once, because the largest packets come when
the input and the decision stand at opposite levels, not at the state's peak.
The settle_limit bench checks the worst case in the circuit itself. It
starts with Ci2 charged to the state's peak of 1.35 V and takes the largest
reversing packet (Benches, section Settle bench at the state's limit).

The issue behind this change expected a1 of about 0.3 and Ci2 of about 17 pF.
That estimate took the OTA's range at ss_cold (2.07 V) and left out the
wrong-way jump. With the range at ss_hot and the jump counted, a1 is 1/5, Ci2
is 25 pF, and the array holds 140 active units rather than about 108.

How Cs is chosen
----------------

The budget tries arrays of 2 to 8 units a half-column, which is Cs from 4 pF
to 16 pF a side, all at a1 = 1/5. For each it works out, at the hot corner
and cap wcs:

* the kT/C noise, 4kT/(Cs OSR), with both phases counted,
* the phase-2 settling: the kick of the virtual ground at the DAC edge, the
  wrong-way jump of the unheld output, the packet charge, and the tau left
  for linear settling after 20 ns of slewing,
* the OTA's noise target, the same power at the modulator input as kT/C, of
  which the sampled white term of the measured white density takes its part
  (review row R7) and the in-band noise the rest,
* the settling need of the measured OTA (review row R12), and
* the budget's own estimate of the input-pair gm, Miller capacitor and tail
  current, and the supply current with class-A and class-AB outputs.

Where the settling need does not fit the 1.0 mA current row, the budget takes
a larger Ci2 and says so. In this release it fits, at 0.628 mA.

The loop then runs every candidate with all of these, four times a point with
fresh noise, over amplitudes from -4 dBFS to -0.5 dBFS. The smallest Cs whose
averaged peak SNDR reaches the goal of 100 dB plus a 1 dB margin is chosen.

.. list-table:: Loop peak SNDR of each candidate, 125 C
   :header-rows: 1

   * - Cs a side
     - 4 pF
     - 6 pF
     - 8 pF
     - 10 pF
     - 12 pF
     - 14 pF
     - 16 pF
   * - OTA at its targets, dB
     - 97.41
     - 99.13
     - 100.62
     - 101.43
     - 101.61
     - 102.58
     - 102.94
   * - Measured OTA, dB
     - 97.56
     - 98.33
     - 99.16
     - 99.35
     - 99.00
     - 99.58
     - 99.53

A point's SNDR scatters by about 0.3 dB from run to run, which is why the
12 pF figure with the measured OTA lies below the 10 pF one.

The loop with the measured OTA
------------------------------

``scripts/ota_noise_results.py`` runs the noise and ac benches at tt and
ss_hot and writes ``results/ota_fd_noise.toml``. It holds the in-band noise,
the white density, the density at 1 kHz, the loop crossing, the phase margin,
the feedback factor at 100 kHz, where the phase-2 network is a capacitive
divider, and the supply and output-stage currents of the operating point. The
budget fails when the file or one of its figures is missing or garbled.

The budget takes the measured white density in place of an assumed one, and
the flicker corner that the density at 1 kHz gives over it, 130 kHz at
ss_hot. The OTA's noise target then keeps the white part of the band as
measured and cuts the flicker part, which a larger input-pair gate area
gives at no current. The budget prints that area factor, 4.4 at Cs 10 pF.

It runs the loop with the measured OTA at every candidate Cs. None reaches
the 101.0 dB goal, the best being 99.58 dB at 14 pF, and the budget says so
plainly. Cs stays the smallest that reaches the goal with the OTA at its
targets, and the budget names that rule. It then runs the loop at in-band OTA
noise levels of 2 to 12 uVrms, with the measured white term, and prints the
largest in-band noise that still reaches the goal at the chosen Cs,
7.40 uVrms. That figure is the noise target for the optimiser.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - measured OTA at ss_hot, in band and white
     - 11.97 uVrms, 12.39 nV/rtHz
   * - loop crossing, feedback factor, phase margin
     - 12.43 MHz, 0.901, 72.1 deg
   * - second pole, two-pole estimate from the margin
     - 38.6 MHz
   * - supply and output-stage currents
     - 0.628 mA, 0.229 mA
   * - peak SNDR at Cs 10 pF with the measured OTA
     - 99.35 dB, 1.65 dB short of the 101.0 dB goal (row plus margin)
   * - in-band OTA noise the goal needs at Cs 10 pF
     - 7.40 uVrms

The settling need
-----------------

The feedback factor comes from the design point's own virtual-ground
capacitance, 0.443 pF a side at ss_hot. ``scripts/virtual_ground_results.py``
measures it as the OTA's input capacitance, from the phase-2 network's beta
at 100 kHz, plus the virtual-ground transmission gate's, from an AC run, and
checks each part by a second route. At Ci2 of 25 pF, beta is 0.896.

The tau that the settling row leaves, 8.77 ns, asks a loop crossing of
18.2 MHz and an OTA gain bandwidth of 20.3 MHz, 1.47 times the measured
OTA's. A smaller Miller capacitor gives that at no current. The second pole
must then sit at 31.4 MHz for 60 deg of margin, and the measured OTA's,
estimated from its crossing and margin, is at 38.6 MHz. The output stage
therefore needs no more current, and the supply current stays at the
measured 0.628 mA at ss_hot. The current row's worst corner is ff_cold,
where the settle bench draws 0.701 mA.

The area row
------------

The area row of the specification holds the whole integrator to 60,000 um2.
The budget estimates the OTA and switches from the gate and plate areas of
their netlists, at three times the gate area and 1.2 times the plate area,
which gives 25,186 um2. At 767 um2 per active unit in the array's floor
plan, what is left holds 11.4 pF a side, a Cs of 3.24 pF at a1 = 1/5. At that
Cs the loop does not reach 100 dB even with 2.0 uVrms of OTA noise in band,
the quietest level run. The area row is a stretch row and stays unmet.

The behavioural loop
--------------------

The loop (``trowelsize/modulator/``) runs many modulators at once: one sample
loop, one row per modulator, and every non-ideality a number or one value per
row. Each candidate and amplitude of the budget is a row of one run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Non-ideality
     - Model
   * - Finite DC gain
     - integrator pole (1 + A)/(1 + A + C1/C2) and gain A/(1 + A + C1/C2);
       70 dB (the gain row) on the first integrator, 60 dB on the others
   * - GBW and slew rate
     - single pole at beta f_u that slews while the step exceeds SR x tau, for
       half a period
   * - Output saturation
     - each state clipped at +-2.4 V differential
   * - kT/C and OTA noise
     - white Gaussian at the input, 1/OSR of it in band
   * - Clock jitter
     - rms 10 ps times the input slope
   * - Coefficient errors
     - separate fractions on the input and DAC gains of the first integrator

The loop's ideal in-band noise agrees with the NTF's analytic quantization
noise at -10 dBFS (tests/test_loop.py). At lower amplitudes the three-level
quantizer's gain departs from one and the loop's noise sits about 3 dB above
the linear model. With a tone near 3 kHz at -6 dBFS the ideal loop also shows
a third harmonic at -105 dBc (doc/noise_budget_trend.rst). A white input
noise 140 dB below the tone left it in place, so it is not an idle pattern
that noise breaks up. The budget's 1 kHz tone puts the third harmonic at
3 kHz, where the NTF is lower.

``make bench-loop`` times the loop on 256 modulators against a plain Python
loop over one modulator, and checks that both give the same levels for the
first modulator. The ratio depends on the machine and its load. One run of
``make bench-loop`` for this release printed 8.0 (6.1 million against
0.76 million samples a second), and another 7.7.

Assumptions
-----------

These values stand in for parts not built yet. The OTA and integrator benches
replace them.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Assumption
     - Value
   * - Load a side (next-stage sampling, CMFB, wiring)
     - 3.3 pF
   * - Slewing time of the largest packet
     - 20 ns
   * - Non-overlap gap
     - 3 ns
   * - MIM spread at cap wcs (cornerCAP.lib)
     - +10 %
   * - Input-pair gamma, folding and cascode excess
     - 2/3, 1.0
   * - Input-pair gm/Id
     - 12 /V
   * - Cascode branch over half-tail
     - 1.0
   * - Bias branches
     - 40 uA
   * - Switched gate capacitance, driven at the highest corner supply (3.6 V)
     - 2 pF
   * - Class-AB peak over quiescent
     - 4
   * - OTA share of the thermal noise power
     - 0.5
   * - SNDR margin over the goal
     - 1 dB
   * - Clock jitter, rms
     - 10 ps
   * - Swing of integrators 2 and 3, differential
     - +-2.4 V
   * - DC gain of integrators 2 and 3
     - 60 dB
   * - Drawn area over gate area, OTA and switches
     - 3.0
   * - Drawn area over plate area, OTA capacitors
     - 1.2

The virtual-ground capacitance, the OTA's flicker corner and the first
integrator's swing were assumptions before this release. The benches measure
them now.

Checks of the equations
-----------------------

``tests/test_budget.py`` compares each equation with a hand calculation at one
point, for example kT/C of 8 pF at OSR 128 and 27 C is 4.02 uVrms.
``tests/test_budget_design.py`` checks the phase-2 figures of the chosen size
against a hand calculation, the choices just past their limits, and that the
committed design point realises its own ``[budget]`` table.
``tests/test_sampled_noise.py`` checks the sampled white term against an
ngspice transient of a switched RC driven by trrandom noise: the held
samples' variance comes out at 0.973 of the formula and their in-band power
at OSR 8 at 0.984. The deck uses trrandom because trnoise in ngspice-45 draws
new noise on every run whatever the seed.

``tests/test_budget_swing.py`` checks the excursion of a one-sample loop, the
choice of a1 just past the range, the settling need, the area allowance and
the area estimate against hand calculations, and that every results file
reader fails on a missing or garbled file. ``tests/test_budget_design.py``
checks the split of the OTA's noise target by hand. The virtual-ground
capacitance has its second route in its own script. The supply and
output-stage currents that ``scripts/ota_noise_results.py`` reads from the
operating point have no second route yet.

What the budget leaves out
--------------------------

* The middle node's capacitance lowers the input and DAC gains by 0.2 % to
  1 %. The loop takes no coefficient error until the linearity bench measures
  it.
* The load and the slewing time are assumed when Cs is chosen.
* The wrong-way jump comes from the kick equation at cap wcs. The settle
  bench measures a smaller jump, since the switches and the OTA act during the
  DAC edge, so the bound on a1 errs on the safe side.
* The settling need scales the measured OTA with a two-pole estimate of its
  second pole. Only the settle bench on a resized OTA shows whether it holds.
* The OTA and switch area is an estimate from the netlists until they are
  laid out.
* The crossings of the architecture are not budgeted. At ff, 125 C with cap
  bcs, kT/C is about 5 % higher than at the nominal 125 C figure used here.
