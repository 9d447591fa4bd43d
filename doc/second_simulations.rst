Second simulations
==================

The second simulations check the ota_fd bench figures by a second route. Each
figure of the ac, noise and offset benches at tt is set against a number that
is made another way: an open-loop deck of node voltages, a hand calculation
from the operating point, a Pelgrom estimate, or the ``signoff`` tool running
the same deck. The script and its decks are plain files that you can read and
run on their own. The last sections cover the integrator's capacitor ratio,
which a second script checks against a sum of the extracted capacitors, and
the integrator's realised gain, which the same script works out by hand from
the middle node's capacitance.

Running the checks
------------------

Run all four comparisons from the project root::

    PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk .venv/bin/python scripts/second_simulations.py

Add ``--check loop_gain``, ``--check noise``, ``--check offset`` or
``--check signoff`` to run fewer, and ``-j N`` to set the ngspice processes at
once (4 by default). The whole run takes under a minute. Each comparison prints
both numbers, their difference or ratio, the tolerance and PASS or FAIL. A
figure exactly at its tolerance passes. The script exits non-zero when any
comparison fails or cannot run. The signoff comparison cannot run when
``signoff`` is not on your PATH, and the script then says so.

The runs go under ``build/second/``, one folder a run with the kit's
``.spiceinit`` copied, since the script runs every deck through the project's
runner. The script runs ``signoff sim`` with the same ``-j`` and with ``--out``
under ``build/second/signoff/``, where it also keeps what the tool prints.

The comparisons
---------------

.. list-table::
   :header-rows: 1
   :widths: 14 36 36 14

   * - Check
     - First number
     - Second number
     - Tolerance
   * - loop_gain
     - dc_gain_db of the ac bench
     - Open-loop gain \|v(voutp,voutn)/v(inp,inn)\| at 10 Hz
     - 1 dB
   * - noise
     - Hand calculation from the operating point
     - vn_uvrms of the noise bench
     - 25 %
   * - offset
     - Pelgrom estimate from the operating point
     - Sigma of vos_mv over 20 mismatch samples, seeds 1 to 20
     - 30 %
   * - signoff
     - Each figure of the runner
     - The same figure from ``signoff sim``
     - Printed precision

The open-loop deck, ``scripts/second/open_loop.sp``, keeps the servo lines of
the ac bench, so its operating point is the ac bench's. It holds the inputs at
VCM through 1 GH and drives them with a differential ac source through 1 F,
which resonates near 5 uHz and leaves the inputs at the source's level at
10 Hz. After the operating point it writes ``show all`` to ``oppoint.txt``,
which the noise and offset checks read.

Hand calculation of noise
~~~~~~~~~~~~~~~~~~~~~~~~~

The hand calculation takes each device's drain current noise from the PSP
outputs of ``show all``. These are ``sid``, the white density, and ``sfl``, the
flicker density at 1 Hz, which falls as 1/f to the power of the model's
``efo``. The kit gives ``efo`` as 1.0 for the hv nmos and 1.152 for the hv
pmos, and the script reads both from the kit's parameter file. Each side sums
its input fingers, both fold sources and its sink, divides by the square of the
side's input gm, and integrates from 20 Hz to 20 kHz. The two sides add. A
cascode's noise is divided by the square of its gain, which is its gm over the
conductance at its source. The tail, the bias and the CMFB devices feed both
sides alike, so they add no differential noise. The output stage is left out,
since the first-stage gain divides it.

Offset by Pelgrom
~~~~~~~~~~~~~~~~~

The estimate uses the project's Pelgrom module with the kit's mismatch
parameters. Each pair takes the sizes, drain current and gm of the operating
point, averaged over its two sides. The kit draws one mismatch set for each
instance, whatever its finger count, so a single instance enters whole. The
input pair enters as eight independent fingers a side. A cascode's share is
divided by its gain, as for noise. The tail, the bias and the CMFB devices are
common to both sides, and the output stage is divided by the first-stage gain,
so these are left out. The script prints each pair's share.

