* swing_range: ota_fd open-loop DC transfer without the DM servo, for the swing bench's 6 dB points
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../cells/ota_fd.spice
.param vdd=3.3 load=3.3p

* Supplies, bias and static clocks: PHI2 high, the integration phase
vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 10u
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
xdut voutp voutn inp inn vcm ibias phi1 phi2 vdd 0 ota_fd
cloadp voutp 0 {load}
cloadn voutn 0 {load}

* Open loop with no DM servo: VDIFF splits about VCM onto the inputs
vdiff diff 0 dc 0
einp inp vcm diff 0 0.5
einn inn vcm diff 0 -0.5

* CM servo of the swing bench, gain 1, clamped at 0.3 V
ecm servo 0 value={v(xdut.vcmref)+max(-0.3,min(0.3,(v(voutp)+v(voutn))/2-v(vcm)))}
lcm servo xdut.cmfb 1G

* Start Newton from balanced outputs, as in the swing deck
.nodeset v(voutp)=1.65 v(voutn)=1.65 v(xdut.gpp)={vdd-0.95} v(xdut.gpn)={vdd-0.95} v(xdut.gnp)=0.93 v(xdut.gnn)=0.93

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
option sparse

* Tighten the solve, since the gain comes from differences of millivolt steps
option reltol=1e-6 vntol=1e-12 abstol=1e-15

* Sweep each side outward from the centre, where the .nodeset holds.
* scripts/swing_range_check.py sets both sweeps, coarse and then fine about the offset.
dc vdiff 0 20u 0.1u
wrdata upper.txt v(voutp) v(voutn)
dc vdiff 0 -20u -0.1u
wrdata lower.txt v(voutp) v(voutn)
.endc
.end
