# Corner crossings of the comparator, run outside CI with signoff sim

include = "signoff/sortdac.toml"

[[corner]]
name = "ff_passives_high_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_passives_high_cold"
process = "ff"
vdd = 1.98
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ss_passives_low_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ss_passives_low_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
