* lectia model parameters at typ_1p20V_27C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0       = 1133.66
+ f1       = 19022.8
+ f2       = 1.04839e+08
+ fz       = -8.03414e+07
+ rf       = 20000.2
+ cf       = 1.50286e-12
+ cin      = 2.93556e-13
+ twake    = 2.41398e-09
+ isleep   = 1.34428e-08
+ iactive  = 0.000293967
+ vlin     = 0.151949
+ )
