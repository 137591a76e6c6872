settle post script test RC
* ============================================================================
*  settle_rc.sp    0.4 to 1.4 V pulse into a 50 ns RC
* ============================================================================

* pad pulse with 1 ns edges
Vpad  pad   0     PULSE(0.4 1.4 100n 1n 1n 1u 10u)

* single pole
Rout  pad   out   10k
Cout  out   0     5p

.control
tran 0.5n 2.2u 0 0.5n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(pad) v(out)
.endc

.end
