[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 50
unit = "dB"

[[spec]]
name = "gain_stretch"
figure = "bench.gain_db"
min = 70
stretch = true
