gulpadbuffer PD pulses of 5 to 50 ns during the count and after READY
* ============================================================================
*  pd_biasok.sp    BIASOK and reset_n after PD pulses
* ============================================================================
* A first pulse meets READY high (FASTCHG low), and then each width meets
* the count, once the sequencer has left its reset and counted two edges
* (FASTCHG still high). The analog blocks see the sequencer's state only
* through FASTCHG, so the two cover both of its levels. After each pulse
* BIASOK must rise exactly once, and reset_n, the sequencer's reset, must
* have no pulse shorter than 1 ns. A pulse that meets another state than the
* one planned for it proves nothing and counts as a miss. READY must never be
* high while OUT is off its final value by more than 0.1 %, and the pulse
* after READY must drop READY.
*
* The clock runs through the wake-up to READY and then only in bursts of
* four edges before each pulse during the count, because every counted edge
* costs about a second of CPU.

.include ../spice/gulpadbuffer.spice
.include ibias_source.spice

.param width_ready=7.5n
.param trel=0.2u edge=1n fast=0.1n period=20n burst={4*period}
.param gap_ready=0.4u gap_5n=0.3u gap_7n5=0.4u gap_10n=0.44u gap_20n=0.56u gap_50n=0.6u

* pulse starts, 7 ns into the low half of CLK
* Each gap leaves more than 100 ns between the latest return of BIASOK at
* the three corners (79, 173, 242, 359 and 464 ns after the 5, 7.5, 10, 20
* and 50 ns pulses) and the burst, which opens 85 ns ahead of the next
* pulse. READY rises by 1.56 us at ss_cold.
.param t_ready = {1.7u+17n}
.param t_5n    = {t_ready+gap_ready}
.param t_7n5   = {t_5n+gap_5n}
.param t_10n   = {t_7n5+gap_7n5}
.param t_20n   = {t_10n+gap_10n}
.param t_50n   = {t_20n+gap_20n}
.param tend    = {t_50n+gap_50n}

* supply and bias
VDD    vdd 0 {vdd}
XIBIAS ibias vdd ibias_source

* release, then full-height pulses with 0.1 ns edges, widths at half height
VPD    pd_in 0 pwl(0 {vdd} {trel} {vdd} {trel+edge} 0
+ {t_ready} 0 {t_ready+fast} {vdd} {t_ready+width_ready} {vdd} {t_ready+width_ready+fast} 0
+ {t_5n}    0 {t_5n+fast}    {vdd} {t_5n+5n}           {vdd} {t_5n+5n+fast}           0
+ {t_7n5}   0 {t_7n5+fast}   {vdd} {t_7n5+7.5n}        {vdd} {t_7n5+7.5n+fast}        0
+ {t_10n}   0 {t_10n+fast}   {vdd} {t_10n+10n}         {vdd} {t_10n+10n+fast}         0
+ {t_20n}   0 {t_20n+fast}   {vdd} {t_20n+20n}         {vdd} {t_20n+20n+fast}         0
+ {t_50n}   0 {t_50n+fast}   {vdd} {t_50n+50n}         {vdd} {t_50n+50n+fast}         0)
RPD    pd_in pd 50

* 50 MHz clock in bursts
* The gate opens and closes while CLK is low, so every edge is whole.
VCLKR  clk_raw 0 pulse(0 1 0 {edge} {edge} {period/2-edge} {period})
VGATE  gate 0 pwl(0 1 {t_ready-5n} 1 {t_ready-4n} 0
+ {t_5n-burst-5n}   0 {t_5n-burst-4n}   1 {t_5n-5n}   1 {t_5n-4n}   0
+ {t_7n5-burst-5n}  0 {t_7n5-burst-4n}  1 {t_7n5-5n}  1 {t_7n5-4n}  0
+ {t_10n-burst-5n}  0 {t_10n-burst-4n}  1 {t_10n-5n}  1 {t_10n-4n}  0
+ {t_20n-burst-5n}  0 {t_20n-burst-4n}  1 {t_20n-5n}  1 {t_20n-4n}  0
+ {t_50n-burst-5n}  0 {t_50n-burst-4n}  1 {t_50n-5n}  1 {t_50n-4n}  0)
BCLK   clk_in 0 v = {vdd} * v(clk_raw) * v(gate)
RCLK   clk_in clk 50

VIN    in 0 1.4
RIN    in pad 50

XDUT pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD out 0 5p
CREADY ready 0 20f

