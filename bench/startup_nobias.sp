Start-up on a 10 us supply ramp with IBIAS missing
* ============================================================================
*  startup_nobias.sp    10 us supply ramp, IBIAS open, pad at 0.9 V
* ============================================================================

.include ../spice/gulpadbuffer.spice

.param tstart=0.1u ramp=10u edge=1n

* supply, 50 MHz clock, PD low, pad at 0.9 V
* IBIAS is left open on 10 Mohm, as a chip whose reference never starts.
VDD    vdd 0 pwl(0 0 {tstart} 0 {tstart+ramp} {vdd})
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
save v(ready)
tran 2n 12u
meas tran ready_no_bias_v max v(ready) from=0 to=12u
print ready_no_bias_v
.endc
