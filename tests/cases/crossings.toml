# Two crossings for the record tests
kind = "models"
kit = "sky130"

[models]
no_liberty = "test configuration"

[[corner]]
name = "slow_hv"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "typical_hot"
process = "tt"
vdd = 1.8
temp = 85
