buffer offset at mid-range
* ============================================================================
*  offset.sp    DC offset at 0.9 V input, one mismatch sample a run
* ============================================================================

.include ../spice/buffer.spice

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
VPD    pd 0 0
VFC    fc 0 0

VIN    in 0 0.9
RIN    in inp 50

XDUT inp out ibias pd fc biasok vdd 0 buffer
CLOAD out 0 5p

.control
set num_threads=1
op
let offset_mv = (v(out) - v(inp)) * 1000
print offset_mv
.endc
