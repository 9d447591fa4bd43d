Charge-pump integrator
======================

cp_integrator is the first integrator of the third-order CRFB modulator. It
samples the differential input on two capacitors a side in phase 1 and lays
them in series between the DAC level and the virtual ground in phase 2, so the
sampled voltage is doubled and integrated onto Ci2. Every size lives in the
``[integrator]`` tables of ``designs/cp_integrator.toml``, and
``templates/cp_integrator.spice.j2`` renders ``cells/cp_integrator.spice``
from them when you run ``make netlist``. The cell instantiates ``cap_array``
and ``ota_fd``. The benches of this release run the schematic ``cap_array``,
which leaves out the drawn array's wiring capacitance.

The circuit
-----------

Each side has Cs1 and Cs2 of 10 units each (5 pF) and Ci2 of 50 units
(25 pF), so a1 = Cs/Ci = 1/5. The charge that one side delivers in phase 2 is
(Cs/2)(VIN - (VCM + Vdac)/2), and the differential output gains
a1 (VINP - VINN - D x 1.2 V) a period, where D is +1, 0 or -1.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Phase 1
     - Phase 2
   * - Cs1
     - bottom plate on VIN, top plate on VCM
     - bottom plate on the DAC level, top plate on the middle node
   * - Cs2
     - bottom plate on VCM, top plate on VIN
     - bottom plate on the virtual ground, top plate on the middle node
   * - Ci2
     - bottom plate on the OTA output, top plate on the virtual ground
     - the same

The P side integrates onto VGP, which is the OTA's input INN, so VOUTP rises
when VINP rises. The middle node is the pair of top plates CS1x_TOP and
CS2x_TOP that the series switch joins in phase 2.

The switches follow the architecture's switch table. Bottom-plate sampling
opens the VCM-side switches on PHI1 before the input switches on PHI1D, and
in phase 2 the virtual-ground switch opens on PHI2 before the series switch on
PHI2D and the DAC switches a gate delay after that.

.. list-table::
   :header-rows: 1

   * - Switch
     - Devices
     - Clock
     - Node range
   * - Cs1 input
     - SIN1N, SIN1P, transmission gate
     - PHI1D
     - 1.05 V to 2.25 V
   * - Cs2 input
     - SBS, bootstrapped NMOS
     - PHI1D
     - 1.05 V to 2.25 V
   * - VCM on the Cs1 top plate
     - SCM1, NMOS
     - PHI1
     - 1.65 V
   * - VCM on the Cs2 bottom plate
     - SCM2, NMOS
     - PHI1
     - 1.65 V
   * - virtual-ground side
     - SVGN, SVGP, transmission gate
     - PHI2
     - 1.65 V, kicked by up to 1 V
   * - series, middle node
     - SSEN, SSEP, transmission gate
     - PHI2D
     - 1.05 V to 2.25 V
   * - DAC to VREFP
     - SREFP, PMOS
     - PHI2D and the decision
     - 2.85 V
   * - DAC to VREFN
     - SREFN, NMOS
     - PHI2D and the decision
     - 0.45 V
   * - DAC to VCM
     - SZN, SZP, transmission gate
     - PHI2D, neither decision
     - 1.65 V

The bootstrapped switch
~~~~~~~~~~~~~~~~~~~~~~~

Both plates of Cs2 end phase 1 on nodes that keep their charge, so the charge
that the Cs2 input switch leaves at PHI1D is integrated (design review row
R1). A constant-Vgs switch leaves a charge that hardly depends on the input.
In phase 2 the boost capacitor CB (one cap_cmim unit, 0.5 pF) has its bottom
plate BB on VSS through BDIS and its top plate BT on VDD through BCHG, while
BCAS and BOFF hold the switch's gate BG at VSS. At PHI1D, BLINK pulls the
gate BH of BPASS to BB, BPASS lays BT onto BG, and BIN then lifts BB to the
input, so BG rides about 2.5 V above the input. BCHG, BPASS and BHOLD sit in
an n-well on BT, and BHOLD turns BPASS off once BG falls. BCAS keeps the
discharge device BOFF below VDD when BG is boosted.

