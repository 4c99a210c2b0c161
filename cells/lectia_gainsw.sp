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
* A 2.4 kOhm rppd in series with the force switch isolates the 1 pF line on iin from x80 above
* about 70 MHz, and the 80 kOhm loop gains 3 deg at fast_1p32V_125C. A 0.5 um switch alone did
* the same but reached 6.5 kOhm at slow_1p08V_m40C, 41 mV at the pin. With the rppd the drop
* at 6.25 uA is 14 to 21 mV over the corners.
xf80  x80  g80  f80  vss  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrf80 f80  iin  vss  rppd w=1u l=9u b=0
xs80  x80  g80  inn  vss  sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lectia_gainsw
