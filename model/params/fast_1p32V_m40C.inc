* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 47874bf
* lectia model parameters at fast_1p32V_m40C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 1371.83
+ f1          = 20244.8
+ f2          = 8.75503e+07
+ fz          = -1.16741e+08
+ a0_high     = 2820.37
+ f1_high     = 22336.6
+ f2_high     = 6.21611e+07
+ fz_high     = -4.72032e+08
+ rf          = 17833.5
+ cf          = 1.35594e-12
+ cin         = 3.87445e-13
+ rf_high     = 71334.2
+ cf_high     = 3.95171e-13
+ cin_high    = 4.15006e-13
+ rforce      = 38.1662
+ rforce_high = 2329.45
+ twake       = 1.61276e-09
+ isleep      = 3.54378e-08
+ iactive     = 0.000303321
+ vlin        = 0.207681
+ )
