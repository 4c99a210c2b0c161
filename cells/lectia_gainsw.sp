* ------------------------------------------------------------------------
* lectia_gainsw.sp  gain select switches at the virtual-ground end
* ------------------------------------------------------------------------
.subckt lectia_gainsw iin inn x20 x80 g20 g80 vss
* Every switch sits at vref, where an NMOS with its gate at vdd conducts well at 1.08 V and
* -40 C, and one that is off leaks little into inn at 125 C.

* ---- base gain
* force carries up to 25 uA, about 3 mV across it at 1.08 V
xf20  x20  g20  iin  vss  sg13_lv_nmos w=20u  l=0.13u ng=4 as=5.3p  ad=3.8p  ps=12.1u pd=1.52u
* sense carries only the gate current of the input pair
xs20  x20  g20  inn  vss  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ---- second gain
* Force is narrow on purpose. Its 1 to 2 kOhm, against the 1 pF line on iin, isolates the line
* from x80 above about 100 MHz, and the 80 kOhm loop gains 3 deg at fast_1p32V_125C. The pin
* then sits up to 13 mV under vref at 6.25 uA.
xf80  x80  g80  iin  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs80  x80  g80  inn  vss  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lectia_gainsw
