name = "garbled"
process = "tt
vdd = 0.9
temp = 25
