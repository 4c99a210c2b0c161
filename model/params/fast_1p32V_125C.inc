* lectia model parameters at fast_1p32V_125C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0          = 635.909
+ f1          = 30914.3
+ f2          = 6.80577e+07
+ fz          = -7.53326e+07
+ a0_high     = 1337.96
+ f1_high     = 33445.4
+ f2_high     = 4.15207e+07
+ fz_high     = -2.33551e+08
+ rf          = 18368.8
+ cf          = 1.35358e-12
+ cin         = 3.72198e-13
+ rf_high     = 73475.4
+ cf_high     = 3.9427e-13
+ cin_high    = 3.96243e-13
+ rforce      = 47.9631
+ rforce_high = 2432.68
+ twake       = 1.87909e-09
+ isleep      = 1.72176e-06
+ iactive     = 0.000318
+ vlin        = 0.139151
+ )
