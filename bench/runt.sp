gulpadbuffer runt pulses on PD while tracking
* ============================================================================
*  runt.sp    10 ns runts on PD after READY, READY or OUT
* ============================================================================
* Each runt must either drop READY or leave OUT within 0.1 % of its value
* before the runt. Runts are 1.5 us apart, so a runt that resets the
* sequencer is followed by a full wake-up before the next.

.include ../spice/gulpadbuffer.spice

.param trel=0.2u edge=1n width=10n gap=1.5u
.param t1=1.6u t2={t1+gap} t3={t2+gap} t4={t3+gap} tend={t4+gap}
.param level1=0.65 level2=1.0 level3=1.25 level4={vdd}

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg

* release, then runts of rising height, through 50 ohm
VPD    pd_in 0 pwl(0 {vdd} {trel} {vdd} {trel+edge} 0
+ {t1} 0 {t1+edge} {level1} {t1+width} {level1} {t1+width+edge} 0
+ {t2} 0 {t2+edge} {level2} {t2+width} {level2} {t2+width+edge} 0
+ {t3} 0 {t3+edge} {level3} {t3+width} {level3} {t3+width+edge} 0
+ {t4} 0 {t4+edge} {level4} {t4+width} {level4} {t4+width+edge} 0)
RPD    pd_in pd 50
VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} 9n 20n)
RCLK   clk_in clk 50

VIN    in 0 1.4
RIN    in pad 50

XDUT pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD out 0 5p
CREADY ready 0 20f

.csparam t1={t1} t2={t2} t3={t3} t4={t4} tend={tend} half={vdd/2}

.control
set num_threads=1
save v(out) v(ready) v(xdut.pd_int)
tran 1n $&tend

* READY must be up before the first runt, or the test proves nothing
let misses = 0
meas tran ready_first find v(ready) at=$&t1
if ready_first lt $&half
  echo "READY is low before the first runt"
  let misses = 100
end

* one check a runt
foreach k 1 2 3 4
  let before = t$k - 5n
  let after = t$k + 300n
  meas tran out_before_$k find v(out) at=$&before
  meas tran out_low_$k min v(out) from=$&before to=$&after
  meas tran out_high_$k max v(out) from=$&before to=$&after
  meas tran ready_low_$k min v(ready) from=$&before to=$&after
  meas tran pd_int_peak_$k max v(xdut.pd_int) from=$&before to=$&after
  let error_pct = (out_high_$k - out_low_$k) / out_before_$k * 100
  let fell = ready_low_$k lt $&half
  echo "error_pct_runt$k = $&error_pct"
  echo "ready_fell_runt$k = $&fell"
  if (fell eq 0) and (error_pct gt 0.1)
    let misses = misses + 1
  end
end
echo "runt_misses = $&misses"
.endc

.end
