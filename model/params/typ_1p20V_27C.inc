* lectia model parameters at typ_1p20V_27C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 1133.78
+ f1          = 18908
+ f2          = 9.2633e+07
+ fz          = -8.30667e+07
+ a0_high     = 2183.7
+ f1_high     = 22291.3
+ f2_high     = 5.86034e+07
+ fz_high     = -3.34245e+08
+ rf          = 20000.2
+ cf          = 1.50605e-12
+ cin         = 3.97123e-13
+ rf_high     = 80001
+ cf_high     = 4.4128e-13
+ cin_high    = 4.26836e-13
+ rforce      = 56.8109
+ rforce_high = 2676.86
+ twake       = 2.45781e-09
+ isleep      = 1.59212e-08
+ iactive     = 0.000295764
+ vlin        = 0.156996
+ )
