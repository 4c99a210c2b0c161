* from build/signoff/lectia/spec/model (signoff run signoff/lectia.toml in the CI run in a fresh clone) on commit 94732f9
* lectia model parameters at typ_1p20V_27C, written by meas/model.py from that corner's
* transistor runs (the signal path extracted)
.model lectia_fit lectia_va (
+ a0          = 1133.78
+ f1          = 18908.1
+ f2          = 9.28369e+07
+ fz          = -8.29758e+07
+ a0_high     = 2183.7
+ f1_high     = 22290.9
+ f2_high     = 5.8634e+07
+ fz_high     = -3.30062e+08
+ rf          = 20000.2
+ cf          = 1.50605e-12
+ cin         = 3.65625e-13
+ rf_high     = 80001
+ cf_high     = 4.4128e-13
+ cin_high    = 3.94462e-13
+ rforce      = 56.7951
+ rforce_high = 2673.84
+ twake       = 2.53279e-09
+ isleep      = 1.59707e-08
+ iactive     = 0.000295763
+ vlin        = 0.154221
+ )