BDIS turns on three inverter delays after PHI1D falls, one of them the slow
inverter DLY. BG is then already low,
so the boost plates cannot be dragged below ground through BPASS while BB
floats, and BIN never shorts the input to VSS through BDIS.

BT and BG rise to the input plus about 2.5 V, up to 5.1 V at ff_cold, which is
above VDD + 0.3 V by design. The node-range rows therefore hold these two
nodes to their rise above the input they ride on, which is the voltage across
the gate oxide of SBS and BIN, and hold every other node to -0.3 V and
VDD + 0.3 V.

DAC and clock logic
~~~~~~~~~~~~~~~~~~~

The decision selects the DAC level with three NANDs on PHI2DL, a copy of PHI2D
two inverter delays late: SELP for DP, SELN for DN and SELZ when neither is
high (through a NOR of DP and DN). The P side takes VREFP on DP and VREFN on
DN, and the N side the other way round. DP = DN = 1 is not a legal input.
The DAC opens after the series switch so that the series switch's charge goes
onto a Cs1 that the DAC still holds. Opened together, the charge lifted the
floating plates of both capacitors, and the Cs1 bottom plate reached 3.41 V at
ss_cold on a 3.0 V supply. The complements PHI1DB, PHI2B and PHI2DB come from
hv inverters in the cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VOUTP, VOUTN
     - out
     - integrator outputs
   * - VINP, VINN
     - in
     - differential input, VCM +- 0.6 V at 0 dBFS
   * - VREFP, VREFN
     - in
     - DAC levels, 2.85 V and 0.45 V
   * - VCM
     - in
     - 1.65 V common-mode reference
   * - IBIAS
     - in
     - 10 uA sunk into the cell
   * - PHI1, PHI2
     - in
     - non-overlapping clocks, PHI2 is the integration phase
   * - PHI1D, PHI2D
     - in
     - the same clocks 1 ns late, for bottom-plate sampling
   * - DP, DN
     - in
     - quantizer decision, DP selects +1, DN selects -1, neither selects 0
   * - VDD, VSS
     - supply
     - 3.3 V nominal and ground

The nets that benches reach inside the cell are the plate nets CS1x_TOP,
CS1x_BOT, CS2x_TOP and CS2x_BOT, the virtual grounds VGP and VGN, and through
the OTA the CMFB control node ``xdut.xota.cmfb`` and the first-stage outputs.

Clock timing
------------

The benches drive the clocks. Phase 1 takes the first half of each 195.3 ns
period and phase 2 the second. The times are the 50 % points of 0.5 ns edges.

.. list-table::
   :header-rows: 1

   * - Clock
     - Rises
     - Falls
   * - PHI1
     - 0
     - 93.66 ns
   * - PHI1D
     - 1 ns
     - 94.66 ns
   * - PHI2
     - 97.66 ns
     - 191.31 ns
   * - PHI2D
     - 98.66 ns
     - 192.31 ns

Each gap between a delayed clock and the next phase is 3 ns.

Sizes
-----

