* ac: ota_fd loop gain in the phase-2 network and in unity gain, DM and CM
* Figures: dc_gain_db ugf_mhz pm_deg unity_ugf_mhz unity_pm_deg cm_ugf_mhz cm_pm_deg beta cm_error_mv dm_error_mv dm_servo_gain
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/ota_fd.spice
.param vdd=3.3

* Phase-2 network of the design point (tests/test_benches.py compares it with the design):
* Ci2 of 60 units a side, Cs1 and Cs2 of 10 units in series from the DAC level, and the load
.param ci2_w=129.12u cs_series_w=40.83u load=3.3p

* Supplies, bias and static clocks: PHI2 high, the integration phase
vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 10u
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
xdut voutp voutn inp inn vcm ibias phi1 phi2 vdd 0 ota_fd

* Tian probes between each output and its network, DM excitation
vprobep yp voutp dc 0 ac 0
iprobep 0 voutp dc 0 ac 0
vproben yn voutn dc 0 ac 0
iproben 0 voutn dc 0 ac 0

* Feedback network: Ci2 from each output to the opposite input, Cs1 + Cs2 to the DAC level
xci2p yp inn cap_cmim w={ci2_w} l={ci2_w}
xci2n yn inp cap_cmim w={ci2_w} l={ci2_w}
xcsp inn 0 cap_cmim w={cs_series_w} l={cs_series_w}
xcsn inp 0 cap_cmim w={cs_series_w} l={cs_series_w}
cloadp yp 0 {load}
cloadn yn 0 {load}

* Unity-gain switch: 1 F from each output to its input, off (1 aF) in the network runs
cunityp yp inn 1e-18
cunityn yn inp 1e-18

* DC servos, bench only (design review row R3). The virtual grounds sit at VCM through 1 GH.
lvgp inn vcm 1G
lvgn inp vcm 1G

* CM: the SC CMFB's own steady-state relation, gain 1, into the CMFB node through 1 GH.
* The clamp at 0.3 V keeps Newton's trial steps from driving CMFB volts past the rails, which
* failed the solve for some mismatch samples. It acts only where the 10 mV rule voids a run.
ecm servo 0 value={v(xdut.vcmref)+max(-0.3,min(0.3,(v(voutp)+v(voutn))/2-v(vcm)))}
lcm servo xdut.cmfb 1G

* DM: output difference, low-passed at 1.6e-13 Hz (1 kOhm into 1e9 F, which keeps the node
* well conditioned), as a current into the first-stage outputs, as in the noise bench.
* VSERVO breaks the loop at its control node for the loop-gain run.
edm dmsense 0 voutp voutn 1
rdm dmsense dmslow 1k
cdm dmslow 0 1e9
vservo dmdrive dmslow dc 0 ac 0
gdmp 0 xdut.gpp dmdrive 0 10m
gdmn xdut.gpn 0 dmdrive 0 10m

* CM return ratio at the control node: force it through 1 F, then again with the outputs held
vforce force 0 dc 0 ac 0
cforce force xdut.cmfb 1e-18
choldp voutp 0 1e-18
choldn voutn 0 1e-18

* Start Newton from balanced outputs and from first-stage outputs that bias the output devices,
* without which the operating point failed at ff_cold
.nodeset v(voutp)=1.65 v(voutn)=1.65 v(xdut.gpp)={vdd-0.95} v(xdut.gpn)={vdd-0.95} v(xdut.gnp)=0.93 v(xdut.gnn)=0.93

.control
set num_threads=1
option klu

* Operating point
op
let cm_error = 1000*((v(voutp)+v(voutn))/2-v(vcm))
let dm_error = 1000*(v(voutp)-v(voutn))
echo "cm_error_mv = $&cm_error"
echo "dm_error_mv = $&dm_error"

* DM loop in the phase-2 network, voltage then current injection
alter vprobep acmag=1
alter vproben acmag=-1
ac dec 20 1 1g
let ia = i(vprobep)
let beta_net = v(inn,inp)/v(yp,yn)
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=-1
ac dec 20 1 1g
let ib = i(vprobep)
let vb = v(voutp)
let loop = (ib+ib*ib-ac1.ia*vb)/(ac1.ia*vb-ib*ib)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac loop10 find loop_db at=10
setplot ac1
meas ac beta10 find vm(beta_net) at=10
setplot ac2
meas ac ugf when loop_db=0
meas ac phase_ugf find loop_deg when loop_db=0
let beta_value = ac1.beta10
let dc_gain = loop10-20*log10(beta_value)
let ugf_m = ugf/1e6
let pm = 180+phase_ugf-360*ceil(phase_ugf/360)
echo "dc_gain_db = $&dc_gain"
echo "beta = $&beta_value"
echo "ugf_mhz = $&ugf_m"
echo "pm_deg = $&pm"

* DM loop in unity gain
alter iprobep acmag=0
alter iproben acmag=0
alter cunityp capacitance=1
alter cunityn capacitance=1
alter vprobep acmag=1
alter vproben acmag=-1
ac dec 20 1 1g
let ua = i(vprobep)
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=-1
ac dec 20 1 1g
let ub = i(vprobep)
let uv = v(voutp)
let unity = (ub+ub*ub-ac3.ua*uv)/(ac3.ua*uv-ub*ub)
let unity_db = db(unity)
let unity_deg = 180/pi*cph(unity)
meas ac unity_ugf when unity_db=0
meas ac unity_phase find unity_deg when unity_db=0
let unity_ugf_m = unity_ugf/1e6
let unity_pm = 180+unity_phase-360*ceil(unity_phase/360)
echo "unity_ugf_mhz = $&unity_ugf_m"
echo "unity_pm_deg = $&unity_pm"

* CM loop in the phase-2 network: forced control node, then also the outputs held
alter iprobep acmag=0
alter iproben acmag=0
alter cunityp capacitance=1e-18
alter cunityn capacitance=1e-18
alter cforce capacitance=1
alter vforce acmag=1
ac dec 20 1 1g
let fa = i(vforce)
alter choldp capacitance=1
alter choldn capacitance=1
ac dec 20 1 1g
let fb = i(vforce)
let cm_loop = ac5.fa/fb-1
let cm_db = db(cm_loop)
let cm_deg = 180/pi*cph(cm_loop)
meas ac cm_ugf when cm_db=0
meas ac cm_phase find cm_deg when cm_db=0

* Fold each crossing's phase into -360 to 0 deg before the margin is taken. cph unwraps
* from 1 Hz, and at ff_cold the CM return ratio's unwrapped phase read +234 deg at the
* crossing, a margin of 414 deg that would pass any row.
let cm_ugf_m = cm_ugf/1e6
let cm_pm = 180+cm_phase-360*ceil(cm_phase/360)
echo "cm_ugf_mhz = $&cm_ugf_m"
echo "cm_pm_deg = $&cm_pm"

* DM servo loop gain at 10 Hz in the phase-2 network, the series source alone driving
alter vforce acmag=0
alter cforce capacitance=1e-18
alter choldp capacitance=1e-18
alter choldn capacitance=1e-18
alter vservo acmag=1
ac lin 1 10 10
let servo_gain = mag(v(dmslow)/v(dmdrive))
echo "dm_servo_gain = $&servo_gain"
.endc
.end
