[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
