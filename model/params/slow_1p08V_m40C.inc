* lectia model parameters at slow_1p08V_m40C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0          = 1321.43
+ f1          = 16612.5
+ f2          = 1.30124e+08
+ fz          = -8.57709e+07
+ a0_high     = 2333.88
+ f1_high     = 21288.6
+ f2_high     = 6.09633e+07
+ fz_high     = -3.00962e+08
+ rf          = 21788.3
+ cf          = 1.65227e-12
+ cin         = 3.80184e-13
+ rf_high     = 87153.1
+ cf_high     = 4.85984e-13
+ cin_high    = 4.20604e-13
+ rforce      = 110.866
+ rforce_high = 3189.38
+ twake       = 3.28276e-09
+ isleep      = 7.27792e-10
+ iactive     = 0.000269806
+ vlin        = 0.142249
+ )
