name = "unknown_process"
process = "xx"
vdd = 0.9
temp = 25
