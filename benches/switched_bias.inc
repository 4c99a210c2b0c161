* ------------------------------------------------------------------------
* switched_bias.inc  reference and bias off in sleep, on before release
* ------------------------------------------------------------------------
* both ramp up in 100 ns and are settled t_lead before pd falls
vvref  vrefs  0      pwl(0 0 {t_release-t_lead-100n} 0 {t_release-t_lead} 0.3)
rvref  vrefs  vref   1k
iibias vbench ibias  pwl(0 0 {t_release-t_lead-100n} 0 {t_release-t_lead} 10u)
ribias ibias  0      10meg
