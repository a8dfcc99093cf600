kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.7
temp = 27
