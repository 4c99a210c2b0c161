* lectia TIA loop gain by two injections at the OTA output, at both gains
.param iin_prog=1u
.include $ROOT/cells/lectia_pdctl.sp
.include $ROOT/cells/lectia_test.sp
.include $ROOT/cells/lectia_bias.sp
.include $ROOT/cells/lectia_kick.sp
.include $ROOT/cells/lectia_feedback.sp
.include $ROOT/cells/lectia_gainsw.sp
.include $ROOT/cells/lectia_clamp.sp
.include $ROOT/build/macro/lectia_wired.sp
.include $ROOT/benches/supplies.inc
.include $ROOT/benches/steady_bias.inc
.include $ROOT/benches/input_mirror.inc

* ---- the macro's analog blocks, with the loop opened between oa and out
vpd    pd     0      0
xpdctl vdd 0 pd pdi pdb                       lectia_pdctl
xtest  vdd 0 ibias vref iin 0 0 pdi nbias vbp lectia_test
xbias  vdd 0 nbias pdi pdb vbp                lectia_bias
.nodeset v(nbias)=0.35
xkick  vdd 0 pdb vbp                          lectia_kick
xota   vdd 0 vref inn oa vbp pdi g20 g80      lectia_ota
vinj   oa     out    0
iinj   0      out    0
xfb    out x20 x80 0                          lectia_feedback
xsw    iin inn x20 x80 g20 g80 0              lectia_gainsw
xclamp 0 out pdi                              lectia_clamp
* the macro's straps from its extraction, clk, gain, test, ready and the test selects at vss
xstraps vdd 0 pd 0 0 0 vref ibias iin out 0 pdi pdb vbp inn x20 x80 g20 g80 nbias 0 0 lectia_straps
cload  out    0      2p
* coupling from out to the input line outside the macro, none unless a sweep sets it
.param c_out_iin=0
cext   out    iin    {c_out_iin}

* ---- the select as the sequencer's cells drive it, base gain first
vsel   sel    0      0
bg20   g20s   0      v = v(vbench)*(1 - v(sel))
rg20   g20s   g20    100
bg80   g80s   0      v = v(vbench)*v(sel)
rg80   g80s   g80    100

.control
set wr_singlescale
set wr_vecnames
foreach gain 0 1
  alter vsel dc = $gain
  if $gain eq 1
    set levels = ( 0.25 3.1 6 )
    set prefix = loop_high
  else
    set levels = ( 1 12.5 24 )
    set prefix = loop
  end
  foreach level $levels
    alter iprog dc = {$level}u

    * voltage injection: tv = -v(oa)/v(out)
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 40 10 1g
    let tv = -v(oa)/v(out)
    let tv_re = real(tv)
    let tv_im = imag(tv)
    set injected = $curplot

    * current injection: ti = -i(driver)/i(load)
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 40 10 1g
    let ti = -i(vinj)/(i(vinj) + 1)
    let ti_re = real(ti)
    let ti_im = imag(ti)
    wrdata {$prefix}_{$level}ua.dat {$injected}.tv_re {$injected}.tv_im ti_re ti_im
  end
end
.endc
.end
