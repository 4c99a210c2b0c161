* lectia model parameters at fast_1p32V_m40C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0          = 1435.68
+ f1          = 21086.3
+ f2          = 9.54115e+07
+ fz          = -1.2585e+08
+ a0_high     = 2841.71
+ f1_high     = 24089.7
+ f2_high     = 6.29831e+07
+ fz_high     = -3.39163e+08
+ rf          = 17833.5
+ cf          = 1.35276e-12
+ cin         = 3.92114e-13
+ rf_high     = 71334.2
+ cf_high     = 3.94001e-13
+ cin_high    = 4.23014e-13
+ rforce      = 38.195
+ rforce_high = 2331.79
+ twake       = 1.62007e-09
+ isleep      = 3.18246e-08
+ iactive     = 0.000322046
+ vlin        = 0.141733
+ )
