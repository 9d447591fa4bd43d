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
they are laid across CS. VCMREF is the gate voltage of the diode MBR, which
carries 40 uA from four mirror units, so CMFB rests at VCMREF when the output
common mode is VCM. MC carries 60 uA and pulls it from the diode MPD, whose gate
VBPC drives MP1B at 4 / 3 of MPD's current. A rise of CMFB therefore raises the
fold current and pulls both outputs down.

The CMFB's static error is the gap between VCMREF and the control voltage that
the amplifier needs, and the SC CMFB carries it to the outputs with gain 1. Three
choices keep it small.

* MC (48 / 4 um) and MBR (33.2 / 4 um) are large and run at about 1.2 uA per
  square, where their gm/Id is near 5. A current error in the fold or in MBR's
  mirror then moves the control voltage less, and their own threshold mismatch
  is small.
* MBR is 4 % wider than two thirds of MC, since MC's drain sits about 1 V higher
  than MBR's, so that at the same gate voltage MC carries more.
* The control path runs at twice its former current (MC and MPD at 60 uA instead
  of 30 uA). That keeps MP1B's share of the fold current while MC's gm/Id
  rose, so the CM loop gain stays where it was. The pole at VBPC, which MPD
  drives, moves up with MPD's current, and the CM phase margin at ff_cold rose
  from 47.1 to 54.0 degrees in the ac network of that release. It reads
  54.1 degrees in the signoff run of this release, with Ci2 of 50 units and
  the phase folded before the margin is taken.

Before this change MC was 12 / 4 um at 30 uA and MBR 4.2 / 4 um at 10 uA, and the
offset bench's 20 mismatch samples a corner read a CM error with a sigma of
about 4.0 mV, from -13.6 mV to +11.6 mV over the four corners, beyond the 10 mV
rule in four samples. ``signoff sim signoff/cp_integrator.toml offset
--schematic --samples 20`` made both sets of figures, before and after. The fixed part MP1A is kept below the sink current, so
an OTA whose inputs fall to ground cannot rest with its outputs at ground. The
clock complements come from two hv inverters in the cell.

The signed-off output stage is class AB, as ``output_stage`` says, because the
budget gives class A 1.169 mA against the 1.0 mA current row (``trowelsize
budget --check`` of this release).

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
     - CMFB fold source, about 80 uA, 4 / 3 of MPD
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
     - 48 / 4, 12 and 48 / 2, 6
     - CMFB control and its diode, 60 uA
   * - CS, CR
     - cap_cmim
     - 18.26 and 12.91 square
     - CMFB sense (0.5 pF) and refresh (0.25 pF)
   * - switches
     - nmos, pmos
     - 1 / 0.5 and 2 / 0.5
     - CMFB switches, transmission gates where they touch VCM or an output

The bias diodes and mirror units (MB0, MBN1, MBP1, MBN2S, MBP2S, MABNS,
MABPS) are 16 / 4, and MBRS is four such units (64 / 4). MBN2 (1.6 / 4) and
MBP2 (4.6 / 4) set the cascode gates, and MBR (33.2 / 4, 4 fingers) sets
VCMREF.
The design point lists the rest.

Hand calculation of the operating point
---------------------------------------

The currents follow from the mirror ratios. The tail is 12 units, 120 uA, so each
side of the pair carries 60 uA, and with a fold source of 120 uA the cascode
branch carries 120 - 60 = 60 uA, which the 6-unit sink takes. The floating pair
splits those 60 uA, about 30 uA each, and the stacks put 11 x 10 uA = 110 uA
into each output device. The supply current is then the 120 uA of the tail, the
2 x 60 uA of the cascode branches, the 2 x 110 uA of the outputs, 60 uA in the
CMFB's control path, 40 uA in MBR and 5 x 10 uA of other bias branches: 610 uA,
plus the 10 uA of IBIAS. The budget of this release allows 609 uA with class
AB (``trowelsize budget --check``). The settle bench measures the supply
current of the whole integrator against the 1.0 mA row (Charge-pump
integrator, section Results).

