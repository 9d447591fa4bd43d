# Operating-point rows of the test deck
[[spec]]
name = "op_cm"
figure = "operating_point.cm_error_mv"
min = -10
max = 10
unit = "mV"

[[spec]]
name = "op_dm"
figure = "operating_point.dm_error_mv"
min = -10
max = 10
unit = "mV"

[[spec]]
name = "servo_gain"
figure = "servo_gain.dm_servo_gain"
max = 0.01