Widths are the total over ng fingers, in um. Each switch is drawn once a side.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - W / L, fingers
     - Role
   * - SIN1N, SIN1P
     - nmos, pmos
     - 10 / 0.45, 1 and 20 / 0.45, 2
     - Cs1 input transmission gate
   * - SBS
     - nmos
     - 10 / 0.45, 1
     - bootstrapped Cs2 input switch
   * - SCM1, SCM2
     - nmos
     - 10 / 0.45, 1 and 20 / 0.45, 2
     - VCM switches of phase 1
   * - SVGN, SVGP
     - nmos, pmos
     - 20 / 0.45, 2 and 40 / 0.45, 4
     - virtual-ground transmission gate
   * - SSEN, SSEP
     - nmos, pmos
     - 16 / 0.45, 2 and 32 / 0.45, 4
     - series transmission gate
   * - SREFP, SREFN
     - pmos, nmos
     - 20 / 0.45, 2 and 10 / 0.45, 1
     - DAC to VREFP and VREFN
   * - SZN, SZP
     - nmos, pmos
     - 20 / 0.45, 2 and 40 / 0.45, 4
     - DAC to VCM
   * - CB
     - cap_cmim
     - 18.26 x 18.26
     - boost capacitor, 0.5 pF
   * - BDIS, BOFF, BCAS
     - nmos
     - 8 / 0.45
     - boost plate and gate discharge
   * - BIN, BLINK
     - nmos
     - 4 / 0.45
     - boost plate to the input, BPASS gate to the boost plate
   * - BCHG, BPASS, BHOLD
     - pmos
     - 4 / 0.45, 1 / 0.45, 1 / 0.45
     - boost charge, boost to gate, BPASS off
   * - INVN, INVP
     - nmos, pmos
     - 4 / 0.45 and 8 / 0.45
     - inverters
   * - DLYN, DLYP
     - nmos, pmos
     - 2 / 1 and 4 / 1
     - the slow inverter of the BDIS delay
   * - NANDN, NANDP, NORN, NORP
     - nmos, pmos
     - 8 / 0.45, 8 / 0.45, 2 / 0.45, 4 / 0.45
     - DAC select logic

Switch resistance
-----------------

``scripts/switch_resistance.py`` holds both terminals of each switch at one
node voltage, 1 mV apart, sweeps that voltage over the switch's node range,
and prints the largest on-resistance and where it falls. The gate sits at VDD
for an NMOS and at VSS for a PMOS, and the bootstrapped switch's gate rides
2.48 V above its input, the least boost_v of the settle bench in the signoff
run of this release (ss_hot). The table is that script's output.

.. list-table:: Largest on-resistance over the node range, Ohm, at the node voltage in V
   :header-rows: 1

   * - Switch
     - tt, 3.3 V
     - ss_hot, 3.0 V
     - ss_cold, 3.0 V
   * - Cs1 input
     - 451 at 2.25
     - 732 at 2.00
     - 618 at 1.95
   * - Cs2 input, bootstrapped
     - 209 at 2.25
     - 323 at 2.25
     - 176 at 2.25
   * - VCM on the Cs1 top plate
     - 381 at 1.66
     - 1131 at 1.66
     - 761 at 1.66
   * - VCM on the Cs2 bottom plate
     - 191 at 1.66
     - 565 at 1.66
     - 381 at 1.66
   * - virtual-ground side, 0.65 V to 2.65 V
     - 226 at 2.32
     - 366 at 1.98
     - 307 at 1.90
   * - series, middle node
     - 280 at 2.25
     - 455 at 2.00
     - 384 at 1.95
   * - DAC to VREFP
     - 325 at 2.85
     - 450 at 2.85
     - 339 at 2.85
   * - DAC to VREFN
     - 158 at 0.46
     - 260 at 0.46
     - 142 at 0.46
   * - DAC to VCM
     - 145 at 1.66
     - 305 at 1.66
     - 230 at 1.66

The virtual-ground gate conducts over the whole kicked range, which an NMOS
alone did not (design review row R5). In phase 2 the charge flows through the
DAC switch, the series gate and the virtual-ground gate, about 1.2 kOhm at
ss_hot, into Cs/4 = 2.5 pF. That pole, near 53 MHz, sits four times above the
loop's unity-gain frequency at ss_hot, 12.4 MHz in the signoff run of this
release. Larger switches moved the settling error little in trial runs of the
settle bench at ss_hot, so the OTA sets the settling time.

Results
-------