Signoff at printed precision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim`` prints five significant digits, and a sigma with three. Two
figures agree when they differ by at most 1e-4 of the printed value, or by half
a unit in its last printed digit where that is coarser, as it is for a sigma.
The offset row of the specification asks for 20 samples, so ``signoff sim``
runs the mismatch seeds at tt for the offset bench. The script compares the
least, the greatest and the sigma of each figure over the runner's 20 samples
with that line. The nominal offset of either tool is solver residue near
1e-10 mV and is not compared.

Results
-------

These are the figures that the whole script printed at tt on the design
point of this release (``scripts/second_simulations.py -j 4``), and every
comparison passed. The last column names the check that gives each row on its
own. Do not run the script beside ``scripts/second_integrator.py``, since both
write the run folder build/second/ac.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 14 8 18

   * - Check
     - First number
     - Second number
     - Deviation
     - Verdict
     - Command
   * - loop_gain
     - 122.956 dB
     - 122.647 dB
     - 0.31 dB
     - PASS
     - ``--check loop_gain``
   * - noise
     - 9.651 uVrms
     - 9.662 uVrms
     - ratio 0.999
     - PASS
     - ``--check noise``
   * - offset
     - 1.205 mV
     - 1.186 mV
     - ratio 1.016
     - PASS
     - ``--check offset``
   * - signoff
     - 30 runner figures
     - 30 signoff figures
     - all within tolerance
     - PASS
     - ``--check signoff``

The hand noise is 77 % input pair, 16 % fold sources and 7 % sinks, nearly
all of it flicker. Its white density at 1 MHz is 9.48 nV/rtHz, against the
bench's 9.62 nV/rtHz. The input pair holds 85 % of the offset variance, the
MP1B fold sources 8 % and the sinks 6 %.

.. list-table:: Offset shares at tt
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pair
     - Threshold (mV)
     - Current factor (mV)
     - Share of variance
   * - Input pair XPAIR
     - 1.107
     - 0.127
     - 85.5 %
   * - Fold sources MP1AP/MP1AN
     - 0.090
     - 0.057
     - 0.8 %
   * - Fold sources MP1BP/MP1BN
     - 0.252
     - 0.213
     - 7.5 %
   * - Sinks MN1P/MN1N
     - 0.289
     - 0.083
     - 6.2 %
   * - Cascodes MP2P/MP2N
     - 0.014
     - 0.010
     - 0.0 %
   * - Cascodes MN2P/MN2N
     - 0.010
     - 0.003
     - 0.0 %

Tests
-----

``tests/test_second_simulations.py`` covers the pure-Python parts without
ngspice. These are the ``show all`` parser, each pass rule at, just inside and
just outside its tolerance, the format of each printed line, a garbled or
missing figure, and the noise formula against a hand number. The noise and
offset comparisons also run on made-up runs, where a density off by a factor
of 2, a wrong flicker exponent or a sample count other than 20 fails. One test
runs the script with a stand-in for an installed trowelsize on PYTHONPATH, to
show that the script loads your checkout's copy. Its inputs are under
``tests/cases/second/``.

Capacitor ratio of the integrator
---------------------------------

The integrator's second simulations run from their own script. The ratio check sets the ratio bench on the extracted
cap_array against a sum by hand of the same netlist. Run it from the project
root after ``make layout`` and
``signoff extract signoff/cp_integrator.toml cap_array``::

    PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk .venv/bin/python scripts/second_integrator.py --check ratio

The script reads every cap_cmim instance of ``build/extracted/cap_array.spice``
and takes its capacitance from the kit's cmim_core model, 1.5 fF/um2 of area
plus 40 aF/um of perimeter 2 (w + l). It reads both constants from the kit's
tt section. At 27 C the model's temperature terms are zero. To each group it
adds the wiring capacitors that join its two plate nets, and it leaves out
every capacitor to another net. From the six sums and the design point's unit
counts it works out each side's error and the worse side, as the bench does.
Then it runs the ratio bench once at tt without mismatch on the same netlist,
under ``build/second/ratio/``. Each of error_p_pct, error_n_pct and error_pct
must agree within 0.01 %, in the unit of the figure.

