* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 47874bf
* lectia model parameters at fast_1p32V_125C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 623.258
+ f1          = 28907.7
+ f2          = 6.42944e+07
+ fz          = -6.94721e+07
+ a0_high     = 1314.56
+ f1_high     = 31347.9
+ f2_high     = 4.30537e+07
+ fz_high     = -2.40315e+08
+ rf          = 18368.8
+ cf          = 1.35676e-12
+ cin         = 3.68754e-13
+ rf_high     = 73475.4
+ cf_high     = 3.95442e-13
+ cin_high    = 3.96175e-13
+ rforce      = 47.916
+ rforce_high = 2430.6
+ twake       = 8.61359e-10
+ isleep      = 1.90818e-06
+ iactive     = 0.000298467
+ vlin        = 0.272974
+ )
