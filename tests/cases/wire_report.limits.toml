# Rows of the specification for the wire report's tests

[[spec]]
name = "range_high"
figure = "model.dco_high_ghz"
min = 7.0
unit = "GHz"
about = "highest frequency reachable (schematic)"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 5
unit = "ps"
about = "integrated jitter (model)"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 4
unit = "ps"
stretch = true
about = "stretch goal for the integrated jitter (model)"

[[spec]]
name = "setup_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack of the routed logic"
