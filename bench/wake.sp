wake-up from power-down
* ============================================================================
*  wake.sp    PD release with 50 MHz clock and the pad at 1.4 V
* ============================================================================

.include ../spice/gulpadbuffer.spice
.include ibias_source.spice

.param trel=0.2u edge=1n
.param ibias=10u iramp=0
.param tend={2.3u+0.6*iramp}

* supply and bias
VDD    vdd 0 {vdd}
XIBIAS ibias_src vdd ibias_source ibias={ibias} ramp={iramp} start={trel}
VIB    ibias_src ibias 0

* power-down release and 50 MHz clock, through 50 ohm
VPD    pd_in 0 pwl(0 {vdd} {trel} {vdd} {trel+edge} 0)
RPD    pd_in pd 50
VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} 9n 20n)
RCLK   clk_in clk 50

VIN    in 0 1.4
RIN    in pad 50

XDUT pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD out 0 5p
CREADY ready 0 20f

.csparam trel={trel} tend={tend} tlast={tend-1n} half={vdd/2} edge={edge}

.control
set num_threads=1
save v(out) v(ready) v(xdut.biasok) v(xdut.fastchg) i(VDD) i(VIB)
tran 1n $&tend

* output at the end, and READY against it over the whole run
* These figures need no READY edge, so they also stand where IBIAS lies
* below the BIASOK trip and READY must stay low.
meas tran out_final find v(out) at=$&tlast
meas tran ready_peak max v(ready) from=0 to=$&tlast
let out_error = abs(v(out) - out_final) / out_final
let ready_invalid = (v(ready) gt $&half) * (out_error gt 0.001)
meas tran ready_invalid_s integ ready_invalid from=0 to=$&tlast
let ready_invalid_ns = ready_invalid_s * 1e9

* last time OUT leaves the 0.1 % band of its final value
meas tran settled_at when out_error=0.001 cross=last
let settled_ns = (settled_at - trel - edge / 2) * 1e9
print ready_invalid_ns ready_peak settled_ns

if ready_peak gt $&half
  * READY, timed from the middle of the release edge
  meas tran ready_at when v(ready)=$&half rise=1
  let wake_ns = (ready_at - trel - edge / 2) * 1e9
  meas tran biasok_at when v(xdut.biasok)=$&half rise=1
  meas tran fastchg_at when v(xdut.fastchg)=$&half fall=1
  let biasok_ns = (biasok_at - trel - edge / 2) * 1e9
  let fastchg_ns = (fastchg_at - trel - edge / 2) * 1e9

  * clock cycles counted by the sequencer
  * Rising CLK edges fall at k * 20 ns + 0.5 ns. BIASOK is the sequencer's
  * reset release, so the count from it is fixed by the logic alone.
  let period = 20n
  let wake_cycles = floor((ready_at - edge / 2) / period) - floor((biasok_at - edge / 2) / period)
  let release_cycles = floor((ready_at - edge / 2) / period) - floor(trel / period)

  * output error when READY rises
  meas tran out_ready find v(out) at=$&ready_at
  let ready_error_pct = abs(out_ready - out_final) / out_final * 100

  * supply current, counting and after READY
  let count_from = ready_at - 0.5u
  let track_from = ready_at + 0.2u
  meas tran idd_count avg i(VDD) from=$&count_from to=$&ready_at
  meas tran idd_track avg i(VDD) from=$&track_from to=$&tlast
  let idd_active_ua = -idd_count * 1e6
  let idd_tracking_ua = -idd_track * 1e6

  * IBIAS, the share of the supply figures that the chip's reference delivers
  meas tran ibias_off avg i(VIB) from=0.1u to=$&trel
  meas tran ibias_on avg i(VIB) from=$&track_from to=$&tlast
  let ibias_pd_na = ibias_off * 1e9
  let ibias_active_ua = ibias_on * 1e6

  print wake_ns wake_cycles release_cycles biasok_ns fastchg_ns ready_error_pct idd_active_ua idd_tracking_ua
  print ibias_pd_na ibias_active_ua
end
.endc
