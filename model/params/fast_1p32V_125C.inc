* lectia model parameters at fast_1p32V_125C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 636.951
+ f1          = 30833.5
+ f2          = 6.56535e+07
+ fz          = -7.83359e+07
+ a0_high     = 1306.05
+ f1_high     = 34326.2
+ f2_high     = 4.51338e+07
+ fz_high     = -2.83287e+08
+ rf          = 18368.8
+ cf          = 1.35676e-12
+ cin         = 3.91805e-13
+ rf_high     = 73475.4
+ cf_high     = 3.95442e-13
+ cin_high    = 4.18252e-13
+ rforce      = 47.9623
+ rforce_high = 2432.08
+ twake       = 1.85308e-09
+ isleep      = 1.71514e-06
+ iactive     = 0.000317995
+ vlin        = 0.14603
+ )
