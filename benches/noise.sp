* noise: ota_fd input-referred noise in unity gain
* Figures: vn_uvrms white_nv density_1k_nv density_20k_nv cm_error_mv dm_error_mv dm_servo_gain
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

* Unity gain above 1e-13 Hz: each input follows the opposite output through a high-pass
* (1e9 F into 1 kOhm), so at DC the inputs sit at VCM. The noise input is in series on INN.
ehpp hpinp 0 voutp vcm 1
chpp hpinp hpoutp 1e9
rhpp hpoutp 0 1k
ehpn hpinn 0 voutn vcm 1
chpn hpinn hpoutn 1e9
rhpn hpoutn 0 1k
binn feedn 0 v=v(vcm)+v(hpoutp)
vnoise feedn inn dc 0 ac 1
binp inp 0 v=v(vcm)+v(hpoutn)

* DC servos, bench only (design review row R3)
* CM: the SC CMFB's own steady-state relation, gain 1, into the CMFB node through 1 GH.
* The clamp at 0.3 V keeps Newton's trial steps from driving CMFB volts past the rails, which
* failed the solve for some mismatch samples. It acts only where the 10 mV rule voids a run.
ecm servo 0 value={v(xdut.vcmref)+max(-0.3,min(0.3,(v(voutp)+v(voutn))/2-v(vcm)))}
lcm servo xdut.cmfb 1G

* DM: output difference, low-passed at 1.6e-13 Hz, as a current into the first-stage outputs.
* 10 mS keeps the output difference of a 3 mV mismatch offset near 0.1 mV. VSERVO breaks the
* loop at its control node for the loop-gain run.
edm dmsense 0 voutp voutn 1
rdm dmsense dmslow 1k
cdm dmslow 0 1e9
vservo dmdrive dmslow dc 0 ac 0
gdmp 0 xdut.gpp dmdrive 0 10m
gdmn xdut.gpn 0 dmdrive 0 10m

* Start Newton from balanced outputs and from first-stage outputs that bias the output devices.
* Without this start the operating point failed at some corners and samples, with the DM servo
* built from B sources or from these G elements alike, and .noise cannot fall back on KLU.
.nodeset v(voutp)=1.65 v(voutn)=1.65 v(xdut.gpp)={vdd-0.95} v(xdut.gpn)={vdd-0.95} v(xdut.gnp)=0.93 v(xdut.gnn)=0.93

.control
set num_threads=1
option sparse

* Operating point
op
let cm_error = 1000*((v(voutp)+v(voutn))/2-v(vcm))
let dm_error = 1000*(v(voutp)-v(voutn))
echo "cm_error_mv = $&cm_error"
echo "dm_error_mv = $&dm_error"

* In-band noise, 20 Hz to 20 kHz
noise v(voutp,voutn) vnoise dec 50 20 20k
setplot noise2
let vn = inoise_total*1e6
echo "vn_uvrms = $&vn"

* Densities at 1 kHz and 20 kHz, the ends of a linear run
noise v(voutp,voutn) vnoise lin 20 1k 20k
setplot noise3
let density_1k = inoise_spectrum[0]*1e9
echo "density_1k_nv = $&density_1k"
let density_20k = inoise_spectrum[19]*1e9
echo "density_20k_nv = $&density_20k"

* White density, well above the flicker corner and below the closed-loop bandwidth
noise v(voutp,voutn) vnoise lin 2 1meg 2meg
setplot noise5
let white = inoise_spectrum[0]*1e9
echo "white_nv = $&white"

* DM servo loop gain at 20 Hz, the series source alone driving: T = -v(dmslow)/v(dmdrive)
alter vnoise acmag=0
alter vservo acmag=1
ac lin 1 20 20
let servo_gain = mag(v(dmslow)/v(dmdrive))
echo "dm_servo_gain = $&servo_gain"
.endc
.end
