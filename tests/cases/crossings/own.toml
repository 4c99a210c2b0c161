# ------------------------------------------------------------------------
# own.toml  rows of the project's own for the table tests
# ------------------------------------------------------------------------
include = "tests/cases/crossings/limits.toml"

[[spec]]
name   = "gate_room"
figure = "dc.m6d_gate_below_vdd_v"
min    = 0.3
unit   = "V"

[[spec]]
name    = "settle_mismatch"
figure  = "wake.settle_us"
max     = 0.5
unit    = "us"
samples = 10

[[spec]]
name   = "transimpedance_error_high_gain"
figure = "dc.zt_error_pct"
min    = -0.2
max    = 0.5
unit   = "%"
at     = {gain_high = 1}
