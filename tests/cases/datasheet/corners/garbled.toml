[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = warm
params = {vhv = 9.5}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 0
params = {vhv = 9.0}

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 70
params = {vhv = 10.0}
