buffer loop stability over the input range
* ============================================================================
*  stability.sp    loop gain into 5 pF at every input level
* ============================================================================
* The loop is opened by a series AC source between OUT and INN. The pair
* gates load OUT with well under 1 pF, so the error of the voltage injection
* stays within a few percent.

.include ../spice/buffer.spice

.param step=0.025
.csparam supply={vdd}
.csparam step={step}
.csparam npoints={floor(vdd/step + 1e-6) + 1}

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
VPD    pd 0 0
VFC    fc 0 0

* input level, driven through 50 ohm
VIN    in 0 {vdd/2}
RIN    in inp 50

XDUT inp inn out ibias pd fc biasok vdd 0 buffer_amp
VINJ out inn dc 0 ac 1
CLOAD out 0 5p

.control
set num_threads=1

* tail currents over the input range
* device currents are kept only when saved before the sweep
save all @m.xdut.xpn.xma1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xpn.xma2.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xpn.xmb1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xpn.xmb2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xpp.xma1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpp.xma2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpp.xma3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpp.xma4.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpp.xmb1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpp.xmb2.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpp.xmb3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xpp.xmb4.msky130_fd_pr__pfet_01v8_lvt[id]
dc VIN 0 $&supply 0.01
let tail_n = @m.xdut.xpn.xma1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpn.xma2.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpn.xmb1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xpn.xmb2.msky130_fd_pr__nfet_01v8_lvt[id]
let tail_p = (@m.xdut.xpp.xma1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xpp.xma2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xpp.xma3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xpp.xma4.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_p = tail_p + (@m.xdut.xpp.xmb1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xpp.xmb2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xpp.xmb3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xpp.xmb4.msky130_fd_pr__pfet_01v8_lvt[id])
let both_on = (tail_n gt 5e-6) * (tail_p gt 5e-6)
let none_on = (tail_n lt 5e-6) * (tail_p lt 5e-6)
let overlap_mv = mean(both_on) * length(both_on) * 10
let gap_mv = mean(none_on) * length(none_on) * 10
let tail_min_ua = vecmin(tail_n + tail_p) * 1e6
print overlap_mv gap_mv tail_min_ua

* phase margin at every level
* Results are kept in shell variables, because every ac run opens a new plot.
set pmworst = 1000
set pmlevel = -1
set fcmax = 0
set flat = 0
set index = 0
repeat $&npoints
  let level = $index * $&step
  alter VIN dc = $&level
  ac dec 20 10k 300meg
  let level = $index * $&const.step
  let gain = -v(out) / v(inn)
  let gain_db = db(gain)
  let phase = 180 / pi * cph(gain)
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
  else
    let flat = $flat + 1
    set flat = $&flat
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