The signoff run of this release made every figure below, on the
cp_integrator schematic (``signoff run signoff/cp_integrator.toml``, where
each row's item ROW/schematic holds the schematic until the layout exists).
``trowelsize bench cp_integrator BENCH`` prints the same values, but it
refuses the settle and linearity runs at ff_cold (see Misses).

.. list-table:: Rows of the specification and of the project
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - settle.error_pct (settling)
     - <= 0.02
     - 0.0123
     - **0.0731**
     - 0.0136
     - 0.0012
   * - settle_limit.error_pct (limit_settling)
     - <= 0.02
     - 0.0121
     - **0.0808**
     - 0.0143
     - 0.0004
   * - settle.idd_ma (current)
     - <= 1.0
     - 0.688
     - 0.678
     - 0.679
     - 0.701
   * - settle.cm_error_mv
     - +-10
     - -0.32
     - 4.37
     - 0.74
     - -4.08
   * - settle.node_high_margin_v
     - >= 0
     - 0.092
     - 0.082
     - 0.049
     - 0.107
   * - settle.node_low_margin_v
     - >= 0
     - 0.054
     - 0.071
     - 0.028
     - 0.051
   * - settle.boost_high_margin_v
     - >= 0
     - 0.88
     - 0.76
     - 0.73
     - 1.02
   * - settle.boost_low_margin_v
     - >= 0
     - 0.28
     - 0.28
     - 0.28
     - 0.27
   * - startup.settled_us
     - <= 5
     - 2.14
     - 1.86
     - 2.05
     - 2.34
   * - startup.vcm_error_mv
     - +-25
     - 11.8
     - 13.2
     - 9.3
     - -13.4

.. list-table:: Other figures of the same run
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - settle.step_v
     - 0.4763
     - 0.4767
     - 0.4768
     - 0.4758
   * - settle.slew_ns
     - 30.6
     - 35.4
     - 32.0
     - 27.1
   * - settle.settle_ns
     - 95.7
     - 107.1
     - 94.8
     - 92.2
   * - settle.vg_peak_v
     - 0.702
     - 0.661
     - 0.707
     - 0.701
   * - settle.out_peak_v
     - 0.576
     - 0.543
     - 0.586
     - 0.572
   * - settle.boost_v
     - 2.64
     - 2.48
     - 2.50
     - 2.76
   * - settle.start_cm_mv
     - 7.1
     - 9.7
     - 5.6
     - 7.7
   * - startup.phase1_cm_mv
     - 9.4
     - 10.5
     - 6.9
     - 10.3
   * - linearity.gain_error_pct
     - -0.216
     - -0.221
     - -0.205
     - -0.236
   * - linearity.dac_gain_error_pct
     - -1.37
     - -1.20
     - -1.17
     - -1.55
   * - linearity.hd3_db
     - -99.3
     - -85.8
     - -106.2
     - -105.1

The step is 0.7 % to 0.9 % short of the ideal 0.48 V at every corner. Most of
that is the DAC gain, which is low by 1.2 % to 1.6 %, while the input gain is
low by about 0.2 %. The linearity bench and Second simulations, section
Realised gain of the integrator, trace both to the middle node's capacitance.
These gains are for the schematic cap_array. The drawn array's wiring
capacitance on the middle-node plates lowers both.
The highest ordinary node is a Cs1 bottom plate or PHI1DL and the lowest BHN,
BHP or NDP_S, a NAND's inner node, as each corner's ``post.log`` prints.

The measured integration starts 0.8 mV to 2.7 mV from the common mode that
the startup run, which has no servo, reaches at the same point of the period
(settle.start_cm_mv against startup.phase1_cm_mv). The settle and linearity
benches therefore start from the state that the block's own CMFB holds, to
within those few mV (second-review case 5.2).

Second simulations
------------------

``scripts/second_integrator.py`` checks each kind of figure at tt by a second
route, and the document Second simulations gives the details.

.. list-table::
   :header-rows: 1

   * - Figure
     - First number
     - Second number
     - Tolerance
   * - settle_ns, to 0.02 %
     - 95.7 ns, the settle bench
     - 98.1 ns, one pole at the ac bench's 16.1 MHz loop crossing, with
       slewing above the slope the settle run shows
     - 30 %
   * - idd_ma
     - 0.688 mA, the settle bench
     - 0.637 mA, the bias currents of ota_fd's branches from VDD and IBIAS
     - 10 %
   * - gain_error_pct, dac_gain_error_pct
     - the linearity bench
     - the charge pump worked by hand with the middle node's capacitance
     - 0.1 %
   * - error_pct of the ratio row
     - the ratio bench on the extracted array
     - the sum of the extracted MIM and wiring capacitance
     - 0.01 %

``scripts/second_integrator.py`` printed every figure of this table at tt in
this release, and all four comparisons passed. The supply current runs 8.0 %
above the OTA's bias. The clock inverters, the DAC logic, the boost
capacitors' recharge and the class-AB stage's extra current while it slews
make up the difference.

Misses
------

* The settling row is unmet at ss_hot, 0.0731 % against 0.02 %, and so is
  the project's limit_settling row, 0.0808 % (signoff run of this release).
  Both are met at tt, ss_cold and ff_cold. This holds on the schematic
  cap_array. With the extracted cap_array in its place the settling row
  fails at tt as well. It also fails at ff, 125 C, at 3.0 V and at 3.6 V.
  The OTA's loop crosses at 12.4 MHz at ss_hot, below the 18.2 MHz that the
  budget's settling need asks for (``trowelsize budget`` of this release),
  and with Ci2 of 25 pF the largest packet moves the output 20 % further
  than it did at 30 pF. The optimiser of the next issue resizes ota_fd, and
  both rows stand in ``signoff/pending`` until then.
* Every other row is met on the schematic only. cp_integrator has no layout,
  so every row it serves stands in ``signoff/pending`` until the layout and
  its extraction exist.
* At ff_cold the operating points of the settle bench and of all eleven
  linearity runs converge only through ngspice's transient fallback, after
  source stepping and gmin stepping fail. The signoff run of this release
  keeps those runs and notes that a node may float or be unsettled, while
  ``trowelsize bench`` refuses them. The ff_cold figures above therefore rest
  on an operating point that ngspice found only by that route. In the settle
  run of this release that point is the state that gmin stepping reached in
  the previous release's settle run at ff_cold (fold node 3.251 V, GPP
  2.686 V, CMFB 0.878 V), and the fold node stays there through the run. A
  direct ``op`` of the same deck with a 1 ns transient found a second state
  with the fold node at 2.952 V, which no run here settles into. Why the two
  states exist, and whether MP1 keeps its saturation margin at ff_cold in
  the integrator, was not studied further.
