* ------------------------------------------------------------------------
* lectia_clamp.sp  output hold in sleep
* ------------------------------------------------------------------------
.subckt lectia_clamp vss out pdi
* holds out at vss, and through the base network inn and iin; small so its drain adds little
* to out
xm1   out  pdi  vss  vss  sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=1.68u pd=1.68u
.ends lectia_clamp
