* ratio: cap_array capacitance between the plate nets of each group, and the Cs/Ci2 ratio error
* Figures: cs1p_ff cs1n_ff cs2p_ff cs2n_ff ci2p_ff ci2n_ff error_p_pct error_n_pct error_pct
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/cap_array.spice
.param vdd=3.3

* The row is the ratio of the capacitors between the labelled plate nets, as the specification
* names it, not the realised gain of one integration, which belongs to the linearity bench.

* Unit counts of the design point (tests/test_ratio_bench.py compares them with the design):
* design ratio (CS1P + CS2P)/(2 CI2P), which the design gives as a1 = 1/6
.param cs1_units=10 cs2_units=10 ci2_units=50
.param design_ratio={(cs1_units+cs2_units)/(2*ci2_units)}
.csparam design_ratio={design_ratio}

* Plate nets, each held by its own source at 0 V and AC 0
vtop_cs1p cs1p_top 0 dc 0 ac 0
vbot_cs1p cs1p_bot 0 dc 0 ac 0
vtop_cs1n cs1n_top 0 dc 0 ac 0
vbot_cs1n cs1n_bot 0 dc 0 ac 0
vtop_cs2p cs2p_top 0 dc 0 ac 0
vbot_cs2p cs2p_bot 0 dc 0 ac 0
vtop_cs2n cs2n_top 0 dc 0 ac 0
vbot_cs2n cs2n_bot 0 dc 0 ac 0
vtop_ci2p ci2p_top 0 dc 0 ac 0
vbot_ci2p ci2p_bot 0 dc 0 ac 0
vtop_ci2n ci2n_top 0 dc 0 ac 0
vbot_ci2n ci2n_bot 0 dc 0 ac 0
vvcm vcm 0 dc 0 ac 0
xdut cs1p_top cs1p_bot cs1n_top cs1n_bot cs2p_top cs2p_bot cs2n_top cs2n_bot ci2p_top ci2p_bot ci2n_top ci2n_bot vcm cap_array

.control
set num_threads=1

* Keep the six capacitances in the constant plot, which every analysis can reach
let capacitance = vector(6)
set index = 0

* Drive one group's top plate at a time and read the current into its held bottom plate.
* With every other net at AC ground, only the capacitance between the two plate nets
* carries current into that source. The driving source also carries the top net's
* capacitance to shields, dummies, substrate and other groups, so it is never read.
* By reciprocity, driving the bottom plate and reading the top gives the same C, so the
* choice of plate changes no figure. At 1 kHz the kit's 55 mOhm plate resistance moves C
* by less than 1e-12.
foreach group cs1p cs1n cs2p cs2n ci2p ci2n
  alter vtop_$group acmag=1
  ac lin 1 1k 1k
  let capacitance[$index] = 1e15*imag(i(vbot_$group))/(2*pi*real(frequency))
  alter vtop_$group acmag=0
  let next = $index + 1
  set index = "$&next"
end

* Print each group's capacitance in fF
let cs1p_ff = capacitance[0]
let cs1n_ff = capacitance[1]
let cs2p_ff = capacitance[2]
let cs2n_ff = capacitance[3]
let ci2p_ff = capacitance[4]
let ci2n_ff = capacitance[5]
echo "cs1p_ff = $&cs1p_ff"
echo "cs1n_ff = $&cs1n_ff"
echo "cs2p_ff = $&cs2p_ff"
echo "cs2n_ff = $&cs2n_ff"
echo "ci2p_ff = $&ci2p_ff"
echo "ci2n_ff = $&ci2n_ff"

* Compare each side's ratio with the design ratio
let error_p = ((cs1p_ff+cs2p_ff)/(2*ci2p_ff)/design_ratio-1)*100
let error_n = ((cs1n_ff+cs2n_ff)/(2*ci2n_ff)/design_ratio-1)*100
echo "error_p_pct = $&error_p"
echo "error_n_pct = $&error_n"

* Keep the side of larger magnitude, with its sign
let p_worse = abs(error_p) ge abs(error_n)
let error = p_worse*error_p+(1-p_worse)*error_n
echo "error_pct = $&error"
.endc
.end
