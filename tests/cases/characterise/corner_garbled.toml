[[corner]
name = "hot"
