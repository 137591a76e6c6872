model fit test RC
* ============================================================================
*  model_rc_ac.sp    closed-loop response of a 20 ns RC
* ============================================================================

Vpad  pad   0     dc 0.9 ac 1

* single pole
Rout  pad   out   1k
Cout  out   0     20p

.control
ac dec 20 10k 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
set wr_singlescale
set wr_vecnames
wrdata ac_rc.dat out_re out_im
.endc

.end
