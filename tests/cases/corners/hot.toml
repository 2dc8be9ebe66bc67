name = "hot"
process = "ss"
vdd = 0.9
temp = 150
