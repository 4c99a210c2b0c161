* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 47874bf
* lectia model parameters at slow_1p08V_125C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 647.543
+ f1          = 21301.6
+ f2          = 9.04288e+07
+ fz          = -4.92882e+07
+ a0_high     = 1172.69
+ f1_high     = 26838.7
+ f2_high     = 4.60716e+07
+ fz_high     = -2.02334e+08
+ rf          = 22443.8
+ cf          = 1.65645e-12
+ cin         = 3.64197e-13
+ rf_high     = 89775
+ cf_high     = 4.875e-13
+ cin_high    = 3.97088e-13
+ rforce      = 101.527
+ rforce_high = 3197.47
+ twake       = 2.22093e-09
+ isleep      = 1.28296e-07
+ iactive     = 0.000271946
+ vlin        = 0.299369
+ )
