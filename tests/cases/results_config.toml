# a sign-off configuration with an own row beside the included limits
include = "tests/cases/results_limits.toml"

[[spec]]
name = "margin_silicon"
figure = "loop_silicon.pm_deg"
min = 55
unit = "deg"
