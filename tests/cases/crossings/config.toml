# ------------------------------------------------------------------------
# config.toml  two crossing corners for the table tests
# ------------------------------------------------------------------------
[[corner]]
name    = "ss_bcs_1p08V_m40C"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "bcs"
cap     = "bcs"
hbt     = "wcs"

[[corner]]
name    = "ff_wcs_1p32V_125C"
process = "ff"
vdd     = 1.32
temp    = 125
res     = "wcs"
cap     = "wcs"
hbt     = "bcs"
