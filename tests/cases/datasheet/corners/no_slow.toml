[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
params = {vhv = 9.5}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 70
params = {vhv = 10.0}
