kind = "models"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"
params = {vhv = 10.0}

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25
params = {vhv = 9.5}

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"
params = {vhv = 9.0, other = 1}
