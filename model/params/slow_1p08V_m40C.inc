* lectia model parameters at slow_1p08V_m40C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 1321.43
+ f1          = 16598.1
+ f2          = 1.11979e+08
+ fz          = -8.51058e+07
+ a0_high     = 2333.95
+ f1_high     = 21315.4
+ f2_high     = 6.57906e+07
+ fz_high     = -4.0902e+08
+ rf          = 21788.3
+ cf          = 1.65545e-12
+ cin         = 4.00742e-13
+ rf_high     = 87153.1
+ cf_high     = 4.87166e-13
+ cin_high    = 4.35829e-13
+ rforce      = 110.873
+ rforce_high = 3186.61
+ twake       = 3.23393e-09
+ isleep      = 2.10765e-09
+ iactive     = 0.000269806
+ vlin        = 0.15158
+ )
