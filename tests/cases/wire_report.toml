include = "tests/cases/wire_report.limits.toml"

# Rows of the project for the wire report's tests

[[spec]]
name = "hop_inside_fine_bank"
figure = "loop.band_step_lsb"
max = 48
unit = "LSB"
about = "band step in fine LSB (schematic)"

[[spec]]
name = "loop_bandwidth"
figure = "model.bandwidth_mhz"
min = 3
max = 5
unit = "MHz"
about = "closed-loop bandwidth at N = 22 and 28 (model)"

[[spec]]
name = "isf_linearity"
figure = "model.isf_linearity_pct"
max = 10
unit = "%"
about = "largest stray of the halved kicks (schematic, jitter estimate)"
