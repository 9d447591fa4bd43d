OTA ota_fd
==========

ota_fd is the integrator's amplifier: a fully differential two-stage OTA with an
NMOS-input folded cascode, common-source output stages with RC Miller
compensation, and a switched-capacitor CMFB that acts on the first stage. Every
size lives in the ``[ota]`` tables of ``designs/cp_integrator.toml``.
``templates/ota_fd.spice.j2`` renders ``cells/ota_fd.spice`` from them when you
run ``make netlist``. The input devices are the laid-out ``input_pair`` cell,
included and instantiated as ``XPAIR``, so the pair that is simulated is the pair
that is drawn.

The first sizes were written from the hand calculation below, starting from the
budget's targets (``trowelsize budget``: 118 uA tail, gm/Id of 12 in the pair,
class AB). They were then moved where the operating-point report showed a device
close to the edge of saturation. No optimiser has run on them yet.

The circuit
-----------

All bias comes from the 10 uA sunk into IBIAS by the diode MB0. Mirror units of
16/4 um carry 10 uA each, so the tail MT (12 units) carries 120 uA and each NMOS
sink MN1 (6 units) 60 uA. Each fold node gets 40 uA from MP1A on the fixed
PMOS bias and about 80 uA from MP1B on VBPC. The fold feeds the PMOS cascode
MP2, and the NMOS cascode MN2 returns the branch current to MN1.

In the class-AB stage, the floating pair MFN and MFP sits between the two output
gates GP and GN of each side. The translinear stacks MABNF/MABNO and
MABPF/MABPO set the quiescent current of the output devices MPO and MNO to
11 times their 10 uA. Each output gate has its own Miller capacitor CC of
3.0 pF, in series with a triode nulling device (RZP, a PMOS with its gate on VSS,
and RZN, an NMOS with its gate on VDD). The class-A stage, which you render with
``output_stage = "A"``, replaces the floating pair and the stacks by a fixed NMOS
sink on VBO and uses one 6 pF Miller capacitor a side.

The CMFB senses the outputs with CS (0.5 pF a side) onto CMFB. On PHI1 the
refresh capacitors CR (0.25 pF) are charged between VCM and VCMREF, and on PHI2
they are laid across CS. VCMREF is the gate voltage of MBR, which carries a
third of MC's current, so CMFB rests at VCMREF when the output common mode is
VCM. MBR is 4.2 / 4 um, 5 % wider than a third of MC. MC's drain sits about 1.2
V higher than MBR's, so at the same gate voltage MC carries more, and with an
exact third-size copy the operating point with the SC CMFB's own relation (gain
1) sat 10.2 mV to 15.7 mV below VCM in the settle bench, run with MBR at 4 um
before the change. With 4.2 um it sits within 5.9 mV (settle_cm_error in the
signoff run of this release). MC pulls its current from the diode MPD, whose
gate VBPC drives MP1B. A rise of CMFB therefore raises the fold current and
pulls both outputs down. The fixed part MP1A is kept below the sink current, so
an OTA whose inputs fall to ground cannot rest with its outputs at ground. The
clock complements come from two hv inverters in the cell.

The signed-off output stage is class AB, as ``output_stage`` says, because the
budget gives class A 1.046 mA against the 1.0 mA current row.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VOUTP, VOUTN
     - out
     - outputs, VOUTP - VOUTN = A (INP - INN)
   * - INP, INN
     - in
     - inputs, gates of the input pair's A and B fingers
   * - VCM
     - in
     - 1.65 V common-mode reference of the CMFB
   * - IBIAS
     - in
     - 10 uA sunk into the cell
   * - PHI1, PHI2
     - in
     - non-overlapping clocks of the CMFB, PHI2 is the integration phase
   * - VDD, VSS
     - supply
     - 3.3 V nominal and ground

The nets that benches reach inside the cell are CMFB, VCMREF and the first-stage
outputs GPP and GPN (class AB), named as ``xdut.cmfb`` and so on.

Sizes
-----

