include = "tests/cases/wire_limits.toml"

[[spec]]
name = "noise"
figure = "bench.noise_uv"
max = 10
unit = "uV"
