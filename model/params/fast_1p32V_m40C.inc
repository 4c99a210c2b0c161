* lectia model parameters at fast_1p32V_m40C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 1436.2
+ f1          = 21056.5
+ f2          = 9.23295e+07
+ fz          = -1.28915e+08
+ a0_high     = 2842.04
+ f1_high     = 24097.2
+ f2_high     = 6.63962e+07
+ fz_high     = -5.18375e+08
+ rf          = 17833.5
+ cf          = 1.35594e-12
+ cin         = 4.11097e-13
+ rf_high     = 71334.2
+ cf_high     = 3.95171e-13
+ cin_high    = 4.39276e-13
+ rforce      = 38.1935
+ rforce_high = 2330.96
+ twake       = 1.67307e-09
+ isleep      = 2.98006e-08
+ iactive     = 0.000322041
+ vlin        = 0.144543
+ )
