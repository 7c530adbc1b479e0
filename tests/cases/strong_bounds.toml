kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "device_voltage_cascode"
figure = "strong.max_device_cascode_v"
max = 1.7

[[spec]]
name = "device_voltage"
figure = "strong.max_device_others_v"
max = 1.45  # volts
unit = "V"

[[spec]]
name = "junction_voltage"
figure = "strong.min_junction_v"
min = -0.25
unit = "V"
