* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 47874bf
* lectia model parameters at slow_1p08V_m40C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 1300.29
+ f1          = 16105.3
+ f2          = 1.09664e+08
+ fz          = -8.07326e+07
+ a0_high     = 2342.11
+ f1_high     = 20297
+ f2_high     = 6.3472e+07
+ fz_high     = -3.8951e+08
+ rf          = 21788.3
+ cf          = 1.65545e-12
+ cin         = 3.79146e-13
+ rf_high     = 87153.1
+ cf_high     = 4.87166e-13
+ cin_high    = 4.14242e-13
+ rforce      = 110.563
+ rforce_high = 3182.53
+ twake       = 3.01483e-09
+ isleep      = 2.70668e-09
+ iactive     = 0.000272812
+ vlin        = 0.179607
+ )
