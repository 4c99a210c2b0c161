* ------------------------------------------------------------------------
* ota_cell.sp  small two-stage OTA for the bench input tests
* ------------------------------------------------------------------------
.subckt ota vdd vss inp inn out vbp

* ---- first stage
xm5   tail vbp  vdd  vdd  sg13_lv_pmos w=20u  l=0.7u ng=4
xm1   mir  inn  tail vdd  sg13_lv_pmos w=40u  l=1u   ng=4
xm2   n1   inp  tail vdd  sg13_lv_pmos w=40u  l=1u   ng=4
xm3   mir  mir  vss  vss  sg13_lv_nmos w=4u   l=1u   ng=2
xm4   n1   mir  vss  vss  sg13_lv_nmos w=4u   l=1u   ng=2

* ---- second stage
* xm6   nc   n1   vss  vss  sg13_lv_nmos w=20u  l=0.5u ng=4
xm6   nc   n1   vss  vss  sg13_lv_nmos w=40u  l=0.5u ng=8  as=8.4p ad=7.6p
xmc   out  vcn  nc   vss  sg13_lv_nmos w=40u  l=0.5u ng=8
xm7   out  vbp  vdd  vdd  sg13_lv_pmos w=200u l=0.7u ng=40

* ---- nulling device and its replica
xm6r  rcs  rmid vss  vss  sg13_lv_nmos w=4u   l=0.5u ng=1
xm6d  out  rz   nz   vss  sg13_lv_nmos w=40u  l=0.5u ng=8

* ---- Miller capacitor in two halves
xcc1  nz   out  cap_cmim w=12u l=12u
xcc2  nz2  out  cap_cmim w=15u l=15u
.ends ota
