* lectia model parameters at slow_1p08V_125C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0          = 645.774
+ f1          = 22562.9
+ f2          = 9.56816e+07
+ fz          = -5.23271e+07
+ a0_high     = 1144.04
+ f1_high     = 28920.3
+ f2_high     = 4.3217e+07
+ fz_high     = -1.83784e+08
+ rf          = 22443.8
+ cf          = 1.65327e-12
+ cin         = 3.64556e-13
+ rf_high     = 89775
+ cf_high     = 4.86316e-13
+ cin_high    = 4.02699e-13
+ rforce      = 101.936
+ rforce_high = 3204.33
+ twake       = 3.27122e-09
+ isleep      = 1.34372e-07
+ iactive     = 0.000277569
+ vlin        = 0.157967
+ )
