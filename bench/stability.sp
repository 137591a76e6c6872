buffer loop stability over the input range
* ============================================================================
*  stability.sp    loop gain into 5 pF at every input level
* ============================================================================
* The loop is opened by a series AC source between OUT and INN. The pair
* gates load OUT with well under 1 pF, so the error of the voltage injection
* stays within a few percent.

.include ../spice/buffer.spice

.param ibias=10u

.param step=0.025
.csparam supply={vdd}
.csparam step={step}
.csparam npoints={floor(vdd/step + 1e-6) + 1}

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  0 ibias {ibias}
RBIAS  ibias 0 10meg
VPD    pd 0 0
VFC    fc 0 0

* input level, driven through 50 ohm
* The DC value serves the operating points and AC runs. The slow ramp serves
* the tail currents: a DC sweep fell back to a whole operating-point search
* at every point in the HSPICE mode that signoff runs ngspice in (as in the
* overlap bench), and at 9 mV/us the output lags the input by well under
* 1 mV.
.param tramp=200u
.csparam tramp={tramp}
VIN    in 0 dc {vdd/2} pwl(0 0 1u 0 {1u+tramp} {vdd} {2u+tramp} {vdd})
RIN    in inp 50

XDUT inp inn out ibias pd pd fc biasok vdd 0 buffer_amp
VINJ out inn dc 0 ac 1
CLOAD out 0 5p

.control
set num_threads=1

* summing stage top sources at 0.9 V
* The pair fingers are renumbered once a pair is drawn, so every current is
* taken from undrawn blocks. The figure is the weaker of the two sides
* (XM6 into NA, XM5 into NB), so a leak that starves either shows.
save all @m.xdut.xsum.xm6a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsum.xm6b.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsum.xm6c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsum.xm6d.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xsum.xm5a.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsum.xm5b.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsum.xm5c.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xsum.xm5d.msky130_fd_pr__pfet_01v8_lvt[id]
alter VIN dc = 0.9
op
let source_a = abs(@m.xdut.xsum.xm6a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xsum.xm6b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xsum.xm6c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xsum.xm6d.msky130_fd_pr__pfet_01v8_lvt[id])
let source_b = abs(@m.xdut.xsum.xm5a.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xsum.xm5b.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xsum.xm5c.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xsum.xm5d.msky130_fd_pr__pfet_01v8_lvt[id])
let summing_source_ua = source_a * 1e6
if source_b lt source_a
  let summing_source_ua = source_b * 1e6
end
print summing_source_ua

* tail currents over the input range
* Each tail is the current of its mirror in the bias block. A mirror whose
* pair is off falls into triode and carries no current, so it marks where
* its pair conducts.
save all @m.xdut.xbias.xmtn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmtn2.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmtn3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmtn4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xbias.xmtp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmtp2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmtp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xbias.xmtp4.msky130_fd_pr__pfet_01v8_lvt[id]
let tend = tramp + 2u
tran 0.5u $&tend 0 0.5u
let tail_n = abs(@m.xdut.xbias.xmtn1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmtn2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmtn3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xbias.xmtn4.msky130_fd_pr__nfet_01v8[id])
let tail_p = abs(@m.xdut.xbias.xmtp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmtp2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmtp3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xbias.xmtp4.msky130_fd_pr__pfet_01v8_lvt[id])
let both_on = (tail_n gt 5e-6) * (tail_p gt 5e-6)
let none_on = (tail_n lt 5e-6) * (tail_p lt 5e-6)
let ramp_start = 1u
let ramp_end = tramp + 1u
meas tran both_time integ both_on from=$&ramp_start to=$&ramp_end
meas tran none_time integ none_on from=$&ramp_start to=$&ramp_end
let overlap_mv = both_time / tramp * $&supply * 1000
let gap_mv = none_time / tramp * $&supply * 1000
let tail_min_ua = vecmin(tail_n + tail_p) * 1e6
print overlap_mv gap_mv tail_min_ua

* phase margin at every level
* Results are kept in shell variables, because every ac run opens a new plot.
set pmworst = 1000
set pmlevel = -1
set fcmax = 0
set flat = 0
set index = 0

* curves for the datasheet plot
* The loop gain files (loop_0, loop_1, ...) carry no extension, because
* ngspice reads a dot after a variable as part of the variable's name.
set wr_singlescale
set wr_vecnames
echo "level_v peak_db margin_deg crossover_hz" > margins.dat

repeat $&npoints
  let level = $index * $&step
  alter VIN dc = $&level
  ac dec 20 10k 300meg
  let level = $index * $&const.step
  let gain = -v(out) / v(inn)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
  wrdata loop_$index gain_db phase
  * At a rail the output stage is in triode and the gain may stay under 0 dB
  * at every frequency. Such a level cannot ring, and is counted apart.
  let peak_db = vecmax(gain_db)
  if peak_db gt 0
    meas ac fc_now when gain_db=0 fall=last
    meas ac phase_now find phase when gain_db=0 fall=last
    let margin = 180 + phase_now
    if margin lt $pmworst
      set pmworst = $&margin
      set pmlevel = $&level
    end
    if fc_now gt $fcmax
      set fcmax = $&fc_now
    end
    echo "$&level $&peak_db $&margin $&fc_now" >> margins.dat
  else
    let flat = $flat + 1
    set flat = $&flat
    echo "$&level $&peak_db none none" >> margins.dat
  end
  let next = $index + 1
  set index = $&next
end
let fc_max_mhz = $fcmax / 1e6
echo "pm_deg = $pmworst"
echo "pm_level_v = $pmlevel"
echo "levels_below_unity = $flat"
print fc_max_mhz
.endc
