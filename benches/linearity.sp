* linearity: cp_integrator charge per cycle over the differential input at DAC level 0, then at DAC +1 and -1
* Figures: cm_error_mv dm_error_mv runs period_ns read_ns vref_v cs1_units cs2_units ci2_units gain_error_pct dac_gain_error_pct hd3_db offset_uv dac_plus_step_v dac_minus_step_v fit_residual_uv
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/cp_integrator.spice
.param vdd=3.3 load=3.3p

* Unit counts of the design point (tests/test_linearity_bench.py compares them with the design):
* design ratio a1 = (CS1P + CS2P)/(2 CI2P), 1/5 in this release
.param cs1_units=10 cs2_units=10 ci2_units=50

* Clock plan: phase 1 from 0 and phase 2 from thalf, 3 ns gaps, PHI1D and PHI2D 1 ns late.
* The outputs are read at tread into each period, late in phase 1, when every switch of
* phase 2 has been open for 90 ns.
.param tper=195.3125n thalf=97.65625n tedge=0.5n
.param tread={thalf-6n} tstop={2*tper+tread+2n}

* Reference and the level of each run, which the control loop sets
.param vcm=1.65 vref=1.2
.param vdiff=0 dac=0

* Supplies, references and bias
vdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vrefp vrefp 0 {vcm+vref}
vrefn vrefn 0 {vcm-vref}
ibias vdd ibias 10u

* Clocks, free-running from the start of phase 1, PHI1 already high at t = 0 so that the
* operating point has no plate left floating
vphi1 phi1 0 pulse({vdd} 0 {thalf-4n-tedge/2} {tedge} {tedge} {thalf+4n-tedge} {tper})
vphi1d phi1d 0 pulse(0 {vdd} {1n-tedge/2} {tedge} {tedge} {thalf-4n-tedge} {tper})
vphi2 phi2 0 pulse(0 {vdd} {thalf-tedge/2} {tedge} {tedge} {thalf-4n-tedge} {tper})
vphi2d phi2d 0 pulse(0 {vdd} {thalf+1n-tedge/2} {tedge} {tedge} {thalf-4n-tedge} {tper})

* Input and decision, held through each run
vinp vinp 0 {vcm+vdiff/2}
vinn vinn 0 {vcm-vdiff/2}
vdp dp 0 {dac > 0 ? vdd : 0}
vdn dn 0 {dac < 0 ? vdd : 0}

xdut voutp voutn vinp vinn vrefp vrefn vcm ibias phi1 phi2 phi1d phi2d dp dn vdd 0 cp_integrator
cloadp voutp 0 {load}
cloadn voutn 0 {load}

* DC servos, bench only (design review row R3), as in the settle bench. They hold the
* operating point and switch off at the first time step, so every run starts from the same
* state with the outputs together, whatever its input.
bvgp 0 xdut.vgp i=(time > 0 ? 0 : 1e-3*(v(vcm)-v(xdut.vgp)))
bvgn 0 xdut.vgn i=(time > 0 ? 0 : 1e-3*(v(vcm)-v(xdut.vgn)))
bcm 0 xdut.xota.cmfb i=(time > 0 ? 0 : 1e-3*(v(xdut.xota.vcmref)+(v(voutp)+v(voutn))/2-v(vcm)-v(xdut.xota.cmfb)))
bdmp 0 xdut.xota.gpp i=(time > 0 ? 0 : 1e-4*(v(voutp)-v(voutn)))
bdmn 0 xdut.xota.gpn i=(time > 0 ? 0 : -1e-4*(v(voutp)-v(voutn)))

* Windows and constants for benches/measure.py, which reads them from the log
.csparam clock_period={tper} read_moment={tread} full_scale={vref}
.csparam units_cs1={cs1_units} units_cs2={cs2_units} units_ci2={ci2_units}

* Plates that PHI1D drives, at the run's input level while the operating point is found
.ic v(xdut.cs1p_bot)={vcm+vdiff/2} v(xdut.cs2p_top)={vcm+vdiff/2} v(xdut.cs1n_bot)={vcm-vdiff/2} v(xdut.cs2n_top)={vcm-vdiff/2}

* Starting guesses of the servo-held nodes. Without them the operating point at ff_cold
* failed at +-0.6 V input with Ci2 of 25 pF, depending on the solver's path.
.nodeset v(voutp)={vcm} v(voutn)={vcm} v(xdut.vgp)={vcm} v(xdut.vgn)={vcm} v(xdut.xota.cmfb)=0.9

.tran 0.1n {tstop} 0 0.5n

.control
set num_threads=1

* Keep the worst operating-point errors in the constant plot, which every run can reach
let cm_worst = 0
let dm_worst = 0
let index = 0

* Run nine input levels at DAC level 0, then zero input at DAC +1 and -1, each from the
* servo-held operating point. Each run writes its outputs, inputs and decision, and
* benches/measure.py takes the input and the DAC level from those waveforms. compose reads
* "-1.2 -0.9" as one difference, so each negative value stands in parentheses.
compose dac_levels values 0 0 0 0 0 0 0 0 0 1 (-1)
compose input_levels values (-1.2) (-0.9) (-0.6) (-0.3) 0 0.3 0.6 0.9 1.2 0 0
let count = length(dac_levels)
while index < count
  let next = index + 1
  set run = "$&next"
  let dac = dac_levels[index]
  let vdiff = input_levels[index]
  echo "run $run: DAC level $&dac, differential input $&vdiff V"
  alterparam dac = $&dac
  alterparam vdiff = $&vdiff
  reset

  * Set the options after reset, which drops what the option command set before it
  option sparse rshunt=1e12 abstol=1e-14 reltol=1e-4
  run

  * Keep the worst operating point
  let cm_error = 1000*((v(voutp)[0]+v(voutn)[0])/2-v(vcm)[0])
  let dm_error = 1000*(v(voutp)[0]-v(voutn)[0])
  if abs(cm_error) > abs(cm_worst)
    let cm_worst = cm_error
  end
  if abs(dm_error) > abs(dm_worst)
    let dm_worst = dm_error
  end
  write linearity_{$run}.raw v(voutp) v(voutn) v(vinp) v(vinn) v(dp) v(dn)
  let index = next
end

* Print the operating point and the windows
echo "cm_error_mv = $&cm_worst"
echo "dm_error_mv = $&dm_worst"
echo "runs = $&count"
let period_ns = clock_period*1e9
let read_ns = read_moment*1e9
echo "period_ns = $&period_ns"
echo "read_ns = $&read_ns"
echo "vref_v = $&full_scale"
echo "cs1_units = $&units_cs1"
echo "cs2_units = $&units_cs2"
echo "ci2_units = $&units_ci2"
.endc
.end
