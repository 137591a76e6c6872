Start-up on a fast supply ramp
* ============================================================================
*  startup.sp    100 ns supply ramp, whole circuit, pad at 0.9 V
* ============================================================================
* The 10 us ramps run in startup_medium.sp and startup_nobias.sp, and the
* 1 ms ramp on gpb_core in startup_slow.sp, side by side with this deck. Each
* deck holds only its own circuit, because ngspice evaluates every device of
* a netlist at every time step, idle or not.
*
* READY rises 1.30 to 1.52 us after the start at the three corners, and the
* run ends 3 us after it, the window that the plan gives a wake-up. OUT at
* 3 us lay within 3 uV of OUT at 5 us at every corner (design note 1.51).

.include ../spice/gulpadbuffer.spice

.param tstart=0.1u ramp=100n ibias=10u edge=1n
.param tend=3u

* whole circuit, supply, bias, 50 MHz clock, PD low, pad at 0.9 V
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

.csparam tend={tend} tlast={tend-10n}

.control
set num_threads=1

* READY counts as high above half of its own supply, and only above 0.5 V of
* supply. Below about one NMOS threshold every device is off, BIASOK floats
* near mid-supply at ss_cold, and no gate can read a level.
save v(vdd) v(pad) v(out) v(ready)
tran 2n $&tend
meas tran ready_at when v(ready)=0.9 rise=1
meas tran out_end find v(out) at=$&tlast
meas tran pad_end find v(pad) at=$&tlast
let invalid = (v(ready) gt 0.5 * v(vdd)) * (v(vdd) gt 0.5) * (abs(v(out) - out_end) gt 0.001 * out_end)
meas tran invalid_s integ invalid from=0 to=$&tlast

* figures
let error_mv = abs(out_end - pad_end) * 1000
let ready_fast_ns = ready_at * 1e9
let ready_invalid_ns = invalid_s * 1e9
print error_mv ready_fast_ns ready_invalid_ns
.endc
