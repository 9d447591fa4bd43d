* offset: ota_fd input-referred offset in unity gain
* Figures: vos_mv cm_error_mv dm_error_mv dm_servo_gain
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/ota_fd.spice
.param vdd=3.3 load=3.3p

* Supplies, bias and static clocks: PHI2 high
vdd vdd 0 {vdd}
vcm vcm 0 1.65
ibias vdd ibias 10u
vphi1 phi1 0 0
vphi2 phi2 0 {vdd}
xdut voutp voutn inp inn vcm ibias phi1 phi2 vdd 0 ota_fd
cloadp voutp 0 {load}
cloadn voutn 0 {load}

* Unity gain at DC, each input driven by its opposite output. The loop is closed in steps
* of closure, since a Newton solve of the closed loop from scratch fails at the cold corners.
* At closure 0 the inputs sit at VCM and a DM servo into the first-stage outputs holds the
* output difference near zero; at closure 1 the servo is gone and the loop is unity gain.
vclosure closure 0 0
binp inp 0 v=v(vcm)+v(closure)*(v(voutn)-v(vcm))
binn inn 0 v=v(vcm)+v(closure)*(v(voutp)-v(vcm))

* DM servo. VKICK sits in series with its sense, and a 1 mV step of it measures the loop gain.
edm dmsense 0 voutp voutn 1
vkick dmdrive dmsense dc 0
bdmp 0 xdut.gpp i=(1-v(closure))*1e-4*v(dmdrive)
bdmn 0 xdut.gpn i=-(1-v(closure))*1e-4*v(dmdrive)

* CM servo, bench only (design review row R3): the SC CMFB's own steady-state relation, gain 1,
* clamped at 0.3 V as in the ac and noise decks. A gain stepped from 10 down to 1 failed the
* first step for ff_cold sample 2 once MC and MBR were resized, and gain 1 throughout solved
* all 80 samples.
ecm servo 0 value={v(xdut.vcmref)+max(-0.3,min(0.3,(v(voutp)+v(voutn))/2-v(vcm)))}
lcm servo xdut.cmfb 1G

* Start Newton from balanced outputs and from first-stage outputs that bias the output devices,
* without which the first step failed for some mismatch samples at ss_cold
.nodeset v(voutp)=1.65 v(voutn)=1.65 v(xdut.gpp)={vdd-0.95} v(xdut.gpn)={vdd-0.95} v(xdut.gnp)=0.93 v(xdut.gnn)=0.93

.control
set num_threads=1
option sparse pivtol=1e-20

* Close the loop in ten steps, each with VKICK at 1 mV and then at 0. The last point is the
* unity-gain operating point.
dc vkick 1m 0 -1m vclosure 0 1 0.1
let last = length(v(voutp))-1
let vos = 1000*(v(voutp)[last]-v(voutn)[last])
let cm_error = 1000*((v(voutp)[last]+v(voutn)[last])/2-v(vcm)[last])
let loop_residual = 1000*(v(voutp)[last]-v(voutn)[last]+v(inp)[last]-v(inn)[last])
echo "vos_mv = $&vos"
echo "cm_error_mv = $&cm_error"
echo "dm_error_mv = $&vos"
echo "loop residual (mV) $&loop_residual"

* DM servo loop gain at the last closure, from the kick: T = -d v(dmsense) / d v(dmdrive)
let kicked = last-1
let servo_gain = abs((v(dmsense)[kicked]-v(dmsense)[last])/(v(dmdrive)[kicked]-v(dmdrive)[last]))
echo "dm_servo_gain = $&servo_gain"
.endc
.end
