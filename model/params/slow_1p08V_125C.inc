* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 94732f9
* lectia model parameters at slow_1p08V_125C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 645.782
+ f1          = 22543.9
+ f2          = 9.02047e+07
+ fz          = -5.28106e+07
+ a0_high     = 1143.14
+ f1_high     = 29022.7
+ f2_high     = 4.74316e+07
+ fz_high     = -2.18958e+08
+ rf          = 22443.8
+ cf          = 1.65645e-12
+ cin         = 3.54395e-13
+ rf_high     = 89775
+ cf_high     = 4.875e-13
+ cin_high    = 3.86067e-13
+ rforce      = 101.886
+ rforce_high = 3196.85
+ twake       = 3.31028e-09
+ isleep      = 1.35885e-07
+ iactive     = 0.000277566
+ vlin        = 0.153445
+ )
