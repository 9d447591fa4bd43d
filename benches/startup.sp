* startup: cp_integrator from VDD = 0, supply ramped in 1 us with the clocks running, no servo
* Figures: ramp_us period_ns settled_us vcm_error_mv end_cm_v end_cmfb_v end_vcmref_v end_vg_v phase1_cm_mv
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/cp_integrator.spice
.param vdd=3.3 load=3.3p

* Clock plan: phase 1 from 0 and phase 2 from thalf, 3 ns gaps, PHI1D and PHI2D 1 ns late
.param tper=195.3125n thalf=97.65625n tedge=0.5n
.param ramp=1u periods=40 tstop={periods*tper}

* Supply, references, inputs and bias, all ramped from 0 with the supply. A level that
* stood at its final value while VDD is 0 would forward-bias the PMOS wells on its pin.
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm 0 pwl(0 0 {ramp} 1.65)
vrefp vrefp 0 pwl(0 0 {ramp} 2.85)
vrefn vrefn 0 pwl(0 0 {ramp} 0.45)
ibias vdd ibias pwl(0 0 {ramp} 10u)

* Zero input and DAC level 0. Outside the modulator's loop the integrator has no DC
* feedback for the difference, so any other input or level drives the outputs apart.
vinp vinp 0 pwl(0 0 {ramp} 1.65)
vinn vinn 0 pwl(0 0 {ramp} 1.65)
vdp dp 0 0
vdn dn 0 0

* Clocks, free-running from t = 0 with PHI1 high, each a unit pulse scaled by the supply
vphi1r phi1r 0 pulse(1 0 {thalf-4n-tedge/2} {tedge} {tedge} {thalf+4n-tedge} {tper})
vphi1dr phi1dr 0 pulse(0 1 {1n-tedge/2} {tedge} {tedge} {thalf-4n-tedge} {tper})
vphi2r phi2r 0 pulse(0 1 {thalf-tedge/2} {tedge} {tedge} {thalf-4n-tedge} {tper})
vphi2dr phi2dr 0 pulse(0 1 {thalf+1n-tedge/2} {tedge} {tedge} {thalf-4n-tedge} {tper})
bphi1 phi1 0 v=v(vdd)*v(phi1r)
bphi1d phi1d 0 v=v(vdd)*v(phi1dr)
bphi2 phi2 0 v=v(vdd)*v(phi2r)
bphi2d phi2d 0 v=v(vdd)*v(phi2dr)

xdut voutp voutn vinp vinn vrefp vrefn vcm ibias phi1 phi2 phi1d phi2d dp dn vdd 0 cp_integrator
cloadp voutp 0 {load}
cloadn voutn 0 {load}

* Windows for benches/measure.py, which reads them from the log
.csparam ramp_time={ramp} clock_period={tper}

.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
option sparse rshunt=1e12 abstol=1e-14 reltol=1e-4

* Keep the nodes that the post script and a designer read
save v(vdd) v(vcm) v(voutp) v(voutn) v(phi1) v(phi2) i(vdd)
save v(xdut.vgp) v(xdut.vgn) v(xdut.xota.cmfb) v(xdut.xota.vcmref) v(xdut.xota.vbpc)
save v(ibias) v(xdut.xota.vbp1) v(xdut.xota.vbp2) v(xdut.xota.vbn2) v(xdut.xota.tail)
save v(xdut.xota.foldp) v(xdut.xota.foldn) v(xdut.xota.gpp) v(xdut.xota.gpn) v(xdut.xota.gnp) v(xdut.xota.gnn)

* Transient from the unpowered state
run
write startup.raw
let ramp_us = ramp_time*1e6
let period_ns = clock_period*1e9
echo "ramp_us = $&ramp_us"
echo "period_ns = $&period_ns"
.endc
.end
