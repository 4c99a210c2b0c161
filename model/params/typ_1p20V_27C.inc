* lectia model parameters at typ_1p20V_27C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0          = 1133.69
+ f1          = 18927.3
+ f2          = 9.66791e+07
+ fz          = -8.18514e+07
+ a0_high     = 2183.58
+ f1_high     = 22274.3
+ f2_high     = 5.42283e+07
+ fz_high     = -2.54383e+08
+ rf          = 20000.2
+ cf          = 1.50286e-12
+ cin         = 3.7706e-13
+ rf_high     = 80001
+ cf_high     = 4.40103e-13
+ cin_high    = 4.11412e-13
+ rforce      = 56.8145
+ rforce_high = 2678.47
+ twake       = 2.49343e-09
+ isleep      = 1.52424e-08
+ iactive     = 0.000295764
+ vlin        = 0.155737
+ )