The script exits non-zero when a comparison fails or cannot run, which
includes a missing netlist, a line it cannot read, a group with no MIM unit
and a figure the bench did not print.

These are the figures that ``scripts/second_integrator.py -j 4``, which runs
all four checks, printed in this release on the extraction of this release.

.. list-table:: Groups at tt
   :header-rows: 1
   :widths: 16 12 20 20 16 16

   * - Group
     - Units
     - MIM (fF)
     - Wiring (fF)
     - Hand sum (fF)
     - Bench (fF)
   * - CS1P, CS1N, CS2P, CS2N
     - 10
     - 5030.630
     - 23.742
     - 5054.372
     - 5054.37
   * - CI2P, CI2N
     - 50
     - 25153.150
     - 121.120
     - 25274.270
     - 25274.3

.. list-table:: Ratio error at tt
   :header-rows: 1
   :widths: 24 22 22 16 16

   * - Figure
     - Bench
     - Hand
     - Difference
     - Verdict
   * - error_p_pct
     - -0.00952945 %
     - -0.00952945 %
     - 4.3e-9 %
     - PASS
   * - error_n_pct
     - -0.00952945 %
     - -0.00952945 %
     - 4.3e-9 %
     - PASS
   * - error_pct
     - -0.00952945 %
     - -0.00952945 %
     - 4.3e-9 %
     - PASS

The two routes share the netlist and the model constants, so they agree to
the bench's printed precision. The comparison shows that the bench counts
exactly the capacitors between the plate nets, and none of the couplings to
other nets or to the substrate.

``tests/test_second_integrator.py`` covers the parser on a made-up extraction
under ``tests/cases/second/``, the worse side in both orders, a difference
just inside and just past 0.01 %, and a garbled or missing input.

Realised gain of the integrator
-------------------------------

The linearity check sets the linearity bench's gain_error_pct and
dac_gain_error_pct at tt against a hand calculation of the charge pump with
the middle node's capacitance added, as design review row R2 asks. Run it from
the project root::

    PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk .venv/bin/python scripts/second_integrator.py --check linearity

The hand calculation
~~~~~~~~~~~~~~~~~~~~

Take voltages from VCM, an input v on one side, which is half the
differential input, and a DAC level d (+1.2 V, 0 or -1.2 V). At the end of phase 1 the Cs1 top plate holds VCM and the Cs2
top plate holds v. Apart from Cs1 and Cs2, the Cs1 top plate's own
capacitance C_top1 therefore holds no charge that depends on v, and the Cs2
top plate's own C_top2 holds C_top2 v. In phase 2 the series switch joins the
two top plates into the middle node M, with Cs1's bottom plate at d and Cs2's
at the virtual ground. Charge conservation on the middle node gives::

    Cs1 (M - d) + Cs2 M + Q_mid(M) = (Cs2 - Cs1) v + C_top2 v

where Q_mid is the charge on the node's capacitance C_mid in phase 2, which
includes the series switch's channel. Cs2 then delivers Cs2 (v - M) to the
integrating capacitor. For small moves Q_mid = C_mid M, and against the ideal
packet (Cs/2)(v - d/2) with Cs = Cs1 + Cs2 the two gains are::

    input gain = 2 Cs2 (2 Cs1 + C_mid - C_top2) / (Cs (Cs + C_mid))
    DAC gain = 4 Cs1 Cs2 / (Cs (Cs + C_mid))

With Cs1 = Cs2 the input gain is lowered by C_top2/(Cs + C_mid) and the DAC
gain by C_mid/(Cs + C_mid). The schematic's capacitor ratio is exact (Ratio
bench), so both are against the design ratio. A DAC level moves the middle
node by about 0.6 V, over which C_mid changes, so the script solves the
charge balance at d = +1.2 V and -1.2 V with Q_mid integrated over C_mid(M)
and averages the two sides and both levels. At zero DAC level the middle node
moves by less than 2 mV, so the input gain takes C_mid at VCM.

