* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 47874bf
* lectia model parameters at typ_1p20V_27C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 1095.99
+ f1          = 18253.4
+ f2          = 9.01676e+07
+ fz          = -7.65517e+07
+ a0_high     = 2177.92
+ f1_high     = 20886.9
+ f2_high     = 5.58222e+07
+ fz_high     = -3.08884e+08
+ rf          = 20000.2
+ cf          = 1.50605e-12
+ cin         = 3.74422e-13
+ rf_high     = 80001
+ cf_high     = 4.4128e-13
+ cin_high    = 4.04267e-13
+ rforce      = 56.7141
+ rforce_high = 2674.43
+ twake       = 2.14274e-09
+ isleep      = 1.70327e-08
+ iactive     = 0.000285557
+ vlin        = 0.22518
+ )
