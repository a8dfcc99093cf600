include = "tests/cases/sweeps/limits.toml"

[[spec]]
name = "hr_tail"
figure = "op.hr_tail_mv"
min = 50
unit = "mV"

[[spec]]
name = "start_seeds"
figure = "startup.t_en_us"
max = 50
unit = "us"
samples = 30
corners = ["ss_cold"]
reason = "mismatch"

[[spec]]
name = "idd_stretch"
figure = "op.idd_ua"
max = 3
unit = "uA"
stretch = true
