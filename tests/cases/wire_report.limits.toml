# Rows of the specification for the wire report's tests

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {cscale = 1.0, rscale = 1.0, cwire = 0.15e-15, sigma_vt = 0.025}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 105
params = {cscale = 1.1, rscale = 1.15, cwire = 0.2e-15, sigma_vt = 0.025}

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
