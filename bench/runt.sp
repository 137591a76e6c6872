gulpadbuffer runts and short pulses on PD while tracking
* ============================================================================
*  runt.sp    PD runts and short pulses after READY and during the count
* ============================================================================
* Each pulse that meets READY high must either drop READY or leave OUT within
* 0.1 % of its value before the pulse. The low runts and the 0.2 ns pulse
* reach neither path. The 0.5 to 3 ns pulses reset the sequencer and BIASOK
* alone, and READY returns about 1.0 us later, once BIASOK has returned and
* 47 edges have been counted. The 10 ns runts from 1.25 V up power the
* analog blocks down as well, and READY returns after 1.2 to 1.4 us.
*
* The 0.5 ns pulse meets READY high. The 0.7, 1, 2 and 3 ns pulses follow it
* 0.35 us apart, during the count that it restarts, each once FASTCHG has
* fallen again (ten CLK edges after BIASOK returns, under 0.3 us after the
* reset), so the analog blocks stand as they do after READY. With READY
* already low such a pulse has no READY to drop, and it must leave OUT
* within 0.1 % outright, which no pulse that reached an analog switch could
* do. A pulse that meets another state than the one planned for it proves
* nothing and counts as a miss.
* That the sequencer resets wholly for such widths is the pd_pulse_seq
* bench's part (design note 1.51).

.include ../spice/gulpadbuffer.spice
.include ibias_source.spice

.param trel=0.2u edge=1n fast=0.1n width=10n
.param quiet=0.35u counting=0.35u reseq=1.2u rewake=1.7u window=0.3u
.param level1=0.65 level2=1.0 level3=1.25 level4={vdd}

* pulse starts
.param t_runt065  = 1.9u
.param t_runt100  = {t_runt065+quiet}
.param t_pulse0n2 = {t_runt100+quiet}
.param t_pulse0n5 = {t_pulse0n2+quiet}
.param t_pulse0n7 = {t_pulse0n5+counting}
.param t_pulse1n  = {t_pulse0n7+counting}
.param t_pulse2n  = {t_pulse1n+counting}
.param t_pulse3n  = {t_pulse2n+counting}
.param t_runt125  = {t_pulse3n+reseq}
.param t_runtvdd  = {t_runt125+rewake}
.param tend       = {t_runtvdd+window+10n}

* supply and bias
VDD    vdd 0 {vdd}
XIBIAS ibias vdd ibias_source

* release, 10 ns runts with 1 ns edges, full-height pulses with 0.1 ns edges
* Widths are taken at half height.
VPD    pd_in 0 pwl(0 {vdd} {trel} {vdd} {trel+edge} 0
+ {t_runt065}  0 {t_runt065+edge}  {level1} {t_runt065+width}  {level1} {t_runt065+width+edge}  0
+ {t_runt100}  0 {t_runt100+edge}  {level2} {t_runt100+width}  {level2} {t_runt100+width+edge}  0
+ {t_pulse0n2} 0 {t_pulse0n2+fast} {vdd}    {t_pulse0n2+0.2n}  {vdd}    {t_pulse0n2+0.2n+fast}  0
+ {t_pulse0n5} 0 {t_pulse0n5+fast} {vdd}    {t_pulse0n5+0.5n}  {vdd}    {t_pulse0n5+0.5n+fast}  0
+ {t_pulse0n7} 0 {t_pulse0n7+fast} {vdd}    {t_pulse0n7+0.7n}  {vdd}    {t_pulse0n7+0.7n+fast}  0
+ {t_pulse1n}  0 {t_pulse1n+fast}  {vdd}    {t_pulse1n+1n}     {vdd}    {t_pulse1n+1n+fast}     0
+ {t_pulse2n}  0 {t_pulse2n+fast}  {vdd}    {t_pulse2n+2n}     {vdd}    {t_pulse2n+2n+fast}     0
+ {t_pulse3n}  0 {t_pulse3n+fast}  {vdd}    {t_pulse3n+3n}     {vdd}    {t_pulse3n+3n+fast}     0
+ {t_runt125}  0 {t_runt125+edge}  {level3} {t_runt125+width}  {level3} {t_runt125+width+edge}  0
+ {t_runtvdd}  0 {t_runtvdd+edge}  {level4} {t_runtvdd+width}  {level4} {t_runtvdd+width+edge}  0)
RPD    pd_in pd 50
VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} 9n 20n)
RCLK   clk_in clk 50

VIN    in 0 1.4
RIN    in pad 50

XDUT pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD out 0 5p
CREADY ready 0 20f

.csparam t_runt065={t_runt065} t_runt100={t_runt100} t_pulse0n2={t_pulse0n2}
.csparam t_pulse0n5={t_pulse0n5} t_pulse0n7={t_pulse0n7} t_pulse1n={t_pulse1n}
.csparam t_pulse2n={t_pulse2n} t_pulse3n={t_pulse3n} t_runt125={t_runt125}
.csparam t_runtvdd={t_runtvdd} tend={tend} window={window} half={vdd/2}

.control
set num_threads=1
save v(out) v(ready) v(xdut.fastchg) v(xdut.pd_int) v(xdut.xpdb.delay)
tran 1n $&tend

* one check a pulse
* Each pulse is planned to meet READY high (after READY) or the count with
* FASTCHG low (during the count), and a pulse that meets anything else
* proves nothing and counts as a miss.
let misses = 0
foreach name runt065 runt100 pulse0n2 pulse0n5 runt125 runtvdd
  let counting_$name = 0
end
foreach name pulse0n7 pulse1n pulse2n pulse3n
  let counting_$name = 1
end
foreach name runt065 runt100 pulse0n2 pulse0n5 pulse0n7 pulse1n pulse2n pulse3n runt125 runtvdd
  let before = t_$name - 5n
  let after = t_$name + window
  meas tran ready_pre_$name find v(ready) at=$&before
  meas tran fastchg_pre_$name find v(xdut.fastchg) at=$&before
  meas tran fastchg_peak_$name max v(xdut.fastchg) from=$&before to=$&after
  meas tran out_before_$name find v(out) at=$&before
  meas tran out_low_$name min v(out) from=$&before to=$&after
  meas tran out_high_$name max v(out) from=$&before to=$&after
  meas tran ready_low_$name min v(ready) from=$&before to=$&after
  meas tran pd_int_peak_$name max v(xdut.pd_int) from=$&before to=$&after
  meas tran delay_peak_$name max v(xdut.xpdb.delay) from=$&before to=$&after
  let error_pct = (out_high_$name - out_low_$name) / out_before_$name * 100
  let fell = ready_low_$name lt $&half
  let reset_seen = fastchg_peak_$name gt $&half
  echo "error_pct_$name = $&error_pct"
  echo "ready_fell_$name = $&fell"
  echo "fastchg_rose_$name = $&reset_seen"

  if counting_$name
    * during the count: READY low and FASTCHG low, and OUT stays in its band
    if (ready_pre_$name gt $&half) or (fastchg_pre_$name gt $&half)
      echo "$name does not meet the count with FASTCHG low"
      let misses = misses + 1
    else
      if error_pct gt 0.1
        let misses = misses + 1
      end
    end
  else
    * after READY: READY falls, or OUT stays in its band
    if ready_pre_$name lt $&half
      echo "READY is low before $name"
      let misses = misses + 1
    else
      if (fell eq 0) and (error_pct gt 0.1)
        let misses = misses + 1
      end
    end
  end
end
echo "runt_misses = $&misses"
.endc

.end
