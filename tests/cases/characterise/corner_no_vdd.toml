[[corner]]
name = "hot"
process = "ss"
temp = 125
