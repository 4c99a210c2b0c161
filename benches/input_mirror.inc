* ------------------------------------------------------------------------
* input_mirror.inc  input current drawn through a kit NMOS mirror
* ------------------------------------------------------------------------
* the programmed current iprog is only nominal; vmeas measures what reaches iin,
* vsrc what the mirror draws from the line
iprog  vbench ndio   {iin_prog}
xmd    ndio   ndio   0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
xmo    drain  ndio   0 0 sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=4.68u pd=4.68u
vsrc   line   drain  0
cline  line   0      1p
vmeas  iin    line   0