Widths are the total over ng fingers, in um. Both sides of a per-side device
take the same size.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W / L, fingers
     - Role
   * - XPAIR
     - input_pair
     - 8 fingers of 10 / 1 a side
     - input pair, ABBA with dummies
   * - MT
     - nmos
     - 192 / 4, 12
     - tail, 120 uA
   * - MP1A
     - pmos
     - 64 / 4, 4
     - fixed fold source, 40 uA
   * - MP1B
     - pmos
     - 64 / 2, 8
     - CMFB fold source, about 80 uA
   * - MP2
     - pmos
     - 60 / 1, 6
     - PMOS cascode
   * - MN2
     - nmos
     - 20 / 1, 2
     - NMOS cascode
   * - MN1
     - nmos
     - 96 / 4, 6
     - sink, 60 uA
   * - MFN, MFP
     - nmos, pmos
     - 6 / 1, 3 and 24 / 1, 3
     - floating class-AB pair, about 30 uA each
   * - MPO, MNO
     - pmos, nmos
     - 88 / 1, 11 and 22 / 1, 11
     - output devices, about 115 uA quiescent
   * - RZP, RZN
     - pmos, nmos
     - 11 / 1 and 4.5 / 1
     - triode nulling devices
   * - CC
     - cap_cmim
     - 44.72 x 44.72
     - Miller capacitor, 3.0 pF, two a side
   * - MC, MPD
     - nmos, pmos
     - 12 / 4, 3 and 24 / 2, 3
     - CMFB control and its diode, 30 uA
   * - CS, CR
     - cap_cmim
     - 18.26 and 12.91 square
     - CMFB sense (0.5 pF) and refresh (0.25 pF)
   * - switches
     - nmos, pmos
     - 1 / 0.5 and 2 / 0.5
     - CMFB switches, transmission gates where they touch VCM or an output

The bias diodes and mirror units (MB0, MBN1, MBP1, MBN2S, MBP2S, MBRS, MABNS,
MABPS) are 16 / 4. MBN2 (1.6 / 4) and MBP2 (3.6 / 4) set the cascode gates,
and MBR (4.2 / 4) sets VCMREF.
The design point lists the rest.

Hand calculation of the operating point
---------------------------------------

The currents follow from the mirror ratios. The tail is 12 units, 120 uA, so each
side of the pair carries 60 uA, and with a fold source of 120 uA the cascode
branch carries 120 - 60 = 60 uA, which the 6-unit sink takes. The floating pair
splits those 60 uA, about 30 uA each, and the stacks put 11 x 10 uA = 110 uA
into each output device. The supply current is then the 120 uA of the tail, the
2 x 60 uA of the cascode branches, the 2 x 110 uA of the outputs, 30 uA in the
CMFB mirror and 6 x 10 uA of bias branches: 550 uA, plus the 10 uA of IBIAS.
The budget allowed 496 uA with class AB. The settle bench, not built yet,
measures the supply current against the 1.0 mA row.

The headroom at 3.0 V sets the cascode gates. The output gate GP sits one Vsg
of MPO below VDD, about 2.1 V at ss_hot, which leaves about 0.9 V for MP1 and
MP2 together. VBP2 puts the fold near VDD - 0.55 V, so MP1 gets 0.55 V against
a Vdsat of 0.36 V and MP2 the rest. On the NMOS side GN sits one Vgs of MNO
above ground, about 0.95 V, and VBN2 puts the sink node at 0.34 V to 0.45 V,
against a Vdsat of MN1 of 0.20 V to 0.26 V.

The table shows the solved operating point of the main devices at ss and 3.0 V.
``scripts/op_report.py --corner ss_hot --corner ss_cold`` made it, and it
prints every device. The margin is |Vds| - Vdsat.

