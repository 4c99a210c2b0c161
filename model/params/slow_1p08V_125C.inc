* lectia model parameters at slow_1p08V_125C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 645.783
+ f1          = 22544
+ f2          = 8.99588e+07
+ fz          = -5.28641e+07
+ a0_high     = 1143.14
+ f1_high     = 29024
+ f2_high     = 4.74152e+07
+ fz_high     = -2.21198e+08
+ rf          = 22443.8
+ cf          = 1.65645e-12
+ cin         = 3.85945e-13
+ rf_high     = 89775
+ cf_high     = 4.875e-13
+ cin_high    = 4.18139e-13
+ rforce      = 101.925
+ rforce_high = 3201.9
+ twake       = 3.16883e-09
+ isleep      = 1.36168e-07
+ iactive     = 0.000277571
+ vlin        = 0.16049
+ )