* HD3 at ss_hot is -85.8 dB against -99 dB to -106 dB at the other corners.
  It beats the -80 dB to -69 dB of a transmission gate at the Cs2 input
  (design review row R1), but the linearity bench's accuracy study traces it to
  the incomplete settling at ss_hot.
* The node-range margins are thin. The highest node keeps 49 mV at ss_cold
  (the Cs1 bottom plates, at 3.25 V), and the lowest 28 mV at ss_cold (BHN,
  the gate of BPASS, which the falling gate couples down).
* The boosted nodes BT and BG are held to their rise above the input, not to
  VDD + 0.3 V, since a bootstrapped switch lifts them there by design.
* The architecture asks that the OTA's input pair stay in saturation through
  the DAC edge's kick. No bench checks that yet.
* The OTA's input common mode, the virtual grounds' mean, has no loop and
  drifts after power-up (the startup bench). No row holds it.
* DP = DN = 1 shorts VREFP to VREFN through the DAC switches. The cell relies
  on the quantizer never giving both.
* The DAC gain is low by 1.17 % to 1.55 %, beyond the 0.2 % to 1 % that the
  architecture expects from the middle node. Most of the middle node's 150 fF
  is the series gate's channel, and the input gain, which only the Cs2 top
  plate's 26 fF lowers, is low by about 0.2 %. These gains are for the
  schematic cap_array. The drawn array's wiring capacitance on the
  middle-node plates lowers both. The modulator bench must take both gains,
  not one.
* Against the charge pump worked by hand, the gains leave 0.037 % and
  0.038 % that no element of the circuit accounts for yet, inside the check's
  0.1 %.
