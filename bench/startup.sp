Start-up on a fast supply ramp and a slow one
* ============================================================================
*  startup.sp    100 ns and 1 ms supply ramps, pad at 0.9 V
* ============================================================================
* Two transients run one after another on the same netlist, switched by
* alterparam: the whole circuit on a 100 ns ramp with the clock running, and
* gpb_core on a 1 ms ramp with PD and FASTCHG held low by the bench. The
* circuit that is not in use sits at 0 V with its clock stopped, so it adds
* no time steps. The 10 us ramps run in startup_medium.sp and
* startup_nobias.sp, side by side with this deck.

.include ../spice/gulpadbuffer.spice

.param tstart=0.1u ramp=100n slow=1m
.param whole=1 core=0 ibias=10u
.param clockdelay={whole > 0.5 ? 0 : 2m}
.param edge=1n

* whole circuit, supply, bias, 50 MHz clock, PD low, pad at 0.9 V
VDDW   vddw 0 pwl(0 0 {tstart} 0 {tstart+ramp} {vdd*whole})
IBIASW 0 ibiasw {ibias*whole}
RBIASW ibiasw 0 10meg
VCLK   clk_in 0 pulse(0 {vdd*whole} {clockdelay} {edge} {edge} 9n 20n)
RCLK   clk_in clkw 50
VLOW   low_in 0 0
RPDW   low_in pdw 50
VINW   inw 0 {0.9*whole}
RINW   inw padw 50
XWHOLE padw outw ibiasw clkw pdw readyw vddw 0 gulpadbuffer
CLOADW outw 0 5p
CREADY readyw 0 20f

* gpb_core, 1 ms supply ramp, PD and FASTCHG low
VDDC   vddc 0 pwl(0 0 {tstart} 0 {tstart+slow} {vdd*core})
IBIASC 0 ibiasc {ibias*core}
RBIASC ibiasc 0 10meg
RPDC   low_in pdc 50
RFCC   low_in fcc 50
VINC   inc 0 {0.9*core}
RINC   inc padc 50
XCORE  padc outc ibiasc pdc fcc biasokc vddc 0 gpb_core
CLOADC outc 0 5p

.control
set num_threads=1

* ----------------------------------------------------------------------------
*  100 ns ramp, whole circuit
* ----------------------------------------------------------------------------
* READY or BIASOK counts as high above half of its own supply, and only
* above 0.5 V of supply. Below about one NMOS threshold every device is off,
* BIASOK floats near mid-supply at ss_cold, and no gate can read a level.
save v(vddw) v(padw) v(outw) v(readyw)
tran 2n 5u
meas tran fast_ready_at when v(readyw)=0.9 rise=1
meas tran fast_out_end find v(outw) at=4.99u
meas tran fast_pad_end find v(padw) at=4.99u
let fast_invalid = (v(readyw) gt 0.5 * v(vddw)) * (v(vddw) gt 0.5) * (abs(v(outw) - fast_out_end) gt 0.001 * fast_out_end)
meas tran fast_invalid_s integ fast_invalid from=0 to=4.99u
let fast_error = abs(fast_out_end - fast_pad_end) * 1000
let fast_invalid_ns = fast_invalid_s * 1e9
let fast_ready_ns = fast_ready_at * 1e9
set error_fast = "$&fast_error"
set invalid_fast = "$&fast_invalid_ns"
set ready_fast = "$&fast_ready_ns"

* ----------------------------------------------------------------------------
*  1 ms ramp, gpb_core
* ----------------------------------------------------------------------------
* The clock is stopped here, so a 1 us step limit is allowed. The supply
* moves 1.8 mV in that time.
alterparam whole=0
alterparam core=1
reset
save v(vddc) v(padc) v(outc) v(biasokc)
tran 2n 1.05m 0 1u
meas tran slow_out_end find v(outc) at=1.049m
meas tran slow_pad_end find v(padc) at=1.049m
let slow_invalid = (v(biasokc) gt 0.5 * v(vddc)) * (v(vddc) gt 0.5) * (abs(v(outc) - slow_out_end) gt 0.001 * slow_out_end)
meas tran slow_invalid_s integ slow_invalid from=0 to=1.049m
let slow_error = abs(slow_out_end - slow_pad_end) * 1000
let slow_invalid_ns = slow_invalid_s * 1e9

* BIASOK is read from 0.3 ms (0.54 V of supply), so that the first millivolts of
* supply do not count as a rise.
let biasok_above = v(biasokc) - 0.5 * v(vddc)
meas tran biasok_at when biasok_above=0 rise=1 td=0.3m
meas tran slow_biasok_supply find v(vddc) at=biasok_at

* ----------------------------------------------------------------------------
*  Figures
* ----------------------------------------------------------------------------
let error_fast_mv = $error_fast
let error_slow_mv = slow_error
let error_mv = error_fast_mv
if error_slow_mv gt error_mv
  let error_mv = error_slow_mv
end
let ready_fast_ns = $ready_fast
let ready_invalid_ns = $invalid_fast
let biasok_invalid_ns = slow_invalid_ns
let biasok_supply_v = slow_biasok_supply
print error_fast_mv error_slow_mv error_mv
print ready_fast_ns ready_invalid_ns biasok_invalid_ns biasok_supply_v
.endc
