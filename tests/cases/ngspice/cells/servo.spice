* servo: DM servo loop gain the test deck prints
.param servo_gain=0