.. list-table::
   :header-rows: 1

   * - Device
     - Id, uA (125 C / -40 C)
     - gm/Id, 1/V (125 C / -40 C)
     - Margin, V (125 C / -40 C)
   * - pair, one finger
     - 7.49 / 7.45
     - 10.9 / 14.6
     - 1.50 / 1.77
   * - MT
     - 119.9 / 119.3
     - 6.3 / 8.4
     - 0.49 / 0.48
   * - MP1A
     - 40.5 / 40.5
     - 3.6 / 5.0
     - 0.20 / 0.16
   * - MP1B
     - 78.8 / 77.8
     - 3.7 / 5.2
     - 0.21 / 0.17
   * - MP2
     - 59.4 / 58.7
     - 5.7 / 8.0
     - 0.09 / 0.42
   * - MN2
     - 59.4 / 58.7
     - 6.2 / 8.5
     - 0.22 / 0.42
   * - MN1
     - 59.4 / 58.7
     - 6.3 / 8.5
     - 0.19 / 0.14
   * - MFN
     - 30.9 / 31.0
     - 5.0 / 7.2
     - 0.81 / 0.78
   * - MFP
     - 28.5 / 27.7
     - 5.4 / 7.3
     - 0.86 / 0.81
   * - MPO
     - 114.3 / 114.5
     - 5.2 / 7.2
     - 1.08 / 1.16
   * - MNO
     - 114.3 / 114.5
     - 4.9 / 7.2
     - 1.34 / 1.43
   * - MC
     - 29.7 / 29.4
     - 3.5 / 4.9
     - 1.49 / 1.52

MP2 at ss_hot is the tightest device, with 94 mV of margin.

The settle bench will need the outputs to swing VCM +- 0.6 V a side at the
largest state, and about 0.7 V more for a moment after the DAC edge, since the
output first jumps the wrong way. At ss_hot the output devices leave saturation
at about Vdsat(MNO) = 0.31 V and VDD - Vdsat(MPO) = 2.73 V, so the needed
1.05 V to 2.25 V is inside the range. The wrong-way jump from the upper end
would reach about 2.95 V, beyond it. The settle bench will show how far the
output is then held in triode.

The benches
-----------

Three decks under ``benches/`` measure the OTA. Each runs standalone through
``trowelsize bench ota_fd BENCH`` and under ``signoff run``. All run with PHI2
high, the integration phase.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Figures
   * - ac
     - Phase-2 network of the design point (Ci2 of 60 units from each output to
       the opposite input, Cs1 and Cs2 in series to the DAC level, 3.3 pF load),
       Tian probes at both outputs with DM excitation. A second pair of runs
       closes unity gain through 1 F. The CM loop is opened at CMFB.
     - dc_gain_db, beta, ugf_mhz, pm_deg, unity_ugf_mhz, unity_pm_deg,
       cm_ugf_mhz, cm_pm_deg
   * - noise
     - Unity gain above 1e-13 Hz through a high-pass, noise input in series on
       INN, .noise from 20 Hz to 20 kHz, and one point at 1 MHz for the white
       density.
     - vn_uvrms, white_nv, density_1k_nv, density_20k_nv
   * - offset
     - Unity gain at DC, closed in ten steps by a dc sweep.
     - vos_mv

dc_gain_db is the Tian loop gain at 10 Hz divided by the network's feedback
factor at 10 Hz, which the same run reads as v(inn, inp) / v(yp, yn).

Every deck also prints three operating-point figures, and the runner voids a
run in which any of them breaks its row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - cm_error_mv
     - output common mode minus VCM
     - within 10 mV (design review row R3)
   * - dm_error_mv
     - differential output, which in the offset bench is the offset itself
     - within 10 mV (design review row R3)
   * - dm_servo_gain
     - magnitude of the DM servo's loop gain at 10 Hz (ac), at 20 Hz (noise) or
       at DC at the last sweep point (offset)
     - at most 0.01 (design review row R13)

The rows are the project's own, named ``ac_cm_error`` to
``offset_dm_servo_gain`` in ``signoff/cp_integrator.toml``. The offset rows
hold each of the 20 mismatch samples at every corner.

DC servos
~~~~~~~~~

The operating points follow design review row R3, with changes in both servos.

The CM servo gives CMFB the SC CMFB's own steady-state relation, gain 1:
CMFB = VCMREF + (output common mode - VCM). An ideal source drives CMFB through
1 GH, so the servo holds the operating point and is gone at the frequencies the
benches read. The output common mode therefore sits where the block's own CMFB
would put it, as in the settle and linearity benches. An earlier gain of 10 pulled
it to a tenth of that error and hid the CMFB's static error. The source clamps
its correction at 0.3 V. Without the clamp, Newton's trial steps drove CMFB volts
past the rails and the solve failed for some mismatch samples of the noise bench.
The clamp acts only where the 10 mV rule voids a run anyway. In the offset deck
the gain steps from 10 at the first sweep point to 1 at the last, since with
gain 1 from the first point one mismatch sample at ff_cold did not solve.

