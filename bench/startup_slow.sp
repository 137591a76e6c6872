Start-up of gpb_core on a slow supply ramp
* ============================================================================
*  startup_slow.sp    1 ms supply ramp, gpb_core, pad at 0.9 V
* ============================================================================
* A 1 ms ramp with the clock running would take some 50,000 clock cycles on
* the sequencer's transistors, so this ramp runs on gpb_core alone, with PD
* and FASTCHG held low by the bench. BIASOK stands in for READY: the
* sequencer would start its count on it.

.include ../spice/gulpadbuffer.spice

.param tstart=0.1u slow=1m ibias=10u

VDD    vdd 0 pwl(0 0 {tstart} 0 {tstart+slow} {vdd})
IBIAS  0 ibias {ibias}
RBIAS  ibias 0 10meg
VLOW   low_in 0 0
RPD    low_in pd 50
RFC    low_in fc 50
VIN    in 0 0.9
RIN    in pad 50
XCORE  pad out ibias pd pd fc biasok vdd 0 gpb_core
CLOAD  out 0 5p

.control
set num_threads=1

* No clock runs here, so a 1 us step limit is allowed. The supply moves
* 1.8 mV in that time.
save v(vdd) v(pad) v(out) v(biasok)
tran 2n 1.05m 0 1u
meas tran out_end find v(out) at=1.049m
meas tran pad_end find v(pad) at=1.049m
let invalid = (v(biasok) gt 0.5 * v(vdd)) * (v(vdd) gt 0.5) * (abs(v(out) - out_end) gt 0.001 * out_end)
meas tran invalid_s integ invalid from=0 to=1.049m

* BIASOK is read from 0.3 ms (0.54 V of supply), so that the first
* millivolts of supply do not count as a rise.
let biasok_above = v(biasok) - 0.5 * v(vdd)
meas tran biasok_at when biasok_above=0 rise=1 td=0.3m
meas tran biasok_supply_v find v(vdd) at=biasok_at

* figures
let error_mv = abs(out_end - pad_end) * 1000
let biasok_invalid_ns = invalid_s * 1e9
print error_mv biasok_invalid_ns biasok_supply_v
.endc
