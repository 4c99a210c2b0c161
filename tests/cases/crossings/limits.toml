# ------------------------------------------------------------------------
# limits.toml  rows for the table tests
# ------------------------------------------------------------------------
kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "transimpedance_error"
figure = "dc.zt_error_pct"
min    = -0.3
max    = 0.3
unit   = "%"

[[spec]]
name   = "wake_settle"
figure = "wake.settle_us"
max    = 1.0
unit   = "us"

[[spec]]
name   = "ready_time"
figure = "wake.ready_us"
max    = 1.2
unit   = "us"

[[spec]]
name   = "ready_after_settle"
figure = "wake.ready_margin_us"
min    = 0
unit   = "us"

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
corners = ["typ_1p20V_27C"]
reason  = "logic simulation takes no corner"
