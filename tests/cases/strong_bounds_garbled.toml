kind = "models"

[[spec]]
name = "device_voltage"
figure = "strong.max_device_others_v"
max = 1.5V

[[spec]]
name = "junction_voltage"
figure = "strong.min_junction_v"
min = -0.3