The headroom sets the PMOS cascode gate. The output gate GP sits one Vsg of MPO
below VDD, and MP1 and MP2 share what is left. MP1's drain-source voltage is
Vsg(MBP2) - Vsg(MP2), which does not follow the process, so the whole process
shift of Vsg(MPO) lands on MP2. At ff, 125 C and 3.0 V, Vsg(MPO) is only 0.80 V.
With MBP2 at 3.6 / 4 um MP1 took 0.55 V there and left MP2 1 mV of saturation
margin, and the DC gain fell to 106.8 dB. MBP2 is now 4.6 / 4 um. Its lower Vsg
raises VBP2 and the fold, so MP1 gets 0.47 V at ss_hot and MP2 the rest. Every
device keeps at least 88 mV at every locked corner and at the five crossings of
the section Crossings, and the DC gain at ff, 125 C and 3.0 V is 113.0 dB. A
wider MBP2 takes the margin from MP1 at -40 C (4.8 um leaves it 80 mV), and a
narrower one from MP2 at ff and 125 C (4.4 um leaves it 73 mV).

On the NMOS side GN sits one Vgs of MNO above ground, about 0.95 V, and VBN2
puts the sink node at 0.34 V to 0.45 V, against a Vdsat of MN1 of 0.20 V to
0.26 V.

The table shows the solved operating point of the main devices at ss and 3.0 V.
``scripts/op_report.py --corner ss_hot --corner ss_cold`` made it, and it
prints every device. The margin is ``|Vds| - Vdsat``.

.. list-table::
   :header-rows: 1

   * - Device
     - Id, uA (125 C / -40 C)
     - gm/Id, 1/V (125 C / -40 C)
     - Margin, V (125 C / -40 C)
   * - pair, one finger
     - 7.49 / 7.45
     - 10.9 / 14.6
     - 1.59 / 1.83
   * - MT
     - 119.9 / 119.3
     - 6.3 / 8.4
     - 0.49 / 0.48
   * - MP1A
     - 40.4 / 40.5
     - 3.6 / 5.0
     - 0.11 / 0.09
   * - MP1B
     - 78.9 / 77.9
     - 3.7 / 5.2
     - 0.12 / 0.10
   * - MP2
     - 59.4 / 58.7
     - 5.8 / 8.0
     - 0.19 / 0.49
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
     - 114.4 / 114.5
     - 5.2 / 7.2
     - 1.08 / 1.15
   * - MNO
     - 114.4 / 114.5
     - 4.9 / 7.2
     - 1.34 / 1.43
   * - MC
     - 59.7 / 59.0
     - 4.7 / 6.4
     - 1.58 / 1.60
   * - MPD
     - 59.7 / 59.0
     - 3.7 / 5.2
     - 0.73 / 0.89
   * - MBR
     - 40.8 / 40.8
     - 4.8 / 6.5
     - 0.59 / 0.73

MP1A at ss_cold is the tightest device of the locked corners, with 91 mV of
margin, and MP2 at ff, 125 C and 3.0 V is the tightest of all, with 88 mV.

