* lectia model parameters at fast_1p32V_125C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0       = 637.218
+ f1       = 31040.3
+ f2       = 7.33285e+07
+ fz       = -7.43299e+07
+ rf       = 18368.8
+ cf       = 1.35358e-12
+ cin      = 2.88223e-13
+ twake    = 1.86355e-09
+ isleep   = 1.60056e-06
+ iactive  = 0.000315852
+ vlin     = 0.132255
+ )
