[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 50
unit = "dB"
about = "low-frequency gain (transistors, schematic)"

[[spec]]
name = "noise"
figure = "model.noise_uv"
max = 10
unit = "uV"
about = "output noise (model, estimated from simulated sensitivities and device noise)"

[[spec]]
name = "noise_stretch"
figure = "model.noise_uv"
max = 8.5
unit = "uV"
stretch = true
about = "stretch goal for the output noise (model, estimate)"

[[spec]]
name = "power"
figure = "amp.power_mw"
max = 5
unit = "mW"
about = "supply power (transistors, schematic)"

[[spec]]
name = "power_logic"
figure = "flow.power_mw"
max = 5
unit = "mW"
about = "power of the routed logic"

[[goal]]
figure = "total_mw"
value = "spec.power + spec.power_logic"
max = 5
