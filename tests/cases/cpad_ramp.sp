cpad post script test ramp
* ============================================================================
*  cpad_ramp.sp    1 uA pulse into a 400 fF pad
* ============================================================================

* injection through an ammeter source
Iinj  0     feed  PULSE(0 1u 100n 1n 1n 600n 2u)
Vinj  feed  pad   0

* pad load
Cpad  pad   0     400f
Rleak pad   0     1T

.control
tran 1n 1u
set wr_singlescale
set wr_vecnames
wrdata cpad.dat v(pad) i(vinj)
.endc

.end
