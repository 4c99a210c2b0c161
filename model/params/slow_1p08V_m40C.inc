* lectia model parameters at slow_1p08V_m40C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0       = 1320.77
+ f1       = 16694.7
+ f2       = 1.26619e+08
+ fz       = -8.30253e+07
+ rf       = 21788.3
+ cf       = 1.65227e-12
+ cin      = 2.97419e-13
+ twake    = 3.18166e-09
+ isleep   = 6.041e-10
+ iactive  = 0.000268176
+ vlin     = 0.135021
+ )
