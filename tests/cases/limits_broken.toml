[[spec]]
name = "broken"
min = 
