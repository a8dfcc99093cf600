kind = "models"
kit = "sky130"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "vref_typ"
figure = "op.vref_err_pct"
min = -1.0
max = 1.0
unit = "%"
corners = ["tt"]
reason = "typical corner alone"

[[spec]]
name = "vref"
figure = "op.vref_err_pct"
min = -2.5
max = 2.5
unit = "%"

[[spec]]
name = "sigma"
figure = "op.vref"
max = 0.02
statistic = "sigma/mean"
samples = 30
corners = ["tt"]
reason = "typical corner alone"

[[spec]]
name = "idd"
figure = "op.idd_ua"
max = 4
unit = "uA"
corners = ["tt"]
reason = "typical corner alone"

[[spec]]
name = "start_en"
figure = "startup.t_en_us"
max = 50
unit = "us"