The deck
~~~~~~~~

``scripts/second/middle_node.sp`` holds the cp_integrator schematic at DAC
level 0 with static clocks and every plate of Cs1 and Cs2 on its own source at
VCM. Each .ac point at 1 kHz drives one or two plate sources and reads the
current in every plate source. In phase 2 (PHI2 and PHI2D high) it drives both
top plates, which the series switch joins, and takes Cs1 and Cs2 from the
currents into the bottom plates and C_mid from what remains. It repeats that
with the middle node at 25 levels from 1.05 V to 2.25 V. With every clock low,
the moment after phase 1, it drives one top plate at a time and leaves out
what reaches the plate's own bottom plate and the other top plate, which gives
C_top1 and C_top2. The servos of the linearity bench only give the OTA an
operating point here, since the OTA reaches no plate of Cs1 or Cs2.

Results
~~~~~~~

The same run of ``scripts/second_integrator.py -j 4`` printed these figures
in this release. The two sides are equal on the schematic.

.. list-table:: Capacitances at tt, each side
   :header-rows: 1
   :widths: 60 40

   * - Quantity
     - Value
   * - Cs1, Cs2
     - 5030.630 fF each
   * - C_mid in phase 2, middle node at VCM
     - 149.824 fF
   * - C_top2 after phase 1, Cs2 top plate at VCM
     - 25.773 fF
   * - C_top1 after phase 1, Cs1 top plate at VCM
     - 22.051 fF

.. list-table:: C_mid over the middle node's swing at tt
   :header-rows: 1
   :widths: 50 50

   * - Middle node
     - C_mid
   * - 1.05 V (DAC -1)
     - 81.6 fF
   * - 1.20 V
     - 85.6 fF
   * - 1.35 V
     - 133.0 fF
   * - 1.50 V
     - 146.2 fF
   * - 1.65 V (DAC 0)
     - 149.8 fF
   * - 1.95 V
     - 151.6 fF
   * - 2.25 V (DAC +1)
     - 144.2 fF

The two top plates apart hold 47.8 fF, and the series switch's channel adds
about 100 fF in phase 2. Below about 1.35 V the switch's PMOS turns off, and
C_mid falls to about 82 fF. The middle node moves by +0.5912 V at DAC +1 and
-0.5929 V at DAC -1.

.. list-table:: Realised gain at tt
   :header-rows: 1
   :widths: 24 18 18 14 12 14

   * - Figure
     - Bench
     - Hand
     - Difference
     - Tolerance
     - Verdict
   * - gain_error_pct
     - -0.2158 %
     - -0.2524 %
     - +0.0366 %
     - 0.1 %
     - PASS
   * - dac_gain_error_pct
     - -1.3684 %
     - -1.3304 %
     - -0.0380 %
     - 0.1 %
     - PASS

With C_mid at VCM alone, the DAC gain error would be -1.4673 %, 0.0989 % from
the bench, so the swing of C_mid matters at the tolerance.

The input gain is lowered by C_top2, 25.8 fF, and not by the whole C_mid of
150 fF, which lowers only the DAC gain. The plan's rule that the input gain is
lowered by about C_mid/Cs therefore holds for the DAC gain alone.

The bench's input gain lies 0.037 % above the hand value. Most of that is
likely the gate overlap of the bootstrapped switch. In phase 1 its gate rides
on the input, so the overlap carries no charge that depends on v, while the
.ac after phase 1 sees the gate at 0 V and counts it in C_top2. The kit's hv
NMOS has an overlap of 63.9 nm under 7.43 nm of oxide, about 3.0 fF on the
switch's 10 um, which is 0.029 % of Cs + C_mid. The bench's DAC gain lies
0.038 % below the hand value, as if the middle node held 3.9 fF more in
phase 2. That part is not traced to an element.

``tests/test_second_integrator.py`` covers the sweep parser on a made-up log
under ``tests/cases/second/``, the charge integral and the middle node's move
against hand values, both gains on made-up capacitances, a difference just
inside and just past 0.1 %, and missing or garbled inputs.
