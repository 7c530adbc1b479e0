kind = "models"

[[spec]]
name = "device_voltage"
figure = "strong.max_device_others_v"
max = 1.5

[[spec]]
name = "junction_voltage_change"
figure = "strong.min_junction_change_v"
min = -0.3
