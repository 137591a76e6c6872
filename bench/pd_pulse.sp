gulpadbuffer short full-height pulses on PD while tracking
* ============================================================================
*  pd_pulse.sp    short PD pulses that reset the sequencer alone
* ============================================================================
* Pulses of 0.5 to 3 ns reset the sequencer and must never reach the analog
* switches, so OUT must stay within 0.1 % of its value before each pulse.
* The first pulse must meet the analog blocks as they track: FASTCHG low and
* OUT settled, or that pulse meets the macro still waking and counts as a
* miss.
*
* The clock stops after 50 cycles (1.0 us). FASTCHG falls 0.42 to 0.62 us
* after the release at 0.2 us, and OUT settles within 0.1 % 0.37 to 0.77 us
* after it (wake bench at the three corners), so the first pulse comes at
* 1.3 us with the count frozen short of READY. The later pulses meet the
* sequencer reset and FASTCHG high. The same widths meet FASTCHG low with
* the clock running in the runt bench; this short deck is the one that the
* fault pd_pulse_core_on_seq is aimed at (design note 1.51).

.include ../spice/gulpadbuffer.spice
.include ibias_source.spice

.param trel=0.2u edge=1n fast=0.1n quiet=0.3u cycles=50

* pulse starts
.param t_pulse0n5 = 1.3u
.param t_pulse0n7 = {t_pulse0n5+quiet}
.param t_pulse1n  = {t_pulse0n7+quiet}
.param t_pulse2n  = {t_pulse1n+quiet}
.param t_pulse3n  = {t_pulse2n+quiet}
.param tend       = {t_pulse3n+quiet}

* supply and bias
VDD    vdd 0 {vdd}
XIBIAS ibias vdd ibias_source

* release, then full-height pulses with 0.1 ns edges, widths at half height
VPD    pd_in 0 pwl(0 {vdd} {trel} {vdd} {trel+edge} 0
+ {t_pulse0n5} 0 {t_pulse0n5+fast} {vdd} {t_pulse0n5+0.5n} {vdd} {t_pulse0n5+0.5n+fast} 0
+ {t_pulse0n7} 0 {t_pulse0n7+fast} {vdd} {t_pulse0n7+0.7n} {vdd} {t_pulse0n7+0.7n+fast} 0
+ {t_pulse1n}  0 {t_pulse1n+fast}  {vdd} {t_pulse1n+1n}    {vdd} {t_pulse1n+1n+fast}    0
+ {t_pulse2n}  0 {t_pulse2n+fast}  {vdd} {t_pulse2n+2n}    {vdd} {t_pulse2n+2n+fast}    0
+ {t_pulse3n}  0 {t_pulse3n+fast}  {vdd} {t_pulse3n+3n}    {vdd} {t_pulse3n+3n+fast}    0)
RPD    pd_in pd 50

* 50 MHz clock, stopped low once FASTCHG has fallen
VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} 9n 20n {cycles})
RCLK   clk_in clk 50

VIN    in 0 1.4
RIN    in pad 50

XDUT pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD out 0 5p
CREADY ready 0 20f

.csparam t_pulse0n5={t_pulse0n5} t_pulse0n7={t_pulse0n7} t_pulse1n={t_pulse1n}
.csparam t_pulse2n={t_pulse2n} t_pulse3n={t_pulse3n} tend={tend} quiet={quiet}
.csparam half={vdd/2}

.control
set num_threads=1
save v(out) v(ready) v(xdut.fastchg) v(xdut.pd_int)
tran 1n $&tend

* the analog blocks tracking before the first pulse: FASTCHG low, and OUT
* within 0.1 % over the 0.2 us before it
let before_first = t_pulse0n5 - 5n
let settle_from = t_pulse0n5 - 0.2u
meas tran fastchg_first find v(xdut.fastchg) at=$&before_first
meas tran out_first find v(out) at=$&before_first
meas tran out_settle_low min v(out) from=$&settle_from to=$&before_first
meas tran out_settle_high max v(out) from=$&settle_from to=$&before_first
let settle_pct = (out_settle_high - out_settle_low) / out_first * 100
echo "settle_before_first_pct = $&settle_pct"
let misses = (fastchg_first gt $&half) + (settle_pct gt 0.1)
if misses gt 0
  echo "the analog blocks are not tracking before the first pulse"
end

* one check a pulse, up to the next one
let worst = 0
foreach name pulse0n5 pulse0n7 pulse1n pulse2n pulse3n
  let before = t_$name - 5n
  let after = t_$name + quiet - 10n
  meas tran out_before_$name find v(out) at=$&before
  meas tran out_low_$name min v(out) from=$&before to=$&after
  meas tran out_high_$name max v(out) from=$&before to=$&after
  meas tran ready_low_$name min v(ready) from=$&before to=$&after
  meas tran pd_int_peak_$name max v(xdut.pd_int) from=$&before to=$&after
  let error_pct = (out_high_$name - out_low_$name) / out_before_$name * 100
  echo "error_pct_$name = $&error_pct"
  if error_pct gt 0.1
    let misses = misses + 1
  end
  if error_pct gt worst
    let worst = error_pct
  end
end
echo "pulse_error_pct = $&worst"
echo "pulse_misses = $&misses"
.endc

.end