The DM loop is not closed by 1 TOhm from each output to its input. In that form,
and with the outputs wired back to the inputs, ngspice's Newton solve from
scratch failed at ss_cold and ff_cold with both of its solvers. It found the
state where the pair is off and both outputs sit at ground.

In the ac and noise decks the inputs sit at VCM at DC (through 1 GH, or through a
high-pass), so no DC path runs through the pair. A DM servo then feeds the
first-stage outputs GPP and GPN with a current of 10 mS times the output
difference, low-passed at 1.6e-13 Hz. It is built from linear E and G elements.
A mismatch offset of 3 mV leaves an output difference of about 0.1 mV. A
``.nodeset`` starts Newton from balanced outputs and from first-stage outputs
that bias the output devices. Without it the operating point failed at some
corners or samples, with the DM servo built from B sources and from these G
elements alike, and .noise cannot fall back on KLU. ac uses the KLU solver, noise
the sparse solver.

The offset deck closes unity gain in ten steps of a dc sweep. At the first step
the inputs sit at VCM and a DM servo of 0.1 mS into GPP and GPN holds the
outputs together. At the last step the servo is gone and the loop is unity gain.
It uses the sparse solver and the same ``.nodeset``.

Each deck measures its DM servo's loop gain rather than computing it. The ac and
noise decks break the servo at its control node with a series source, VSERVO,
in a run of their own at 10 Hz or 20 Hz with every other source at zero, and
take T = -v(dmslow) / v(dmdrive). The servo's current sources are controlled by
a voltage, so the series injection is exact. The offset deck steps a source in
series with the servo's sense, VKICK, from 1 mV to 0 at each closure step, and
takes the same ratio of the two points at closure 1.

The CM loop probe
~~~~~~~~~~~~~~~~~

The CMFB senses the outputs inside the cell, so a probe at the output pins does
not break the CM loop. The CMFB net has no series element that a top-level source
could split either. The ac bench therefore takes the return ratio at CMFB from
two runs. In the first it forces CMFB through 1 F and reads the source current
i_a. In the second it also holds both outputs at AC ground through 1 F and reads
i_b. The return ratio is i_a / i_b - 1, which is the CMFB path's returned current
over the node's own admittance. This is not the Tian series probe that the issue
asked for.

Results
-------

The rows of the specification and the project's own rows, on the ota_fd
schematic, with the CM servo at gain 1. Two commands made every figure in these
tables.

* ``signoff sim signoff/cp_integrator.toml ac noise --corner
  tt,ss_hot,ss_cold,ff_cold --schematic -j 2``
* ``signoff sim signoff/cp_integrator.toml offset --corner
  tt,ss_hot,ss_cold,ff_cold --schematic -j 2``, 20 samples a corner

``trowelsize bench ota_fd ac`` and ``trowelsize bench ota_fd noise`` at the
four corners, run with ``-j 2``, print the same values.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - dc_gain_db (ota_gain)
     - >= 70
     - 123.1
     - 115.9
     - 124.3
     - 124.9
   * - vn_uvrms (noise)
     - <= 15
     - 9.67
     - 11.98
     - 8.76
     - 8.03
   * - vos_mv, mean - 3 sigma (offset)
     - >= -6
     - -3.66
     - -3.65
     - -3.68
     - -3.67
   * - vos_mv, mean + 3 sigma (offset)
     - <= 6
     - 3.47
     - 3.53
     - 3.47
     - 3.45
   * - pm_deg
     - >= 45
     - 60.7
     - 71.7
     - 72.7
     - 53.3
   * - unity_pm_deg
     - >= 45
     - 58.3
     - 69.8
     - 71.0
     - 50.4
   * - cm_pm_deg
     - >= 45
     - 52.6
     - 60.1
     - 60.1
     - 47.1

