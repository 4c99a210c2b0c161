* lectia feedback block alone, transfer admittance for the model fit

* ---- out side driven at mid-scale, inn side held at the virtual ground
va     a      0      dc 0.55 ac 1
vb     b      0      dc 0.3
xfb    a      b      0      lectia_feedback

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
let yre = real(i(vb))
let yim = imag(i(vb))
wrdata feedback.dat yre yim
.endc
.end
