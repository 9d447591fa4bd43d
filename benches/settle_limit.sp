* settle_limit: cp_integrator step response to the largest reversing packet from the first state's limit, phase 2 then held
* Figures: cm_error_mv dm_error_mv state_v integrate_ns period_ns start_cm_mv start_dm_mv step_v error_pct slew_ns settle_ns vg_peak_v out_start_v out_peak_v boost_v node_high_margin_v node_low_margin_v boost_high_margin_v boost_low_margin_v
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/cp_integrator.spice
.param vdd=3.3 load=3.3p

* First state's limit, VOUTP - VOUTN: first_swing_v of the [budget] table of
* designs/cp_integrator.toml, which trowelsize budget writes (doc/budget.rst). Copy it here
* when the budget is rerun; tests/test_benches.py fails while the two differ.
.param state_v=1.35

* Clock plan of the settle bench: phase 1 from 0 and phase 2 from thalf, 3 ns gaps, PHI1D and
* PHI2D 1 ns late. The first phase 2 moves the packet, and from 50 ns into it phase 2 is held.
.param tper=195.3125n thalf=97.65625n tedge=0.5n
.param thold={thalf+50n} tstop={thalf+600n}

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

* The largest reversing packet, one of it: input at -0 dBFS with the DAC at +1 (DP), held
* through the run. Its settled step is about -0.4 V, back toward zero from the state's
* +state_v, so the wrong-way jump at the DAC edge drives the outputs further apart. The other
* sign, +0 dBFS with DN as in the settle bench, steps outward by +0.4 V from this state, and
* its jump points inward (doc/benches.rst, Settle bench at the state's limit).
vinp vinp 0 1.05
vinn vinn 0 2.25
vdp dp 0 {vdd}
vdn dn 0 0

xdut voutp voutn vinp vinn vrefp vrefn vcm ibias phi1 phi2 phi1d phi2d dp dn vdd 0 cp_integrator
cloadp voutp 0 {load}
cloadn voutn 0 {load}

* DC servos, bench only (design review row R3), as in the settle bench. They hold the
* operating point and switch off at the first time step, so the transient runs on the cell's
* own loops from that state.
* Virtual grounds: at VCM. CM: the SC CMFB's own steady-state relation, gain 1 (second
* review, case 5.2). DM: output difference at state_v as a current into the first-stage
* outputs, so Ci2 starts charged to the state.
bvgp 0 xdut.vgp i=(time > 0 ? 0 : 1e-3*(v(vcm)-v(xdut.vgp)))
bvgn 0 xdut.vgn i=(time > 0 ? 0 : 1e-3*(v(vcm)-v(xdut.vgn)))
bcm 0 xdut.xota.cmfb i=(time > 0 ? 0 : 1e-3*(v(xdut.xota.vcmref)+(v(voutp)+v(voutn))/2-v(vcm)-v(xdut.xota.cmfb)))
bdmp 0 xdut.xota.gpp i=(time > 0 ? 0 : 1e-4*(v(voutp)-v(voutn)-{state_v}))
bdmn 0 xdut.xota.gpn i=(time > 0 ? 0 : -1e-4*(v(voutp)-v(voutn)-{state_v}))

* Windows and the state for benches/measure.py, which reads them from the log
.csparam integrate_start={thalf} clock_period={tper} state={state_v}

* Plates that PHI1D drives, at the input level while the operating point is found
.ic v(xdut.cs1p_bot)=1.05 v(xdut.cs2p_top)=1.05 v(xdut.cs1n_bot)=2.25 v(xdut.cs2n_top)=2.25

.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1
option sparse rshunt=1e12 abstol=1e-14 reltol=1e-4

* Transient from the servo-held operating point
run
let cm_error = 1000*((v(voutp)[0]+v(voutn)[0])/2-v(vcm)[0])
let dm_error = 1000*(v(voutp)[0]-v(voutn)[0]-state)
echo "cm_error_mv = $&cm_error"
echo "dm_error_mv = $&dm_error"
echo "state_v = $&state"
let integrate_ns = integrate_start*1e9
let period_ns = clock_period*1e9
echo "integrate_ns = $&integrate_ns"
echo "period_ns = $&period_ns"
write settle_limit.raw
.endc
.end
