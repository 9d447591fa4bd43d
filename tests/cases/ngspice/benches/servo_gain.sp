* servo_gain: divider printing a DM servo's loop gain from servo.spice
* Figures: vout_mv dm_servo_gain
.include ../cells/servo.spice
.param vdd=3.3

vsupply top 0 {vdd}
rupper top mid 1k
rlower mid 0 1k

* Carry the loop gain as a node voltage
vgain gain 0 {servo_gain}
rgain gain 0 1k

.control
op
let vout_mv = v(mid)*1000
let dm_servo_gain = v(gain)
echo "vout_mv = $&vout_mv"
echo "dm_servo_gain = $&dm_servo_gain"
.endc
.end
