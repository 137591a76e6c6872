Start-up on a 10 us supply ramp
* ============================================================================
*  startup_medium.sp    10 us supply ramp, whole circuit, pad at 0.9 V
* ============================================================================

.include ../spice/gulpadbuffer.spice

.param tstart=0.1u ramp=10u edge=1n ibias=10u

* supply, bias, 50 MHz clock, PD low, pad at 0.9 V
VDD    vdd 0 pwl(0 0 {tstart} 0 {tstart+ramp} {vdd})
IBIAS  0 ibias {ibias}
RBIAS  ibias 0 10meg
VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} 9n 20n)
RCLK   clk_in clk 50
VLOW   low_in 0 0
RPD    low_in pd 50
VIN    in 0 0.9
RIN    in pad 50

XDUT pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD out 0 5p
CREADY ready 0 20f

.control
set num_threads=1

* READY counts as high above half of its own supply, and only above 0.5 V of
* supply, where a gate can read a level at all.
save v(vdd) v(pad) v(out) v(ready)
tran 2n 12u
meas tran ready_at when v(ready)=0.9 rise=1
meas tran out_end find v(out) at=11.99u
meas tran pad_end find v(pad) at=11.99u
let invalid = (v(ready) gt 0.5 * v(vdd)) * (v(vdd) gt 0.5) * (abs(v(out) - out_end) gt 0.001 * out_end)
meas tran invalid_s integ invalid from=0 to=11.99u

* figures
let error_mv = abs(out_end - pad_end) * 1000
let ready_ns = ready_at * 1e9
let ready_invalid_ns = invalid_s * 1e9
print error_mv ready_ns ready_invalid_ns
.endc
