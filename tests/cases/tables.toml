[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 9
unit = "dB"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 9
unit = "dB"
samples = 3
