* middle_node: cp_integrator middle-node capacitance to AC ground in phase 2 and after phase 1
* Figures: vcm_v cs1p_ff cs2p_ff cs1n_ff cs2n_ff mid_p_ff mid_n_ff top1_p_ff top1_n_ff top2_p_ff top2_n_ff
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../cells/cp_integrator.spice
.param vdd=3.3 load=3.3p vcm=1.65
.csparam common_mode={vcm}

* Supplies, references, bias, input at VCM and DAC level 0
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp vrefp 0 {vcm+1.2}
vrefn vrefn 0 {vcm-1.2}
ibias vdd ibias 10u
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}
vdp dp 0 0
vdn dn 0 0

* Static clocks, phase 2 to start with; the control block lowers PHI2 and PHI2D for the moment
* after phase 1, when every switch is open
vphi1 phi1 0 0
vphi1d phi1d 0 0
vphi2 phi2 0 {vdd}
vphi2d phi2d 0 {vdd}

xdut voutp voutn vinp vinn vrefp vrefn vcm ibias phi1 phi2 phi1d phi2d dp dn vdd 0 cp_integrator
cloadp voutp 0 {load}
cloadn voutn 0 {load}

* DC servos of the linearity bench, which only give the OTA an operating point here: the
* OTA reaches the middle nodes through no element
bvgp 0 xdut.vgp i=1e-3*(v(vcm)-v(xdut.vgp))
bvgn 0 xdut.vgn i=1e-3*(v(vcm)-v(xdut.vgn))
bcm 0 xdut.xota.cmfb i=1e-3*(v(xdut.xota.vcmref)+(v(voutp)+v(voutn))/2-v(vcm)-v(xdut.xota.cmfb))
bdmp 0 xdut.xota.gpp i=1e-4*(v(voutp)-v(voutn))
bdmn 0 xdut.xota.gpn i=-1e-4*(v(voutp)-v(voutn))

* Every plate of Cs1 and Cs2 held at VCM by its own source, where the middle node sits at
* DAC level 0 and zero input. A source's current holds all that joins its plate to the others.
vt1p xdut.cs1p_top 0 dc {vcm} ac 0
vt2p xdut.cs2p_top 0 dc {vcm} ac 0
vb1p xdut.cs1p_bot 0 dc {vcm} ac 0
vb2p xdut.cs2p_bot 0 dc {vcm} ac 0
vt1n xdut.cs1n_top 0 dc {vcm} ac 0
vt2n xdut.cs2n_top 0 dc {vcm} ac 0
vb1n xdut.cs1n_bot 0 dc {vcm} ac 0
vb2n xdut.cs2n_bot 0 dc {vcm} ac 0

.control
set num_threads=1

* Keep ngspice's own abstol: with 1e-14 every operating point here fails gmin and source
* stepping and ends in a transient op, which the runner refuses
option sparse rshunt=1e12 reltol=1e-4

* Keep the sweep's levels and counter in the constant plot, which every analysis can reach
let levels = common_mode-0.6+0.05*vector(25)
let step = 0
echo "vcm_v = $&common_mode"

* Phase 2: both top plates are one node through the series switch, so drive them together.
* The bottom plates' sources carry Cs1 and Cs2, and the rest is C_mid.
foreach side p n
  alter vt1{$side} acmag=1
  alter vt2{$side} acmag=1
  ac lin 1 1k 1k
  let omega = 2*pi*real(frequency)
  let cs1 = 1e15*imag(i(vb1{$side}))/omega
  let cs2 = 1e15*imag(i(vb2{$side}))/omega
  let mid = -1e15*imag(i(vt1{$side})+i(vt2{$side}))/omega-cs1-cs2
  echo "cs1{$side}_ff = $&cs1"
  echo "cs2{$side}_ff = $&cs2"
  echo "mid_{$side}_ff = $&mid"

  * Sweep the middle node over the swing that the DAC levels give it, VCM +- 0.6 V, as
  * table lines that scripts/second_integrator.py reads
  let step = 0
  while step < length(levels)
    let level = levels[step]
    alter vt1{$side} dc=$&level
    alter vt2{$side} dc=$&level
    ac lin 1 1k 1k

    * Read the level again, since the analysis opened a new plot
    let omega = 2*pi*real(frequency)
    let level = levels[step]
    let mid = -1e15*imag(i(vt1{$side})+i(vt2{$side})+i(vb1{$side})+i(vb2{$side}))/omega
    echo "middle $side $&level V $&mid fF"
    let step = step+1
  end
  alter vt1{$side} dc=$&common_mode
  alter vt2{$side} dc=$&common_mode
  alter vt1{$side} acmag=0
  alter vt2{$side} acmag=0
end

* After phase 1: each top plate alone, every switch open. Cs1 and Cs2 enter the formula on
* their own, and a capacitance between the two top plates adds nothing to the middle node's
* charge, so the currents into both are left out.
alter vphi2 dc=0
alter vphi2d dc=0
foreach side p n
  alter vt1{$side} acmag=1
  ac lin 1 1k 1k
  let omega = 2*pi*real(frequency)
  let top1 = -1e15*imag(i(vt1{$side})+i(vt2{$side})+i(vb1{$side}))/omega
  echo "top1_{$side}_ff = $&top1"
  alter vt1{$side} acmag=0
  alter vt2{$side} acmag=1
  ac lin 1 1k 1k
  let omega = 2*pi*real(frequency)
  let top2 = -1e15*imag(i(vt2{$side})+i(vt1{$side})+i(vb2{$side}))/omega
  echo "top2_{$side}_ff = $&top2"
  alter vt2{$side} acmag=0
end
.endc
.end