The other figures of the ac and noise benches, from the same commands:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ugf_mhz
     - 16.4
     - 12.7
     - 16.9
     - 20.6
   * - unity_ugf_mhz
     - 17.5
     - 13.6
     - 18.2
     - 22.0
   * - cm_ugf_mhz
     - 7.6
     - 5.7
     - 7.8
     - 9.4
   * - beta
     - 0.908
     - 0.891
     - 0.915
     - 0.908
   * - white_nv
     - 9.6
     - 12.4
     - 8.2
     - 7.9
   * - density_1k_nv
     - 114.7
     - 141.9
     - 103.9
     - 95.3
   * - density_20k_nv
     - 26.4
     - 32.8
     - 23.8
     - 21.9

Operating points
~~~~~~~~~~~~~~~~

The operating-point figures, from the same commands. The ac and noise benches
reach the same operating point, so their CM errors agree. For the offset bench
the table gives the range over the 20 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - cm_error_mv, ac and noise
     - +-10
     - -1.48
     - +4.16
     - -0.01
     - -5.86
   * - dm_error_mv, ac and noise
     - +-10
     - below 1e-9
     - below 1e-9
     - below 1e-9
     - below 1e-9
   * - dm_servo_gain, ac (10 Hz)
     - <= 0.01
     - 4.4e-13
     - 5.4e-13
     - 4.0e-13
     - 3.8e-13
   * - dm_servo_gain, noise (20 Hz)
     - <= 0.01
     - 2.0e-13
     - 2.5e-13
     - 1.9e-13
     - 1.8e-13
   * - cm_error_mv, offset samples
     - +-10
     - -10.21 to +4.43
     - -5.01 to +10.31
     - -8.59 to +5.83
     - -14.36 to -0.11
   * - dm_error_mv, offset samples
     - +-10
     - -2.00 to +2.21
     - -1.98 to +2.26
     - -2.01 to +2.22
     - -2.02 to +2.19
   * - dm_servo_gain, offset samples (DC)
     - <= 0.01
     - at most 1.2e-7
     - at most 8.9e-7
     - at most 1.4e-6
     - at most 3.3e-6

With the CM servo's former gain of 10 the ac and noise benches read a tenth of
these CM errors (-0.15, +0.42, -0.001 and -0.59 mV), with the same gain, noise
and margins to the printed digits. The gain-1 error at ff_cold, -5.86 mV, is the
settle bench's settle_cm_error there. Over the offset samples the CM error has a
sigma of about 4 mV at every corner, from mismatch in the CMFB's mirrors, and
five of the 80 samples lie outside 10 mV. The runner voids those runs, so
``trowelsize bench ota_fd offset --samples 20 -j 2`` stops at tt sample 12,
ss_hot sample 2 and ff_cold sample 9, and completes only at ss_cold. signoff
fails the row offset_cm_error and still reports the offset row over all 20
samples, the void ones among them.

The offset deck's servo gain at closure 1 should be zero. What it reads, at
most 3.3e-6, is the solver's tolerance on the output difference over the 1 mV
kick.

The offset samples use the same 20 seeds at every corner, so the four corners
show almost the same spread, a sigma of about 1.19 mV.

The fault half_width_input halves every INP finger of the pair in the schematic
template. In the signoff run of this release, made with the CM servo at gain 10,
it failed the offset row at ss_hot with -74.6 mV, mean - 3 sigma of 20 samples.
It has not been run again with gain 1.

Asymmetry and mismatch in the noise bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before its DM servo, the noise bench held its DM operating point by the
schematic's symmetry alone. With 10 uV in series with INP its dm_error_mv read
-3,093 mV at tt and both outputs sat at a rail. Each of its first five mismatch
samples at tt read about +-3,300 mV. Both figures come from the deck before the
change, run at tt through the runner's prepare and execute steps with the 10 mV
rows widened, so that the void figures print.

