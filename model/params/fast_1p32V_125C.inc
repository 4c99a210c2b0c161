* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 94732f9
* lectia model parameters at fast_1p32V_125C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 636.95
+ f1          = 30833.5
+ f2          = 6.57669e+07
+ fz          = -7.82477e+07
+ a0_high     = 1306.05
+ f1_high     = 34325.3
+ f2_high     = 4.51447e+07
+ fz_high     = -2.80524e+08
+ rf          = 18368.8
+ cf          = 1.35676e-12
+ cin         = 3.61018e-13
+ rf_high     = 73475.4
+ cf_high     = 3.95442e-13
+ cin_high    = 3.87575e-13
+ rforce      = 47.9489
+ rforce_high = 2429.87
+ twake       = 1.27288e-09
+ isleep      = 1.71278e-06
+ iactive     = 0.000317983
+ vlin        = 0.113768
+ )
