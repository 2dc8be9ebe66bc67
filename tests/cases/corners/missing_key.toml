name = "missing_key"
process = "tt"
vdd = 0.9
