name = "boolean_supply"
process = "tt"
vdd = true
temp = 25
