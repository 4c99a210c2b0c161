* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 94732f9
* lectia model parameters at fast_1p32V_m40C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 1436.2
+ f1          = 21056.6
+ f2          = 9.25e+07
+ fz          = -1.28738e+08
+ a0_high     = 2842.04
+ f1_high     = 24096.9
+ f2_high     = 6.64515e+07
+ fz_high     = -5.09594e+08
+ rf          = 17833.5
+ cf          = 1.35594e-12
+ cin         = 3.79629e-13
+ rf_high     = 71334.2
+ cf_high     = 3.95171e-13
+ cin_high    = 4.06514e-13
+ rforce      = 38.1862
+ rforce_high = 2329.03
+ twake       = 1.84465e-09
+ isleep      = 2.98993e-08
+ iactive     = 0.000322037
+ vlin        = 0.164325
+ )
