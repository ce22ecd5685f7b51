# Rows for the datasheet generator's tests: written for them, not the project's limits.
[[spec]]
name = "bandwidth"
figure = "model.bw_mhz"
min = 1.4
max = 2.8
unit = "MHz"
about = "closed-loop bandwidth"

[[spec]]
name = "static_phase_error_mismatch"
figure = "spe.phase_error_ps"
min = -20
max = 20
unit = "ps"
samples = 10
about = "balance with mismatch"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 30
unit = "mW"
about = "supply power | whole IP"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 0.45
unit = "ps"
stretch = true

[[spec]]
name = "ref_spur"
figure = "spur.ref_spur_dbc"
max = -40
unit = "dBc"
