* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 94732f9
* lectia model parameters at slow_1p08V_m40C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 1321.43
+ f1          = 16598.1
+ f2          = 1.12355e+08
+ fz          = -8.4978e+07
+ a0_high     = 2333.95
+ f1_high     = 21314.8
+ f2_high     = 6.58712e+07
+ fz_high     = -4.02038e+08
+ rf          = 21788.3
+ cf          = 1.65545e-12
+ cin         = 3.69043e-13
+ rf_high     = 87153.1
+ cf_high     = 4.87166e-13
+ cin_high    = 4.01512e-13
+ rforce      = 110.842
+ rforce_high = 3182.36
+ twake       = 3.32424e-09
+ isleep      = 1.7354e-09
+ iactive     = 0.000269806
+ vlin        = 0.144011
+ )
