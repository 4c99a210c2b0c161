* lectia feedback networks alone, transfer admittance for the model fit

* ---- out side driven at mid-scale, each network's own end held at the virtual ground
* The end of the network that is not measured floats, as it rests in the macro.
va     a      0      dc 0.55 ac 1
vb     b      0      dc 0.3
vc     c      0      dc 0.3
xfb    a      b      rest80 0               lectia_feedback
xfb80  a      rest20 c      0               lectia_feedback

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1k 100meg
let yre = real(i(vb))
let yim = imag(i(vb))
wrdata feedback.dat yre yim
let yre = real(i(vc))
let yim = imag(i(vc))
wrdata feedback_high.dat yre yim
.endc
.end
