* lectia TIA loop gain by two injections at the OTA output
.param iin_prog=1u
.include $ROOT/cells/lectia_pdctl.sp
.include $ROOT/cells/lectia_bias.sp
.include $ROOT/cells/lectia_kick.sp
.include $ROOT/cells/lectia_feedback.sp
.include $ROOT/cells/lectia_clamp.sp
.include $ROOT/benches/lectia_env.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc

* ---- the macro's analog blocks, with the loop opened between oa and out
vpd    pd     0      0
xpdctl vdd 0 pd pdi pdb                       lectia_pdctl
xbias  vdd 0 ibias pdi pdb vbp                lectia_bias
xkick  vdd 0 pdb vbp                          lectia_kick
xota   vdd 0 vref iin oa vbp pdi              lectia_ota
vinj   oa     out    0
iinj   0      out    0
xfb    out iin 0                              lectia_feedback
xclamp 0 out pdi                              lectia_clamp
cw1    iin    0      20f
cw2    out    0      20f
cload  out    0      2p

.control
set wr_singlescale
set wr_vecnames
foreach level 1u 24u
  alter iprog dc = $level

  * voltage injection: tv = -v(oa)/v(out)
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 40 10 1g
  let tv = -v(oa)/v(out)
  let tv_re = real(tv)
  let tv_im = imag(tv)

  * current injection: ti = -i(driver)/i(load)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 40 10 1g
  let ti = -i(vinj)/(i(vinj) + 1)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  if $level eq 1u
    wrdata loop_1ua.dat ac1.tv_re ac1.tv_im ti_re ti_im
  else
    wrdata loop_24ua.dat ac3.tv_re ac3.tv_im ti_re ti_im
  end
end
.endc
.end