.csparam t_5n={t_5n} t_7n5={t_7n5} t_10n={t_10n} t_20n={t_20n} t_50n={t_50n}
.csparam t_ready={t_ready} tend={tend}
.csparam half={vdd/2} low_level={vdd/10} trel={trel}

.control
set num_threads=1
save v(out) v(ready) v(xdut.biasok) v(xdut.xseq.reset_n) v(xdut.xseq.released)
tran 0.5n $&tend

let n = length(time)
let hold = time[1,n-1] - time[0,n-2]
let misses = 0

* ----------------------------------------------------------------------------
*  State before each pulse
* ----------------------------------------------------------------------------
foreach name 5n 7n5 10n 20n 50n
  let before = t_$name - 2n
  meas tran ready_pre_$name find v(ready) at=$&before
  meas tran released_pre_$name find v(xdut.xseq.released) at=$&before
  if (ready_pre_$name gt $&half) or (released_pre_$name lt $&half)
    echo "the $name pulse does not meet the count"
    let misses = misses + 1
  end
end
let before = t_ready - 2n
meas tran ready_pre_ready find v(ready) at=$&before
if ready_pre_ready lt $&half
  echo "READY is low before the pulse after READY"
  let misses = misses + 1
end

* ----------------------------------------------------------------------------
*  BIASOK rises after each pulse
* ----------------------------------------------------------------------------
let above = v(xdut.biasok) gt half
let rise = (above[1,n-1] - above[0,n-2]) gt 0.5
* each pulse is followed up to the next one
let end_5n = t_7n5
let end_7n5 = t_10n
let end_10n = t_20n
let end_20n = t_50n
let end_50n = tend
let end_ready = t_5n
foreach name 5n 7n5 10n 20n 50n ready
  let inside = (time[1,n-1] ge t_$name) * (time[1,n-1] lt end_$name)
  let rises_$name = floor(mean(rise * inside) * (n - 1) + 0.5)
  let rises = rises_$name
  echo "biasok_rises_$name = $&rises"
  if rises_$name gt 0
    let from = t_$name
    meas tran biasok_back_$name when v(xdut.biasok)=$&half rise=1 from=$&from
    let back_ns = (biasok_back_$name - t_$name) * 1e9
    echo "biasok_back_ns_$name = $&back_ns"
  end
  if rises_$name ne 1
    let misses = misses + 1
  end
end
echo "biasok_misses = $&misses"

* ----------------------------------------------------------------------------
*  reset_n pulses shorter than 1 ns
* ----------------------------------------------------------------------------
* reset_n is timed at a tenth of VDD, so a runt that never reaches half
* height still counts. Each pulse is the time from one rise to the next fall.
let above = v(xdut.xseq.reset_n) gt low_level
let after_release = time[1,n-1] ge trel
let rise = ((above[1,n-1] - above[0,n-2]) gt 0.5) * after_release
let fall = ((above[0,n-2] - above[1,n-1]) gt 0.5) * after_release
let rise_time = vecmax(time) + 1
let runts = 0
let shortest = 1
let index = 0
while index lt n - 1
  if rise[index]
    let rise_time = time[index + 1]
  end
  if fall[index] and (time[index + 1] gt rise_time)
    let high_for = time[index + 1] - rise_time
    if high_for lt 1n
      let runts = runts + 1
    end
    if high_for lt shortest
      let shortest = high_for
    end
  end
  let index = index + 1
end
let shortest_ns = shortest * 1e9
echo "reset_runts = $&runts"
echo "reset_shortest_ns = $&shortest_ns"

* ----------------------------------------------------------------------------
*  OUT against READY
* ----------------------------------------------------------------------------
* OUT settles on the same 1.4 V throughout, so READY must never be high
* while OUT is off its value before the first pulse by more than 0.1 %.
let before = t_ready - 2n
meas tran out_final find v(out) at=$&before
let out_error = abs(v(out) - out_final) / out_final
let invalid = (v(ready) gt half) * (out_error gt 0.001)
let ready_invalid_ns = mean(invalid[1,n-1] * hold) * (n - 1) * 1e9
let after = t_5n - 1n
meas tran ready_min_after min v(ready) from=$&t_ready to=$&after
let out_misses = (ready_invalid_ns gt 0) + (ready_min_after gt $&half)
echo "ready_invalid_ns = $&ready_invalid_ns"
echo "out_misses = $&out_misses"
.endc

.end
