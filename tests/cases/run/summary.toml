[[spec]]
name = "gain"
figure = "sparam.s21_min_db"
min = 9
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.nf_max_db"
max = 7
unit = "dB"

[[spec]]
name = "bias"
figure = "sparam.ic1_ratio"
min = 0.95
max = 1.05

[[spec]]
name = "power"
figure = "power.supply_mw"
max = 24
unit = "mW"
corners = ["tt"]

[[spec]]
name = "rejection_30"
figure = "sparam.rejection_db"
min = 30
unit = "dB"
stretch = true

[[spec]]
name = "gain_mismatch"
figure = "sparam.s21_min_db"
min = 9
unit = "dB"
samples = 3
