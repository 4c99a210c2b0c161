* lectia model parameters at slow_1p08V_125C, written by meas/model.py from that corner's
* transistor runs (the OTA core extracted)
.model lectia_fit lectia_va (
+ a0       = 644.848
+ f1       = 22705.9
+ f2       = 1.03556e+08
+ fz       = -5.15043e+07
+ rf       = 22443.8
+ cf       = 1.65327e-12
+ cin      = 2.8225e-13
+ twake    = 3.19996e-09
+ isleep   = 1.32285e-07
+ iactive  = 0.000275973
+ vlin     = 0.151983
+ )
