include = "tests/cases/sheet_limits.toml"

[[spec]]
name = "offset"
figure = "amp.offset_mv"
max = 2
unit = "mV"
about = "input offset, worst seed (transistors, schematic, ten-cycle run)"

[[spec]]
name = "slack"
figure = "flow.slack_ns"
min = 0
unit = "ns"
about = "worst slack of the routed logic"
