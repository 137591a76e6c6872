whole-circuit frame: wake, then track a staircase
* ============================================================================
*  frame.sp    PD release, READY, staircase and rail steps
* ============================================================================
* The staircase runs 0.4 to 1.4 V and back in 0.25 V steps of 0.5 us, then
* the pad goes to 0.1 V and to VDD - 0.1 V for 1 us each. Each error is read
* 10 ns before the next edge. The staircase starts at 2.0 us, 0.44 us after
* the latest READY of the three corners (ss_cold). A 1 V step settles to
* 0.1 % within 450 ns at every corner (settle bench), so 0.5 us steps of
* 0.25 V still settle, and test the tracking harder than the 0.8 us steps
* that this bench first used (design note 1.51).

.include ../spice/gulpadbuffer.spice
.include ibias_source.spice

.param ibias=10u

.param trel=0.2u tstair=2.0u dwell=0.5u rail=1u
.param t1={tstair} t2={t1+dwell} t3={t2+dwell} t4={t3+dwell} t5={t4+dwell}
.param t6={t5+dwell} t7={t6+dwell} t8={t7+dwell} t9={t8+dwell} t10={t9+rail} tend={t10+rail}
.param edge=1n

* supply and bias
VDD    vdd 0 {vdd}
XIBIAS ibias vdd ibias_source ibias={ibias}
* power-down release and 50 MHz clock, through 50 ohm
VPD    pd_in 0 pwl(0 {vdd} {trel} {vdd} {trel+edge} 0)
RPD    pd_in pd 50
VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} 9n 20n)
RCLK   clk_in clk 50

* pad staircase
VIN    in 0 pwl(0 0.4 {t1} 0.4 {t1+edge} 0.65 {t2} 0.65 {t2+edge} 0.9 {t3} 0.9 {t3+edge} 1.15
+ {t4} 1.15 {t4+edge} 1.4 {t5} 1.4 {t5+edge} 1.15 {t6} 1.15 {t6+edge} 0.9 {t7} 0.9 {t7+edge} 0.65
+ {t8} 0.65 {t8+edge} 0.4 {t9} 0.4 {t9+edge} 0.1 {t10} 0.1 {t10+edge} {vdd-0.1})
RIN    in pad 50

XDUT pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD out 0 5p
CREADY ready 0 20f

.csparam trel={trel} tend={tend} half={vdd/2}
.csparam t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7} t8={t8} t9={t9} t10={t10}

.control
set num_threads=1
save v(pad) v(out) v(ready)
tran 1n $&tend

* READY after the power-down release
meas tran ready_at when v(ready)=$&half rise=1
let ready_ns = (ready_at - trel) * 1e9
print ready_ns

* error at the end of every step
let stair_worst = 0
foreach k 1 2 3 4 5 6 7 8 9
  let probe = t$k - 10n
  meas tran out_at find v(out) at=$&probe
  meas tran pad_at find v(pad) at=$&probe
  let error = abs(out_at - pad_at) * 1000
  if error gt stair_worst
    let stair_worst = error
  end
end
let probe = t10 - 10n
meas tran out_low find v(out) at=$&probe
meas tran pad_low find v(pad) at=$&probe
let probe = tend - 10n
meas tran out_high find v(out) at=$&probe
meas tran pad_high find v(pad) at=$&probe
let rail_error_mv = abs(out_low - pad_low) * 1000
let rail_high_mv = abs(out_high - pad_high) * 1000
if rail_high_mv gt rail_error_mv
  let rail_error_mv = rail_high_mv
end

* the figure stands only if READY rose
let stair_error_mv = stair_worst + 0 * ready_ns
let track_error_mv = stair_error_mv
if rail_error_mv gt track_error_mv
  let track_error_mv = rail_error_mv
end
print stair_error_mv rail_error_mv track_error_mv

* waveform for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata frame.dat v(pad) v(out) v(ready)
.endc
