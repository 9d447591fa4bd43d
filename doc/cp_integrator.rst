Charge-pump integrator
======================

cp_integrator is the first integrator of the third-order CRFB modulator. It
samples the differential input on two capacitors a side in phase 1 and lays
them in series between the DAC level and the virtual ground in phase 2, so the
sampled voltage is doubled and integrated onto Ci2. Every size lives in the
``[integrator]`` tables of ``designs/cp_integrator.toml``, and
``templates/cp_integrator.spice.j2`` renders ``cells/cp_integrator.spice``
from them when you run ``make netlist``. The cell instantiates the laid-out
``cap_array`` and the amplifier ``ota_fd``, so the capacitors and the OTA that
are simulated are the ones that are drawn or signed off on their own.

The circuit
-----------

Each side has Cs1 and Cs2 of 10 units each (5 pF) and Ci2 of 60 units
(30 pF), so a1 = Cs/Ci = 1/6. The charge that one side delivers in phase 2 is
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
