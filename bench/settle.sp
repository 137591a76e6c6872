settling of a 1 V step into 5 pF
* ============================================================================
*  settle.sp    0.4 to 1.4 V step and back, written for settle.py
* ============================================================================

.include ../spice/gpb_core.spice

.param ibias=10u

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  0 ibias {ibias}
RBIAS  ibias 0 10meg
VPD    pd_in 0 0
RPD    pd_in pd 50
VFC    fc_in 0 0
RFC    fc_in fc 50

* pad steps, 1 ns edges through 50 ohm
VIN    in 0 pwl(0 0.4 1u 0.4 1.001u 1.4 3u 1.4 3.001u 0.4 5u 0.4)
RIN    in pad 50

XDUT pad out ibias pd pd fc biasok vdd 0 gpb_core
CLOAD out 0 5p

.control
set num_threads=1
save v(pad) v(out)
tran 0.5n 5u 0 1n
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(pad) v(out)
.endc
