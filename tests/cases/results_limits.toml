# ==============================================================================
# results_limits.toml  small limits for the results table tests
# ==============================================================================

kind = "models"

[[corner]]
name    = "tt"
params  = { res_scale = 1.0, wire_cap = 0.15e-15 }

[[corner]]
name    = "ss"
params  = { res_scale = 1.2, wire_cap = 0.15e-15 }

[[corner]]
name    = "ff"
params  = { res_scale = 0.8, wire_cap = 0.15e-15 }

[[spec]]
name   = "low_freq"
figure = "dco.f_low_ghz"
max    = 3.2
unit   = "GHz"
at     = { temp = [0, 105] }

[[spec]]
name   = "high_freq"
figure = "dco.f_high_ghz"
min    = 6.0
unit   = "GHz"
at     = { temp = [0, 105] }

[[spec]]
name   = "relock"
figure = "model.relock_ns"
max    = 150
unit   = "ns"

[[spec]]
name    = "relock_stretch"
figure  = "model.relock_ns"
max     = 100
unit    = "ns"
stretch = true

[[spec]]
name   = "agreement"
figure = "loop.step_error_pct"
max    = 20
unit   = "%"

[[spec]]
name    = "setup_slack"
figure  = "flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt"]