The outputs swing about VCM +- 0.68 V a side at the first state's peak,
1.35 V differential in this release, and further for a moment after the DAC
edge, since the output first jumps the wrong way. At ss_hot the output devices
leave saturation at about Vdsat(MNO) = 0.31 V and VDD - Vdsat(MPO) = 2.73 V.
In the settle_limit bench of the signoff run of this release the outputs reach
0.44 V to 2.74 V at ss_hot, so VOUTP touches the upper edge for a moment
(Benches, section Settle bench at the state's limit).

The benches
-----------

Three decks under ``benches/`` measure the OTA against its rows, and a fourth,
the swing bench, gives the budget its output range (see the section Output
swing). Each runs standalone through
``trowelsize bench ota_fd BENCH`` and under ``signoff run``. All run with PHI2
high, the integration phase.

.. list-table::
   :header-rows: 1

   * - Bench
     - Configuration
     - Figures
   * - ac
     - Phase-2 network of the design point (Ci2 of 50 units from each output to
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
The clamp acts only where the 10 mV rule voids a run anyway. The offset deck
uses the same servo at every step of its sweep. A gain stepped from 10 down to
1 failed the first step for one mismatch sample at ff_cold once MC and MBR were
resized, and gain 1 throughout solved all 80 samples and those of the five
crossings.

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
schematic, with the CM servo at gain 1. The signoff run of this release made
every figure in these tables, with 20 mismatch samples a corner for the offset
rows. ``trowelsize bench ota_fd ac`` and ``trowelsize bench ota_fd noise`` print
the same values.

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
     - 123.0
     - 118.1
     - 123.9
     - 124.6
   * - vn_uvrms (noise)
     - <= 15
     - 9.66
     - 11.97
     - 8.75
     - 8.03
   * - vos_mv, mean - 3 sigma (offset)
     - >= -6
     - -3.65
     - -3.64
     - -3.67
     - -3.66
   * - vos_mv, mean + 3 sigma (offset)
     - <= 6
     - 3.46
     - 3.52
     - 3.46
     - 3.44
   * - pm_deg
     - >= 45
     - 61.3
     - 72.1
     - 73.1
     - 53.9
   * - unity_pm_deg
     - >= 45
     - 58.4
     - 69.9
     - 71.0
     - 50.5
   * - cm_pm_deg
     - >= 45
     - 58.2
     - 64.8
     - 65.2
     - 54.1

The other figures of the ac and noise benches, from the same run:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ugf_mhz
     - 16.1
     - 12.4
     - 16.6
     - 20.3
   * - unity_ugf_mhz
     - 17.4
     - 13.5
     - 18.1
     - 21.9
   * - cm_ugf_mhz
     - 8.0
     - 6.2
     - 8.3
     - 9.7
   * - beta
     - 0.896
     - 0.890
     - 0.901
     - 0.895
   * - white_nv
     - 9.6
     - 12.4
     - 8.3
     - 7.9
   * - density_1k_nv
     - 114.6
     - 141.8
     - 103.9
     - 95.2
   * - density_20k_nv
     - 26.4
     - 32.8
     - 23.8
     - 21.9

Operating points
~~~~~~~~~~~~~~~~

The operating-point figures, from the same run. The ac and noise benches reach
the same operating point, so their CM errors agree, and the settle bench's
settle_cm_error reads the same at each corner. For the offset bench the table
gives the range over the 20 samples.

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
     - -0.32
     - +4.37
     - +0.74
     - -4.08
   * - dm_error_mv, ac and noise
     - +-10
     - below 1e-9
     - below 1e-9
     - below 1e-9
     - below 1e-9
   * - dm_servo_gain, ac (10 Hz)
     - <= 0.01
     - 4.5e-13
     - 5.5e-13
     - 4.1e-13
     - 3.9e-13
   * - dm_servo_gain, noise (20 Hz)
     - <= 0.01
     - 2.0e-13
     - 2.5e-13
     - 1.9e-13
     - 1.8e-13
   * - cm_error_mv, offset samples
     - +-10
     - -4.11 to +2.65
     - +0.73 to +7.47
     - -3.17 to +3.80
     - -8.01 to -1.01
   * - dm_error_mv, offset samples
     - +-10
     - -2.00 to +2.21
     - -1.98 to +2.25
     - -2.01 to +2.22
     - -2.02 to +2.18
   * - dm_servo_gain, offset samples (DC)
     - <= 0.01
     - at most 1.3e-7
     - at most 8.5e-7
     - at most 1.6e-6
     - at most 3.1e-6

With the CM servo's former gain of 10 the ac and noise benches read about a
tenth of the CMFB's static error. With gain 1, and with MC and MBR at their
former sizes, the offset samples spread with a sigma of about 4 mV and four of
the 80 lay beyond 10 mV, at worst -13.6 mV at ff_cold. The section on the
circuit gives the change that mends it. The sigma is now about 2.2 mV at every
corner.

The offset deck's servo gain at closure 1 should be zero. What it reads, at
most 3.1e-6, is the solver's tolerance on the output difference over the 1 mV
kick.

The offset samples use the same 20 seeds at every corner, so the four corners
show almost the same spread, a sigma of about 1.19 mV.

The fault half_width_input halves every INP finger of the pair in the schematic
template. In the signoff run of this release it fails the offset row at ss_hot
with -74.9 mV, mean - 3 sigma of 20 samples.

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
     - 9.6616 / 9.6616 / 9.6616
     - 0.001 % or less
     - 0.0000 / -0.0004 / -0.0039
     - -0.32
   * - ss_hot
     - none / 10 uV / 100 uV
     - 11.9714 / 11.9714 / 11.9713
     - 0.001 % or less
     - 0.0000 / -0.0003 / -0.0032
     - +4.37
   * - ss_cold
     - none / 10 uV / 100 uV
     - 8.7504 / 8.7504 / 8.7504
     - 0.001 % or less
     - 0.0000 / -0.0004 / -0.0043
     - +0.74
   * - ff_cold
     - none / 10 uV / 100 uV
     - 8.0282 / 8.0282 / 8.0282
     - 0.001 % or less
     - 0.0000 / -0.0005 / -0.0045
     - -4.08

``tests/test_noise_asymmetry.py`` runs both cases at tt against the symmetric
run and holds vn_uvrms to 2 %.

``trowelsize bench ota_fd noise --corner tt --samples 5 -j 5`` voided no sample.
The five samples read vn_uvrms of 9.661 to 9.672, dm_error_mv of -0.052 to
+0.087, cm_error_mv of -2.42 to +2.64 and dm_servo_gain of about 2.0e-13.

Crossings
~~~~~~~~~

The locked corners pair slow devices with 3.0 V and fast devices with 3.6 V and
-40 C. Five crossings outside them were run outside CI, on the ota_fd
schematic, for this release. These commands made every figure of the table.

* ``trowelsize bench ota_fd ac -j 2`` and ``trowelsize bench ota_fd noise -j 2``,
  each with ``--crossing ss,-40,3.0,typ --crossing ss,-40,3.0,bcs --crossing
  ff,125,3.0,wcs --crossing ss,125,3.0,bcs --crossing ff,-40,3.6,wcs``
* ``scripts/op_report.py`` with the same five ``--crossing`` options

.. list-table::
   :header-rows: 1

   * - Crossing
     - dc_gain_db
     - ugf_mhz
     - pm_deg
     - unity_pm_deg
     - cm_pm_deg
     - vn_uvrms
     - cm_error_mv
     - Tightest device
   * - ss, -40 C, 3.0 V, typ
     - 124.3
     - 18.1
     - 71.2
     - 69.0
     - 63.5
     - 8.75
     - +0.74
     - MP1A, 91 mV
   * - ss, -40 C, 3.0 V, bcs
     - 124.8
     - 19.8
     - 68.9
     - 66.6
     - 61.5
     - 8.75
     - +0.74
     - MP1A, 91 mV
   * - ff, 125 C, 3.0 V, wcs
     - 113.0
     - 12.7
     - 64.1
     - 61.4
     - 60.3
     - 11.06
     - +2.72
     - MP2, 88 mV
   * - ss, 125 C, 3.0 V, bcs
     - 118.4
     - 14.8
     - 68.0
     - 65.5
     - 61.0
     - 11.97
     - +4.37
     - MP1A, 110 mV
   * - ff, -40 C, 3.6 V, wcs
     - 123.9
     - 17.0
     - 57.4
     - 54.2
     - 57.3
     - 8.03
     - -4.08
     - MP1A, 92 mV

The DM error stays below 1e-9 mV and the DM servo gains below 6e-13 at every
crossing. No row misses and no device leaves saturation. Before the MBP2 change
the ff, 125 C, 3.0 V crossing read 106.8 dB with MP2 at 1 mV of margin, and
``scripts/op_report.py --crossings`` now fails below 50 mV at any locked corner
or crossing. ``tests/test_op_report.py`` runs it, so CI sees this case. The
project's own rows ota_gain_ff_hot, dm_phase_margin_ff_hot and
unity_phase_margin_ff_hot also hold the gain and both DM phase margins at ff,
125 C and 3.0 V in ``signoff run``. They run on the ff_cold corner with
``at = {temp = 125, vdd = 3.0}``, which keeps ff_cold's bcs passives, so they
read 113.1 dB, 60.2 degrees and 57.3 degrees (signoff run of this release).

``scripts/servo_corners.py --bench offset --samples 20 -j 8`` runs the offset
bench with 20 mismatch samples at the locked corners and at the five crossings.
Every sample reached its operating point and kept the operating-point rule. The
CM error lay between -8.01 mV (ff at -40 C, both passive corners) and +7.47 mV
(ss at 125 C, both passive corners).

Output swing
------------

The swing bench gives the budget the differential output range over which the
OTA keeps its gain. The budget scales the first integrator's state to
+-1.2 V differential, and this bench shows how much further the OTA can go.

The deck ``benches/swing.sp`` runs ota_fd open loop with a 3.3 pF load a side.
The inputs sit at VCM at DC and carry a DM excitation of 1 V. The DM servo of
the ac and noise benches holds the outputs, with a source VTARGET added to its
sense, so that it holds the differential output at the target instead of at
zero. The deck steps VTARGET through 0, +-0.4, +-0.8, +-1.2, +-1.6, +-2.0,
+-2.2 and +-2.4 V. At each point it solves the operating point and reads the
open-loop gain at 0.1 Hz, well below the open-loop pole near 10 Hz. The
points at +-2.2 V are not in the issue's list. They are there because the gain
falls steeply between 2.0 V and 2.4 V, where a straight line between two points
would misplace the 6 dB point. The deck uses the sparse solver, since KLU gave
"singular matrix" warnings at tt and ff_cold.

The post command ``benches/swing.py`` reads one line a point from the log and
prints the figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - gain0_db
     - open-loop gain at zero differential output
   * - range_6db_v
     - the smaller of the two magnitudes below
   * - range_6db_pos_v, range_6db_neg_v
     - differential output at which the gain has fallen by 6 dB from
       gain0_db, on the positive and the negative side, interpolated linearly
       in dB between the points on either side of the first crossing
   * - range_6db_reached
     - 1 when range_6db_v is a crossing, 0 when neither side fell by 6 dB
   * - gain_1v2_drop_db
     - the larger of the gain drops at +1.2 V and -1.2 V
   * - points
     - number of points the deck printed, 15

When a side never falls by 6 dB within the sweep, its figure is the largest
point swept, 2.4 V, and when neither side does, range_6db_reached is 0 and the
post command says so in a note line. Read range_6db_v as a lower bound then.
A run does not fail for this reason.

The operating-point rule holds at every point. The post command voids the run
when the CM error of any point lies outside +-10 mV, when the servo holds a
point more than 10 mV off its target, or when the DM servo's loop gain at
0.1 Hz exceeds 0.01. It prints the worst CM error as cm_error_mv, which the
project's own row swing_cm_error also holds, and the worst holding error as
dm_hold_error_mv. The deck prints no dm_error_mv, since the differential output
is held away from zero on purpose, and the holding error takes its place. The
deck measures the servo's loop gain at each point with VSERVO, as in the ac
bench. It read at most 8.5e-5, at ss_cold.

You run the bench at the locked corners with::

    python -m trowelsize bench ota_fd swing -j 2
    signoff sim signoff/cp_integrator.toml swing --schematic --corner ss_cold

and you write ``results/ota_fd_swing.toml``, which the budget reads, with::

    python scripts/swing_results.py

The configuration lists the bench in a ``[[bench]]`` entry with its post
command, and no row holds its figures.

Swing results
~~~~~~~~~~~~~

``python scripts/swing_results.py`` made these figures and the results file.
``python -m trowelsize bench ota_fd swing -j 2`` and ``signoff sim
signoff/cp_integrator.toml swing --schematic`` at each of the four corners
printed the same values.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain0_db
     - 125.12
     - 119.20
     - 127.11
     - 126.52
   * - range_6db_v
     - 2.291
     - 1.774
     - 2.047
     - 2.400, not reached
   * - gain_1v2_drop_db
     - 0.795
     - 1.263
     - 0.832
     - 0.683
   * - cm_error_mv
     - -0.32
     - +4.37
     - +0.74
     - -4.08

The two sides agree to the printed digits at every corner, as they should in
the symmetric schematic without mismatch. At ff_cold, 3.6 V, the gain has
fallen by less than 6 dB at 2.4 V, so the figure is the largest point swept.
The budget reads range_6db_v at ss_hot and ss_cold only. ss_hot, not ss_cold,
sets the range, 1.77 V. The issue reported about 2.07 V at ss_cold, and this
bench reads 2.05 V there.

The four runs took 17 s to 22 s of wall time on two workers, most of it the
ss_cold run, whose operating points need gmin stepping. The run budget in
``scripts/bench_times.py`` is 1 minute. ``make signoff`` does not time this bench,
since it has no row. You time a signoff run of it with
``scripts/bench_times.py --bench swing``.

``scripts/swing_gain_check.py`` compares the gain at zero output with a second
route. It runs the swing deck with its reading moved to 10 Hz and the ac bench,
whose dc_gain_db is the Tian loop gain at 10 Hz over the network's feedback
factor. At tt in this release the swing deck read 122.65 dB and the ac bench
122.96 dB, 0.31 dB apart, against a tolerance of 0.5 dB. ``tests/test_swing.py`` runs the
comparison.

``scripts/swing_range_check.py`` gives the 6 dB points a second route at one
corner, tt unless you name another with ``--corner``. Its deck
``scripts/second/swing_range.sp`` runs ota_fd open loop with the swing deck's
CM servo and no DM servo, and sweeps the differential input with ``.dc``. A
coarse sweep of +-20 uV in 100 nV steps finds the input at which the output
passes zero and how far the input must go for the gain to fall by 20 dB. A
fine sweep then takes 1000 steps on each side of that input, 2 nV to 4 nV each.
The script takes the gain from the differences of neighbouring points, divides
it by its value at zero output and finds the outputs at which it has fallen by
6 dB. It then runs the swing bench at the same corner and compares three
things. Each 6 dB point of the sweep must lie within 150 mV of the bench's. The
sweep read at the bench's own points, with the bench's straight line between
them, must give the bench's points within 10 mV. The two gains at zero output
must lie within 0.1 dB. The script fails when either route's gain never falls
by 6 dB on a side, and on a failed run or a line it cannot read.
``tests/test_swing_range.py`` tests its arithmetic on made-up curves and runs
the check once at tt.

``python scripts/swing_range_check.py --corner CORNER`` printed these figures
at each corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - gain at zero output, sweep and bench, dB
     - 125.124, 125.123
     - 119.201, 119.200
     - 127.109, 127.109
     - 126.519, 126.520
   * - 6 dB points of the sweep, V
     - +2.305, -2.305
     - +1.847, -1.847
     - +2.072, -2.072
     - +2.451, -2.451
   * - the sweep read at the bench's points, V
     - +2.291, -2.291
     - +1.774, -1.774
     - +2.047, -2.047
     - not reached
   * - the swing bench's 6 dB points, V
     - +2.291, -2.291
     - +1.774, -1.774
     - +2.047, -2.047
     - not reached
   * - verdict
     - agree
     - agree
     - agree
     - fails

The bench reads its 6 dB points low, by 14 mV at tt, 73 mV at ss_hot and 25 mV
at ss_cold. Its points lie 0.2 V or 0.4 V apart, and the drop rises ever more
steeply between them, so the straight line in dB reaches 6 dB before the curve
does. The 150 mV tolerance is about twice the largest of these gaps. A factor
of 2 in either route moves a point by 0.89 V or more, and an edge given to the
wrong side changes its sign, a gap of 3.5 V or more. Read at the bench's points,
the sweep agrees with the bench within 0.05 mV, so the two methods give the
same gain at each point. The range the budget reads at ss_hot, 1.77 V, is
therefore about 4 % below the swept 6 dB point, on the safe side. At ff_cold the
check fails, since the bench's gain never falls by 6 dB within +-2.4 V and its
figure is only a lower bound. The sweep puts the point at +-2.451 V there.

Misses
------

* The rows are met on the schematic only. ota_fd has no layout, so every row
  stands in ``signoff/pending`` until the layout and its extraction exist.
* The CMFB's static error with mismatch keeps 2.0 mV of margin to the 10 mV
  rule, at worst -8.01 mV at ff_cold sample 6 (offset_cm_error). Its sigma of
  about 2.2 mV sits on a spread of -3.8 mV to +4.6 mV between the corners' means,
  which comes from the different drain voltages of MC and MBR at 3.0 V and
  3.6 V. A reference with MC's drain voltage would remove that spread. It is
  not built.
* The CM loop is measured by the two-run return ratio at CMFB, not by a Tian
  series probe. See the section on the CM loop probe.
* The DM operating point is not closed by 1 TOhm as design review row R3 wrote
  it. See the section on DC servos.
* The servos need a ``.nodeset`` and a clamp to solve, which is found by trial,
  not shown in general. The offset deck reached its operating point for 20
  samples at each of the four corners and five crossings
  (``scripts/servo_corners.py --bench offset --samples 20``), and the noise deck
  for 5 samples at tt. The ac bench with mismatch samples, which no row asks
  for, gave KLU's "singular matrix" warning for a few samples at ss_cold, before
  and after this change, and the runner voids such a run.
* The swing bench's 6 dB point at ff_cold lies beyond the sweep, and its
  figure there is only the largest point swept. The second route for the
  6 dB points therefore fails at ff_cold, where the open-loop sweep puts them
  at +-2.451 V. In the symmetric schematic both sides give the same magnitude,
  so the second route cannot see two edges swapped with their signs kept.
* The half-width fault does not reach the layout. The layout generator draws the
  pair as one nmosHV whose fingers all have one width.
* The OTA is too slow for the integrator of this release at ss_hot. Its loop
  crosses at 12.4 MHz there in the ac bench's phase-2 network (signoff run of
  this release), below the 18.2 MHz that the budget's settling need asks for
  at a tau of 8.77 ns (``trowelsize budget --check`` of this release). The
  settling row is unmet at ss_hot on the cp_integrator schematic, 0.0731 %
  against 0.02 %, and so is limit_settling, 0.0808 % (Charge-pump integrator,
  section Misses). The optimiser of the next issue resizes ota_fd.
* The in-band noise, 9.7 uVrms at tt and 12.0 uVrms at ss_hot, meets the 15 uVrms
  row but not the budget's 5.87 uVrms target (``trowelsize budget --check`` of
  this release). The density at 1 kHz is over ten times the white density.
  The budget's SNDR estimate of 101.3 dB rests on the smaller figure, and with
  the measured OTA its loop gives 99.35 dB at Cs 10 pF.
* The MBP2 change alone, with the CMFB at its former sizes, moved the settling
  error at ss_hot from 0.0197 % to 0.0259 %, over the row. The CMFB change then
  brought it to 0.0165 %, with Ci2 of 30 pF. Small changes of bias move the
  figure by a few tens of percent, because the error at 97.66 ns lies on the
  steep part of a slightly underdamped response.
