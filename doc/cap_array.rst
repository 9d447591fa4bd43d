Capacitor array
===============

The cell ``cap_array`` holds the integrator's six capacitor groups on one grid
of cap_cmim units, with a full ring of dummy units on VCM. You build it with
``make layout``, which writes ``build/gds/cap_array.gds`` and prints the floor
plan below. Every count comes from ``designs/cp_integrator.toml``, so a new
design point rebuilds the array without a code change.

Floor plan
----------

Each active column is split into two half-columns of one group each. The
upper half of column c holds ``upper_halves[c]`` of the design point, and the
lower half holds the group of upper half (columns - 1 - c). Every group is then point
symmetric about the array centre, and its centroid falls on the centre in
both directions. Within a half-column the units' bottom plates are merged
into one Metal5 strip and their top plates into one TopMetal1 strip, so no
wire crosses another group's unit.

.. code-block:: text

   VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM
   VCM  CI2P CI2P CI2P CS1P CS2P CI2P CI2P CI2N CI2N CS2N CS1N CI2N CI2N CI2N VCM
   VCM  CI2P CI2P CI2P CS1P CS2P CI2P CI2P CI2N CI2N CS2N CS1N CI2N CI2N CI2N VCM
   VCM  CI2P CI2P CI2P CS1P CS2P CI2P CI2P CI2N CI2N CS2N CS1N CI2N CI2N CI2N VCM
   VCM  CI2P CI2P CI2P CS1P CS2P CI2P CI2P CI2N CI2N CS2N CS1N CI2N CI2N CI2N VCM
   VCM  CI2P CI2P CI2P CS1P CS2P CI2P CI2P CI2N CI2N CS2N CS1N CI2N CI2N CI2N VCM
   VCM  CI2N CI2N CI2N CS1N CS2N CI2N CI2N CI2P CI2P CS2P CS1P CI2P CI2P CI2P VCM
   VCM  CI2N CI2N CI2N CS1N CS2N CI2N CI2N CI2P CI2P CS2P CS1P CI2P CI2P CI2P VCM
   VCM  CI2N CI2N CI2N CS1N CS2N CI2N CI2N CI2P CI2P CS2P CS1P CI2P CI2P CI2P VCM
   VCM  CI2N CI2N CI2N CS1N CS2N CI2N CI2N CI2P CI2P CS2P CS1P CI2P CI2P CI2P VCM
   VCM  CI2N CI2N CI2N CS1N CS2N CI2N CI2N CI2P CI2P CS2P CS1P CI2P CI2P CI2P VCM
   VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM  VCM

The generator reads the rule values from the kit's rule table. These figures
are the ones ``make layout`` prints for the present design point.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Item
     - Value
     - Set by
   * - Unit
     - 18.26 um MIM, 0.5 pF
     - design point, 19.46 um Metal5 plate from the PCell
   * - Pitch across
     - 22.56 um
     - one TopMetal1 exit per channel, TM1.a + 2 TM1.b less the PCell's
       TopMetal1 inset
   * - Pitch down
     - 20.06 um
     - M5.f between the Metal5 plates of two half-columns
   * - Grid
     - 16 x 12 units, 14 x 10 active
     - design point, one dummy ring
   * - Array outline
     - 357.86 x 240.12 um, 85,929 um2
     - the unit Metal5 plates
   * - Cell
     - 377.90 x 284.00 um, 107,324 um2
     - collectors, shields and joiners included

Exits and collectors
--------------------

Each half-column leaves through the channel to the right of its column,
between two dummy units, as a TopMetal1 wire over a Metal5 wire. Outside the
ring, bottom plates are collected on Metal3 tracks next to the array and top
plates on Metal4 tracks farther out. Each net is collected above and below the
array, and joiners at the sides tie the two together: Metal3 on the left for
the top plates, Metal4 on the right for the bottom plates. Every pin label
sits on its joiner.

In the integrator the top plates of Cs1 and Cs2 become the middle node, the
top plate of Ci2 the virtual ground, and the bottom plate of Ci2 the OTA
output. Thin VCM shield tracks run between any two neighbouring tracks that
become different nodes, and they stand twice the usual space from the
middle-node and virtual-ground tracks and from the Cs2 bottom plate, which is
on the virtual ground in phase 2. Only the Cs1 and Cs2 top plates of one side
run side by side without a shield. The lower side repeats the upper order
with P and N exchanged, so the two sides of each pair see the same
neighbours.

Coupling
--------

The figures below come from the extracted netlist of ``signoff run
signoff/cp_integrator.toml`` (``build/signoff/cp_integrator/netlists/cap_array.spice``),
summed over the wiring capacitors between each pair of nets. The first column
is the 8 x 8 array of the first release. The second is the 14 x 10 array of
this design point, from the signoff run of this release.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Nets (P side, N is the same within 0.1 fF)
     - 8 x 8
     - 14 x 10
   * - Middle node to virtual ground
     - 10.3 fF
     - 13.3 fF
   * - Cs1 bottom to Ci2 bottom (output)
     - 3.8 fF
     - 4.7 fF
   * - Cs1 bottom to Cs2 bottom
     - 3.4 fF
     - 4.1 fF
   * - Middle node P to middle node N
     - 4.6 fF
     - 4.6 fF
   * - Virtual ground to output
     - 39.3 fF
     - 121.1 fF

The virtual ground to output figure is the edge capacitance of Ci2 itself,
about 2.4 fF a unit, which no routing change moves. In the 14 x 10 array the
middle node carries 250 fF to all other nets, the virtual ground 273 fF and
the output 482 fF, each without the Ci2 edge capacitance, and most of it to
the VCM shields and the substrate.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Pin
     - Metal
     - Net
   * - CS1P_TOP ... CI2N_TOP
     - Metal3
     - top plate of each group, on the left joiners
   * - CS1P_BOT ... CI2N_BOT
     - Metal4
     - bottom plate of each group, on the right joiners
   * - VCM
     - Metal4
     - both plates of every dummy unit, and the shields
