Budget
======

The budget sizes the charge-pump integrator's capacitors and sets the OTA's
targets before any transistor is drawn. You run it with ``make budget``, which
calls ``trowelsize budget``. It synthesises the NTF, realises and scales the
CRFB loop, sizes every candidate array with the hand equations, picks Cs with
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
release, loop seed 1, 65,536 samples a run.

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
   * - a1 scaled to the swing limit
     - 0.1831
     - first integrator within +-1.2 V differential at that amplitude
   * - a1 realised
     - 1/6 (0.1667)
     - whole half-columns, rounded down
   * - Cs a side, Ci2 a side
     - 10.0 pF, 30.0 pF
     - smallest Cs whose loop peak SNDR reaches 101 dB
   * - Units per group
     - CS1 and CS2 10 each, CI2 60
     - 0.5 pF units, 16 x 10 active array
   * - Array cell area
     - 120,138 um2
     - layout generator's floor plan
   * - kT/C at 125 C, at the input
     - 4.14 uVrms
     - 4kT/(Cs OSR)
   * - OTA white density target
     - 14.8 nV/rtHz
     - the OTA's half of the thermal noise power
   * - OTA in-band noise target
     - 4.43 uVrms
     - 20 Hz to 20 kHz, with a 10 kHz flicker corner
   * - OTA unity-gain frequency
     - 19.9 MHz at beta 0.910
     - tau of 8.77 ns for 0.02 % after 20 ns of slewing
   * - Largest packet a side
     - 7.33 pC
     - cap wcs, 1.11 V of travel after a 0.91 V wrong-way jump
   * - Supply current
     - class A 1.046 mA, class AB 0.496 mA
     - class AB chosen, since class A misses the 1.0 mA row
   * - Loop peak SNDR at 125 C
     - 101.4 dB at -1.5 dBFS
     - every non-ideality below
   * - Dynamic range
     - 101.4 dB
     - unit-slope line through -100 to -40 dBFS, up to the -1.25 dBFS stable limit

The first integrator's gain is small because the loop is scaled at its
maximum stable amplitude, where the unscaled first state peaks at 5.5 times
a1 times the full-scale reference. A Ci2 of three times Cs per side follows, and with it an array
about twice the size of the first release's 8 x 8 plan. The area row of the
specification is a stretch row and stays unmet.

How Cs is chosen
----------------

The budget tries arrays of 2 to 8 units a half-column, which is Cs from 4 pF
to 16 pF a side. For each it works out, at the hot corner and cap wcs:

* the kT/C noise, 4kT/(Cs OSR), with both phases counted,
* the phase-2 settling: the kick of the virtual ground at the DAC edge, the
  wrong-way jump of the unheld output, the packet charge, and the tau left
  for linear settling after 20 ns of slewing,
* the OTA's noise, given the same power at the modulator input as kT/C and
  split between its in-band part and the sampled white term
  density x (pi/2) x beta x f_u / OSR (review row R7),
* the OTA's input-pair gm, Miller capacitor and tail current, and the supply
  current with class-A and class-AB outputs.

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
   * - Peak SNDR, dB
     - 97.39
     - 99.26
     - 100.65
     - 101.45
     - 101.55
     - 102.62
     - 102.76

A point's SNDR scatters by about 0.3 dB from run to run, which is why the
12 pF figure lies barely above the 10 pF one.

The loop with the measured OTA
------------------------------

The budget's OTA target assumes a 10 kHz flicker corner. The OTA that was
built is noisier, with most of its in-band noise from the input pair's flicker
noise. After it prints the chosen design, ``trowelsize budget`` reads the
measured OTA from ``results/ota_fd_noise.toml`` and runs the loop once more at
the chosen Cs. It takes the in-band noise, the white density, the loop
crossing and the feedback factor that the noise and ac benches measure at
ss_hot. ``scripts/ota_noise_results.py`` runs those benches and writes the
file, which names that command. The budget fails when the file or one of its
figures is missing or garbled.

The budget then prints the peak SNDR with the measured OTA and, if that misses
the goal, says so. It also runs the loop at in-band OTA noise levels of 2 to
12 uVrms, with the measured white term, and prints the largest in-band noise
that still reaches the goal at the chosen Cs. That figure is the noise target
for the optimiser. ``trowelsize budget --check`` on this release printed these
figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - measured OTA at ss_hot, in band and white
     - 11.97 uVrms, 12.39 nV/rtHz
   * - loop crossing and feedback factor
     - 12.60 MHz, 0.907
   * - peak SNDR at Cs 10 pF with the measured OTA
     - 98.90 dB, 2.10 dB short of the 101.0 dB goal (row plus margin)
   * - in-band OTA noise the goal needs at Cs 10 pF
     - 7.45 uVrms

The design point's Cs of 10 pF was still chosen with the assumed OTA. The
budget does not yet pick Cs with the measured OTA, and it does not print the
capacitance that the area row allows (design review row R14). Both stand open.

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
   * - Virtual-ground capacitance (pair gates, switch junctions)
     - 0.5 pF
   * - Slewing time of the largest packet
     - 20 ns
   * - Non-overlap gap
     - 3 ns
   * - MIM spread at cap wcs (cornerCAP.lib)
     - +10 %
   * - OTA flicker corner
     - 10 kHz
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
   * - Integrator output swing, differential
     - +-2.4 V
   * - DC gain of integrators 2 and 3
     - 60 dB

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

What the budget leaves out
--------------------------

* The middle node's capacitance lowers the input and DAC gains by 0.2 % to
  1 %. The loop takes no coefficient error until the linearity bench measures
  it.
* The flicker corner, the load and the virtual-ground capacitance are
  assumed when Cs is chosen, and the OTA's noise target moves with the flicker
  corner. The measured OTA enters only the check that follows the choice.
* The wrong-way jump enters the current through the slew time only. The loop
  itself settles each state from where it stood, without the jump.
* The crossings of the architecture are not budgeted. At ff, 125 C with cap
  bcs, kT/C is about 5 % higher than at the nominal 125 C figure used here.
