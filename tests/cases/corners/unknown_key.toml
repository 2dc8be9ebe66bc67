name = "unknown_key"
process = "tt"
vdd = 0.9
temp = 25
voltage = 0.9