``scripts/noise_asymmetry.py --corner tt --corner ss_hot --corner ss_cold
--corner ff_cold`` now runs the bench as it is and with the patches
``tests/cases/noise/inp_asymmetry_10u.patch`` and
``inp_asymmetry_100u.patch``, which put 10 uV or 100 uV in series with INP.
It printed these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Asymmetry
     - vn_uvrms
     - Change against none
     - dm_error_mv
     - cm_error_mv
   * - tt
     - none / 10 uV / 100 uV
     - 9.6675 / 9.6675 / 9.6675
     - below 0.001 %
     - 0.0000 / -0.0004 / -0.0039
     - -1.48
   * - ss_hot
     - none / 10 uV / 100 uV
     - 11.9789 / 11.9789 / 11.9789
     - below 0.001 %
     - 0.0000 / -0.0003 / -0.0032
     - +4.16
   * - ss_cold
     - none / 10 uV / 100 uV
     - 8.7563 / 8.7563 / 8.7563
     - below 0.001 %
     - 0.0000 / -0.0004 / -0.0043
     - -0.01
   * - ff_cold
     - none / 10 uV / 100 uV
     - 8.0339 / 8.0339 / 8.0339
     - below 0.001 %
     - 0.0000 / -0.0005 / -0.0045
     - -5.86

``tests/test_noise_asymmetry.py`` runs both cases at tt against the symmetric
run and holds vn_uvrms to 2 %.

``trowelsize bench ota_fd noise --corner tt --samples 5 -j 2`` voided no sample.
The five samples read vn_uvrms of 9.667 to 9.678, dm_error_mv of -0.052 to
+0.087, cm_error_mv of -1.09 to +4.41 and dm_servo_gain of about 2.0e-13.

Corners beyond the locked four
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``scripts/servo_corners.py`` runs the three benches at the locked corners and at
five more: ff 3.0 V 125 C with wcs passives, ss 3.0 V 125 C with bcs, and
ss 3.0 V -40 C with typ and with bcs, and ff 3.6 V -40 C with wcs. Every nominal
run reached its operating point without a void line. The ss corners read the
CM errors of ss_hot and ss_cold, ff 3.6 V -40 C wcs reads ff_cold's -5.86 mV,
and ff 3.0 V 125 C wcs reads about +2.1 mV. The DM servo gains stay below 6e-13
in the ac and noise benches. With ``--bench offset --samples 20`` the script
stops at tt, ss_hot and ff_cold, and at ss 125 C bcs and ff -40 C wcs on the same
samples as ss_hot and ff_cold, each for a CM error beyond 10 mV. It completes at
ss_cold, at ff 3.0 V 125 C wcs and at both other ss -40 C corners.

Misses
------

* The rows are met on the schematic only. ota_fd has no layout, so every row
  stands in ``signoff/pending`` until the layout and its extraction exist.
* With the CM servo at the SC CMFB's own gain of 1, the offset bench's
  operating point misses the 10 mV rule in five of 80 samples, at worst
  -14.36 mV at ff_cold sample 12 (row offset_cm_error). The CMFB's static error
  has a sigma of about 4 mV from mismatch, on top of -5.9 mV to +4.2 mV at the
  nominal corners. That needs a change to the CMFB, such as larger MC and MBR,
  and not to the rule. Until then the runner cannot finish the offset bench at
  tt, ss_hot and ff_cold, and the offset row's statistic includes void samples.
* The CM loop is measured by the two-run return ratio at CMFB, not by a Tian
  series probe. See the section on the CM loop probe.
* The DM operating point is not closed by 1 TOhm as design review row R3 wrote
  it. See the section on DC servos.
* The servos need a ``.nodeset`` and a clamp to solve, which is found by trial,
  not shown in general. The noise and offset decks reached their operating point
  for 20 samples at each of the nine corners above, in runs through the
  runner's prepare and execute steps with the 10 mV rows widened, which the
  project does not keep. The ac bench with mismatch samples, which no row asks
  for, gave KLU's "singular matrix" warning for a few samples at ss_cold, before
  and after this change, and the runner voids such a run.
* The half-width fault does not reach the layout. The layout generator draws the
  pair as one nmosHV whose fingers all have one width.
* The unity-gain frequency at ss_hot is 12.7 MHz, against the budget's 19.9 MHz
  target for a tau of 8.77 ns. The settle bench, not built yet, will show whether
  the settling row still holds.
* The in-band noise, 9.7 uVrms at tt and 12.0 uVrms at ss_hot, meets the 15 uVrms
  row but not the budget's 4.43 uVrms target, which assumed a 10 kHz flicker
  corner. The density at 1 kHz is over ten times the white density. The SNDR
  estimate of the budget rests on the smaller figure.
* CM phase margin at ff_cold is 47.1 degrees, 2.1 degrees above its row.
