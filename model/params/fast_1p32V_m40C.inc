* lectia model parameters at fast_1p32V_m40C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0       = 1436.14
+ f1       = 21194.9
+ f2       = 1.02737e+08
+ fz       = -1.22942e+08
+ rf       = 17833.5
+ cf       = 1.35276e-12
+ cin      = 3.07196e-13
+ twake    = 1.4623e-09
+ isleep   = 2.49398e-08
+ iactive  = 0.000320038
+ vlin     = 0.129684
+ )
