include = "limits.toml"

[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 2.7
temp = -40
res = "bcs"
cap = "bcs"
