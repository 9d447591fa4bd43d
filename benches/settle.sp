* settle: cp_integrator step response to the largest charge packet, phase 2 then held
* Figures: cm_error_mv dm_error_mv integrate_ns period_ns start_cm_mv step_v error_pct slew_ns settle_ns idd_ma vg_peak_v out_peak_v boost_v node_high_margin_v node_low_margin_v boost_high_margin_v boost_low_margin_v
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/cp_integrator.spice
.param vdd=3.3 load=3.3p

* Clock plan: phase 1 from 0 and phase 2 from thalf, 3 ns gaps, PHI1D and PHI2D 1 ns late
.param tper=195.3125n thalf=97.65625n tedge=0.5n
.param periods=4 thold={periods*tper+thalf+50n} tstop={periods*tper+thalf+600n}

* Supplies, references and bias
vdd vdd 0 {vdd}
vcm vcm 0 1.65
vrefp vrefp 0 2.85
vrefn vrefn 0 0.45
ibias vdd ibias 10u

* Clocks, free-running from the start of phase 1, PHI1 already high at t = 0 so that the
* operating point has no plate left floating. From thold on, phase 2 is held.
vphi1r phi1r 0 pulse({vdd} 0 {thalf-4n-tedge/2} {tedge} {tedge} {thalf+4n-tedge} {tper})
vphi1dr phi1dr 0 pulse(0 {vdd} {1n-tedge/2} {tedge} {tedge} {thalf-4n-tedge} {tper})
vphi2r phi2r 0 pulse(0 {vdd} {thalf-tedge/2} {tedge} {tedge} {thalf-4n-tedge} {tper})
vphi2dr phi2dr 0 pulse(0 {vdd} {thalf+1n-tedge/2} {tedge} {tedge} {thalf-4n-tedge} {tper})
bphi1 phi1 0 v=time < {thold} ? v(phi1r) : 0
bphi1d phi1d 0 v=time < {thold} ? v(phi1dr) : 0
bphi2 phi2 0 v=time < {thold} ? v(phi2r) : {vdd}
bphi2d phi2d 0 v=time < {thold} ? v(phi2dr) : {vdd}

* Input at +-0 dBFS and DAC at -+1 in turn, so every period moves the largest packet. The
* input changes in phase 2 and the decision in phase 1; the last period is +0 dBFS with DN.
vinp vinp 0 pulse(2.25 1.05 {thalf+50n} 1n 1n {tper-1n} {2*tper})
vinn vinn 0 pulse(1.05 2.25 {thalf+50n} 1n 1n {tper-1n} {2*tper})
vdnr dnr 0 pulse({vdd} 0 {tper+50n} 1n 1n {tper-1n} {2*tper})
vdpr dpr 0 pulse(0 {vdd} {tper+50n} 1n 1n {tper-1n} {2*tper})
bdn dn 0 v=time < {thold} ? v(dnr) : {vdd}
bdp dp 0 v=time < {thold} ? v(dpr) : 0

xdut voutp voutn vinp vinn vrefp vrefn vcm ibias phi1 phi2 phi1d phi2d dp dn vdd 0 cp_integrator
cloadp voutp 0 {load}
cloadn voutn 0 {load}

* DC servos, bench only (design review row R3). They hold the operating point and switch
* off at the first time step, so the transient runs on the cell's own loops from that state.
* A 1 GH inductor or 1e9 F would freeze them as well, but sets the solver's matrix entries
* to L/dt, about 1e24, and the first steps then fail at the slow corners.
* Virtual grounds: at VCM. CM: the SC CMFB's own steady-state relation, gain 1 (second
* review, case 5.2). DM: output difference as a current into the first-stage outputs.
bvgp 0 xdut.vgp i=(time > 0 ? 0 : 1e-3*(v(vcm)-v(xdut.vgp)))
bvgn 0 xdut.vgn i=(time > 0 ? 0 : 1e-3*(v(vcm)-v(xdut.vgn)))
bcm 0 xdut.xota.cmfb i=(time > 0 ? 0 : 1e-3*(v(xdut.xota.vcmref)+(v(voutp)+v(voutn))/2-v(vcm)-v(xdut.xota.cmfb)))
bdmp 0 xdut.xota.gpp i=(time > 0 ? 0 : 1e-4*(v(voutp)-v(voutn)))
bdmn 0 xdut.xota.gpn i=(time > 0 ? 0 : -1e-4*(v(voutp)-v(voutn)))

* Windows for benches/measure.py, which reads them from the log
.csparam integrate_start={periods*tper+thalf} clock_period={tper}

* Plates that PHI1D drives, at their first input level while the operating point is found
.ic v(xdut.cs1p_bot)=2.25 v(xdut.cs2p_top)=2.25 v(xdut.cs1n_bot)=1.05 v(xdut.cs2n_top)=1.05

.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
option sparse rshunt=1e12 abstol=1e-14 reltol=1e-4

* Transient from the servo-held operating point
run
let cm_error = 1000*((v(voutp)[0]+v(voutn)[0])/2-v(vcm)[0])
let dm_error = 1000*(v(voutp)[0]-v(voutn)[0])
echo "cm_error_mv = $&cm_error"
echo "dm_error_mv = $&dm_error"
let integrate_ns = integrate_start*1e9
let period_ns = clock_period*1e9
echo "integrate_ns = $&integrate_ns"
echo "period_ns = $&period_ns"
write settle.raw
.endc
.end
