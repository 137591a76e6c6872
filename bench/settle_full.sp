settling of a full-range step into 5 pF
* ============================================================================
*  settle_full.sp    0.1 V to VDD-0.1 V step and back, for settle.py
* ============================================================================

.include ../spice/gpb_core.spice

.param ibias=10u

.param low=0.1 high={vdd-0.1}

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  0 ibias {ibias}
RBIAS  ibias 0 10meg
VPD    pd_in 0 0
RPD    pd_in pd 50
VFC    fc_in 0 0
RFC    fc_in fc 50

* pad steps, 1 ns edges through 50 ohm
VIN    in 0 pwl(0 {low} 1u {low} 1.001u {high} 3u {high} 3.001u {low} 5u {low})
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
