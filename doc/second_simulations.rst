Second simulations
==================

The second simulations check the ota_fd bench figures by a second route. Each
figure of the ac, noise and offset benches at tt is set against a number that
is made another way: an open-loop deck of node voltages, a hand calculation
from the operating point, a Pelgrom estimate, or the ``signoff`` tool running
the same deck. The script and its decks are plain files that you can read and
run on their own. The last section covers the integrator's capacitor ratio,
which a second script checks against a sum of the extracted capacitors.

Running the checks
------------------

Run all four comparisons from the project root::

    PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk .venv/bin/python scripts/second_simulations.py

Add ``--check loop_gain``, ``--check noise``, ``--check offset`` or
``--check signoff`` to run fewer, and ``-j N`` to set the ngspice processes at
once (4 by default). The whole run takes under a minute. Each comparison prints
both numbers, their difference or ratio, the tolerance and PASS or FAIL. The
script exits non-zero when any comparison fails or cannot run.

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

These are the figures of the last full run of the script at tt.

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
     - 123.112 dB
     - 122.688 dB
     - 0.42 dB
     - PASS
     - ``--check loop_gain``
   * - noise
     - 9.660 uVrms
     - 9.667 uVrms
     - ratio 0.999
     - PASS
     - ``--check noise``
   * - offset
     - 1.205 mV
     - 1.181 mV
     - ratio 1.021
     - PASS
     - ``--check offset``
   * - signoff
     - 25 runner figures
     - 25 signoff figures
     - all within tolerance
     - PASS
     - ``--check signoff``

The hand noise is 77 % input pair, 16 % fold sources and 7 % sinks, nearly
all of it flicker. Its white density at 1 MHz is 9.48 nV/rtHz, against the
bench's 9.61 nV/rtHz. The input pair holds 85 % of the offset variance, the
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
     - 85.4 %
   * - Fold sources MP1AP/MP1AN
     - 0.090
     - 0.057
     - 0.8 %
   * - Fold sources MP1BP/MP1BN
     - 0.254
     - 0.213
     - 7.6 %
   * - Sinks MN1P/MN1N
     - 0.289
     - 0.083
     - 6.2 %
   * - Cascodes MP2P/MP2N
     - 0.010
     - 0.007
     - 0.0 %
   * - Cascodes MN2P/MN2N
     - 0.010
     - 0.003
     - 0.0 %

Tests
-----

``tests/test_second_simulations.py`` covers the pure-Python parts without
ngspice. These are the ``show all`` parser, each pass rule just inside and just
outside its tolerance, a garbled or missing figure, and the noise formula
against a hand number. Its inputs are under ``tests/cases/second/``.

Capacitor ratio of the integrator
---------------------------------

The integrator's second simulations run from their own script, which holds
one check for now. The ratio check sets the ratio bench on the extracted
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

These are the figures that the command above printed.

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
     - 60
     - 30183.780
     - 145.630
     - 30329.410
     - 30329.4

.. list-table:: Ratio error at tt
   :header-rows: 1
   :widths: 24 22 22 16 16

   * - Figure
     - Bench
     - Hand
     - Difference
     - Verdict
   * - error_p_pct
     - -0.0104723 %
     - -0.0104723 %
     - 4.4e-8 %
     - PASS
   * - error_n_pct
     - -0.0104723 %
     - -0.0104723 %
     - 4.4e-8 %
     - PASS
   * - error_pct
     - -0.0104723 %
     - -0.0104723 %
     - 4.4e-8 %
     - PASS

The two routes share the netlist and the model constants, so they agree to
the bench's printed precision. The comparison shows that the bench counts
exactly the capacitors between the plate nets, and none of the couplings to
other nets or to the substrate.

``tests/test_second_integrator.py`` covers the parser on a made-up extraction
under ``tests/cases/second/``, the worse side in both orders, a difference
just inside and just past 0.01 %, and a garbled or missing input.
