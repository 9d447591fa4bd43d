* swing: ota_fd open-loop DC gain at differential outputs held by the DM servo
* Figures: gain0_db range_6db_v range_6db_pos_v range_6db_neg_v range_6db_reached gain_1v2_drop_db points cm_error_mv dm_hold_error_mv
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../cells/ota_fd.spice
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

* Open loop: the inputs sit at VCM at DC and carry the DM excitation
vinp inp vcm dc 0 ac 0.5
vinn inn vcm dc 0 ac -0.5

* DC servos, bench only (design review row R3)
* CM: the SC CMFB's own steady-state relation, gain 1, clamped at 0.3 V, as in the ac bench
ecm servo 0 value={v(xdut.vcmref)+max(-0.3,min(0.3,(v(voutp)+v(voutn))/2-v(vcm)))}
lcm servo xdut.cmfb 1G

* DM: the output difference less the target VTARGET, low-passed at 1.6e-13 Hz, as a current
* into the first-stage outputs. The servo holds the outputs at the target and is gone at fread.
* VSERVO breaks the loop at its control node for the loop-gain run.
vtarget dmref 0 dc 0
edm dmsense dmref voutp voutn 1
rdm dmsense dmslow 1k
cdm dmslow 0 1e9
vservo dmdrive dmslow dc 0 ac 0
gdmp 0 xdut.gpp dmdrive 0 10m
gdmn xdut.gpn 0 dmdrive 0 10m

* Start Newton from balanced outputs and from first-stage outputs that bias the output devices
.nodeset v(voutp)=1.65 v(voutn)=1.65 v(xdut.gpp)={vdd-0.95} v(xdut.gpn)={vdd-0.95} v(xdut.gnp)=0.93 v(xdut.gnn)=0.93

.control
set num_threads=1
option sparse

* Frequency of the gain and servo readings, well below the open-loop pole near 10 Hz
set fread = 0.1

* Step the held differential output. VTARGET carries minus the target.
* benches/swing.py reads the "swing point" lines and prints the figures.
foreach target 0 0.4 -0.4 0.8 -0.8 1.2 -1.2 1.6 -1.6 2.0 -2.0 2.2 -2.2 2.4 -2.4
  let minus = 0-($target)
  alter vtarget dc = $&minus

  * Operating point
  alter vinp acmag=0.5
  alter vinn acmag=-0.5
  alter vservo acmag=0
  op
  let dm_held = v(voutp)-v(voutn)
  let cm_error = 1000*((v(voutp)+v(voutn))/2-v(vcm))
  set held = "$&dm_held"
  set cm = "$&cm_error"

  * Open-loop gain at fread
  ac lin 1 $fread $fread
  let gain = db(v(voutp,voutn))
  set held_gain = "$&gain"

  * DM servo loop gain at fread, the series source alone driving
  alter vinp acmag=0
  alter vinn acmag=0
  alter vservo acmag=1
  ac lin 1 $fread $fread
  let servo = mag(v(dmslow)/v(dmdrive))
  echo "swing point $target $held $held_gain $cm $&servo"
  destroy all
end
.endc
.end
