pd_buf and wake_seq under sub-nanosecond PD pulses
* ============================================================================
*  pd_pulse_seq.sp    sub-nanosecond PD pulses on pd_buf and wake_seq
* ============================================================================
* Every pulse must reset either every flop of the sequencer or none. A
* window where a pulse resets part of them is a few ps wide and can sit
* anywhere between 0.2 and 1 ns, so the widths are searched for during the
* run. The run stops before and after each pulse, reads the flops, and
* places the next pulse as soon as the outcome is decided: at once after a
* pulse that reset nothing, after the FASTCHG edge for one that reset the
* sequencer while counting, and after READY for one that reset it after
* READY.

* ----------------------------------------------------------------------------
*  Settings
* ----------------------------------------------------------------------------
.param period=20n edge=1n fast=0.1n offset_high=3.5n offset_low=11.5n trel=13n tlimit=40u
.param n_fast=8 n_ready=45 sync_stages=2
.param width_start=0.2n step_start=32p step_fine=1p width_anchor=1n width_limit=1n
.param fine_count=3 fine_ready=2 pulse_limit=60

* ----------------------------------------------------------------------------
*  Circuit
* ----------------------------------------------------------------------------
VDD    vdd 0 {vdd}
RBOK   vdd biasok 10k

* release, then the test pulses, in series through 50 ohm
* VHIGH and VLOW run every cycle at zero height, in the high and the low
* half of CLK, and a pulse is made by raising one of them and setting its
* width. ngspice places breakpoints on a pulse source only as its own train
* runs, so a pulse whose delay were altered during the run could fall
* between two time steps and vanish.
VREL   pd_in pd_a pwl(0 {vdd} {trel} {vdd} {trel+edge} 0)
VHIGH  pd_a  pd_b pulse(0 0 {edge/2+offset_high} {fast} {fast} 1n {period})
VLOW   pd_b  0    pulse(0 0 {edge/2+offset_low} {fast} {fast} 1n {period})
RPD    pd_in pd 50

VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
RCLK   clk_in clk 50

XPDB pd pd_seq pd_int vdd 0 pd_buf
XSEQ clk pd_seq biasok fastchg ready vdd 0 wake_seq

* next stages: wire on PD_SEQ, core power-down gates, bias switch gates
CWPS    pd_seq  0 10f
CPDINT  pd_int  0 180f
CFASTCH fastchg 0 20f
CREADY  ready   0 20f

.csparam vdd_level={vdd} half={vdd/2} period={period} trel={trel} edge={edge} fast={fast} tlimit={tlimit}
.csparam offset_high={offset_high} offset_low={offset_low} delay_high={edge/2+offset_high} delay_low={edge/2+offset_low}
.csparam fast_edge={n_fast+sync_stages} ready_edge={n_ready+sync_stages}
.csparam width_start={width_start} step_start={step_start} step_fine={step_fine}
.csparam width_anchor={width_anchor} width_limit={width_limit}
.csparam fine_count={fine_count} fine_ready={fine_ready} pulse_limit={pulse_limit}

.control
set num_threads=1
save v(ready) v(fastchg) v(xseq.released) v(xseq.sync_0) v(xseq.count_0) v(xseq.count_1)
+ v(xseq.count_2) v(xseq.count_3) v(xseq.count_4) v(xseq.count_5) v(xseq.reset_n)

* ----------------------------------------------------------------------------
*  Bookkeeping
* ----------------------------------------------------------------------------
* flops in the order READY, FASTCHG, released, sync_0, count_0 to count_5
let reset_level = vector(10) * 0
let reset_level[1] = 1
let before = vector(10) * 0
let after = vector(10) * 0

* searches: 1 rising, 2 halving, 3 fine, 4 done
let count_phase = 1
let count_width = width_start
let count_low = 0
let count_high = 0
let count_found = 0
let count_threshold = 0
let ready_width = 0
let ready_found = 0
let ready_threshold = 0
let ready_below = 0
let ready_lowered = 0

let pulses = 0
let misses = 0
let reset_none = 0
let reset_all = 0
let reset_part = 0
let part_lowest = 0
let part_highest = 0
let reset_shortest = 0

* schedule of the outputs runs from the last reset release
* A release less than 1 ns before a CLK edge may or may not be taken by the
* synchroniser, so the schedule then allows either edge.
let release = trel + edge / 2
let release_pending = 1
let edge_early = ceil((release - edge / 2) / period)
let edge_late = edge_early
let slot_start = release + edge
let owner = 0
let owner_failed = 0
let stops = 0
let finishing = 0
let high_phase = 1

* first stop: just before the first pulse, after the FASTCHG edge of the release
let next_cycle = edge_early + fast_edge
let pulse_start = next_cycle * period + edge / 2 + offset_high
let stop_at = pulse_start - 1n
stop when time > $&stop_at
tran 1n $&tlimit

* ----------------------------------------------------------------------------
*  One stop before each pulse
* ----------------------------------------------------------------------------
while pulses lt pulse_limit
  let last = length(time) - 1
  let slot_end = time[last]

  * release of the PD input at the start, as seen on reset_n
  if release_pending
    let in_reset = (v(xseq.reset_n) lt half) * (time le trel + 10n)
    let release = vecmax(time * in_reset)
    let edge_early = ceil((release - edge / 2) / period)
    let edge_late = edge_early
    if edge_early * period + edge / 2 - release lt 1n
      let edge_late = edge_early + 1
    end
    let release_pending = 0
  end

  * outputs against the schedule since the last release
  let fast_early = (edge_early + fast_edge - 1) * period + edge / 2
  let fast_late = (edge_late + fast_edge - 1) * period + edge / 2
  let ready_early = (edge_early + ready_edge - 1) * period + edge / 2
  let ready_late = (edge_late + ready_edge - 1) * period + edge / 2
  let slot_failed = 0

  let window_start = slot_start
  let window_end = (slot_end + fast_early - 0.3n - abs(slot_end - fast_early + 0.3n)) / 2
  let inside = (time ge window_start) * (time le window_end)
  let level = vecmin(v(fastchg) + (1 - inside) * 10)
  if (window_end gt window_start) and (level lt half)
    let slot_failed = 1
    echo "pulse $&owner  FASTCHG low before edge $&fast_edge"
  end
  let window_start = (slot_start + fast_late + 2n + abs(slot_start - fast_late - 2n)) / 2
  let window_end = slot_end
  let inside = (time ge window_start) * (time le window_end)
  let level = vecmax(v(fastchg) * inside - (1 - inside) * 10)
  if (window_end gt window_start) and (level gt half)
    let slot_failed = 1
    echo "pulse $&owner  FASTCHG high after edge $&fast_edge"
  end
  let window_start = slot_start
  let window_end = (slot_end + ready_early - 0.3n - abs(slot_end - ready_early + 0.3n)) / 2
  let inside = (time ge window_start) * (time le window_end)
  let level = vecmax(v(ready) * inside - (1 - inside) * 10)
  if (window_end gt window_start) and (level gt half)
    let slot_failed = 1
    echo "pulse $&owner  READY high before edge $&ready_edge"
  end
  let window_start = (slot_start + ready_late + 2n + abs(slot_start - ready_late - 2n)) / 2
  let window_end = slot_end
  let inside = (time ge window_start) * (time le window_end)
  let level = vecmin(v(ready) + (1 - inside) * 10)
  if (window_end gt window_start) and (level lt half)
    let slot_failed = 1
    echo "pulse $&owner  READY low after edge $&ready_edge"
  end
  let inside = time ge slot_start
  let both = vecmax((v(ready) gt half) * (v(fastchg) gt half) * inside)
  if both gt 0
    let slot_failed = 1
    echo "pulse $&owner  READY and FASTCHG both high"
  end
  if slot_failed
    let owner_failed = 1
  end
  let slot_start = slot_end

  if finishing
    break
  end
  let stops = stops + 1
  if stops gt 3 * pulse_limit
    break
  end

  * state before the pulse: 1 after READY, 2 counting with FASTCHG low
  let index = 0
  foreach node ready fastchg xseq.released xseq.sync_0 xseq.count_0 xseq.count_1 xseq.count_2 xseq.count_3 xseq.count_4 xseq.count_5
    let before[index] = v($node)[last] gt half
    let index = index + 1
  end
  let state = 0
  if before[0] and (before[1] eq 0) and before[2] and before[3]
    let state = 1
  end
  if (before[0] eq 0) and (before[1] eq 0) and before[2] and before[3]
    let state = 2
  end

  * width of this pulse, or none while waiting for READY
  * Any other state is left by a pulse that reset part of the sequencer, and
  * a long anchor pulse clears it before the searches go on.
  let width = width_anchor
  let anchor = 1
  if (state eq 2) and (count_phase lt 4)
    let width = count_width
    let anchor = 0
  end
  if (state eq 2) and (count_phase eq 4) and (slot_end lt ready_late)
    let width = 0
    let anchor = 0
  end
  if (state eq 1) and (count_phase eq 4)
    let width = ready_width
    let anchor = 0
  end

  if width eq 0
    let next_cycle = edge_late + ready_edge + 1
    let pulse_start = next_cycle * period + edge / 2 + high_phase * offset_high + (1 - high_phase) * offset_low
    let stop_at = pulse_start - 1n
    delete all
    stop when time > $&stop_at
    resume
    continue
  end

  * ------------------------------------------------------------------------
  *  Pulse
  * ------------------------------------------------------------------------
  let pulses = pulses + 1
  let width = floor(width / step_fine + 0.5) * step_fine
  let flat = width - fast
  if high_phase
    alter @vhigh[pulse] = [ 0 $&vdd_level $&delay_high $&fast $&fast $&flat $&period ]
  else
    alter @vlow[pulse] = [ 0 $&vdd_level $&delay_low $&fast $&fast $&flat $&period ]
  end
  let pulse_end = pulse_start + fast / 2 + width
  let stop_at = pulse_end + 4n
  delete all
  stop when time > $&stop_at
  resume

  if high_phase
    alter @vhigh[pulse] = [ 0 0 $&delay_high $&fast $&fast 1n $&period ]
  else
    alter @vlow[pulse] = [ 0 0 $&delay_low $&fast $&fast 1n $&period ]
  end

  * a reset still held is followed to its release, for 20 ns at most
  let last = length(time) - 1
  let held = v(xseq.reset_n)[last] lt half
  let holds = 0
  while held and (holds lt 10)
    let stop_at = time[last] + 2n
    delete all
    stop when time > $&stop_at
    resume
    let last = length(time) - 1
    let held = v(xseq.reset_n)[last] lt half
    let holds = holds + 1
  end

  let index = 0
  foreach node ready fastchg xseq.released xseq.sync_0 xseq.count_0 xseq.count_1 xseq.count_2 xseq.count_3 xseq.count_4 xseq.count_5
    let after[index] = v($node)[last] gt half
    let index = index + 1
  end
  let inside = time ge pulse_start - 1n
  let reset_low = vecmin(v(xseq.reset_n) + (1 - inside) * 10)
  let both = vecmax((v(ready) gt half) * (v(fastchg) gt half) * inside)
  let in_reset = (v(xseq.reset_n) lt half) * inside
  let reset_length = 0
  let reset_end = pulse_end
  if vecmax(in_reset) gt 0
    let reset_end = vecmax(time * in_reset)
    let reset_length = reset_end - vecmin(time + (1 - in_reset) * 1)
  end

  * outcome: 0 none, 1 every flop, 2 part
  let changed = vecmax(abs(after - before))
  let at_reset = vecmax(abs(after - reset_level)) eq 0
  let outcome = 2
  if changed eq 0
    let outcome = 0
  end
  if (changed gt 0) and at_reset
    let outcome = 1
  end
  if outcome eq 0
    let reset_none = reset_none + 1
    set outcome_text = "none"
  end
  if outcome eq 1
    let reset_all = reset_all + 1
    set outcome_text = "all"
  end
  if outcome eq 2
    let reset_part = reset_part + 1
    set outcome_text = "part"
    if (part_lowest eq 0) or (width lt part_lowest)
      let part_lowest = width
    end
    if width gt part_highest
      let part_highest = width
    end
  end
  let width_ps = width * 1e12
  let reset_mv = reset_low * 1e3
  let reset_ps = reset_length * 1e12
  set state_text = "counting"
  if state eq 1
    set state_text = "ready"
  end
  if anchor
    set state_text = "anchor"
  end
  set phase_text = "high"
  if high_phase eq 0
    set phase_text = "low"
  end
  echo "pulse $&pulses  $&width_ps ps  $state_text  CLK $phase_text  reset_n $&reset_mv mV for $&reset_ps ps  reset $outcome_text"

  * ------------------------------------------------------------------------
  *  Searches
  * ------------------------------------------------------------------------
  * an effective pulse takes the schedule over from the pulse before
  let effective = outcome gt 0
  if effective
    if owner_failed
      let misses = misses + 1
    end
    let owner = pulses
    let owner_failed = 0
    let release = reset_end
    let edge_early = ceil((release - edge / 2) / period)
    let edge_late = edge_early
    if edge_early * period + edge / 2 - release lt 1n
      let edge_late = edge_early + 1
    end
  end
  if (both gt 0) and ((before[0] eq 0) or (before[1] eq 0))
    let owner_failed = 1
    echo "pulse $&pulses  READY and FASTCHG both high"
  end
  if held
    let owner_failed = 1
    echo "pulse $&pulses  reset still held 20 ns after the pulse"
  end
  if effective and ((reset_shortest eq 0) or (reset_length lt reset_shortest))
    let reset_shortest = reset_length
  end

  if (anchor eq 0) and (state eq 2)
    if count_phase eq 3
      if effective
        let count_found = count_found + 1
        if (count_threshold eq 0) or (width lt count_threshold)
          let count_threshold = width
        end
      end
      let count_width = width + step_fine
      if count_found ge fine_count
        let count_phase = 4
        let ready_width = count_threshold - 3 * step_fine
      end
    end
    if count_phase eq 2
      if effective
        let count_high = width
      else
        let count_low = width
      end
      let count_width = floor((count_low + count_high) / 2 / step_fine + 0.5) * step_fine
      if count_high - count_low lt 1.5 * step_fine
        let count_phase = 3
        let count_width = count_low - 2 * step_fine
      end
    end
    if count_phase eq 1
      if effective
        let count_phase = 2
        let count_high = width
        let count_low = width - step_start
        let count_width = width - step_start / 2
      else
        let count_width = width + step_start
      end
      if count_width gt width_limit
        let count_phase = 4
        let finishing = 1
        let misses = misses + 1
        let limit_ns = width_limit * 1e9
        echo "no pulse up to $&limit_ns ns reset the sequencer"
      end
    end
  end

  if (anchor eq 0) and (state eq 1)
    if effective
      let ready_found = ready_found + 1
      if (ready_threshold eq 0) or (width lt ready_threshold)
        let ready_threshold = width
      end
    else
      let ready_below = 1
    end
    let ready_width = width + step_fine

    * no pulse below the window yet: start lower
    if effective and (ready_below eq 0) and (ready_lowered lt 2)
      let ready_width = width - 6 * step_fine
      let ready_found = 0
      let ready_lowered = ready_lowered + 1
    end
    if ready_found ge fine_ready
      let finishing = 1
    end
  end

  * ------------------------------------------------------------------------
  *  Next stop
  * ------------------------------------------------------------------------
  let high_phase = 1 - high_phase
  let slot_start = time[last]
  let next_cycle = floor((pulse_end - edge / 2) / period)
  let pulse_start = next_cycle * period + edge / 2 + high_phase * offset_high + (1 - high_phase) * offset_low
  if pulse_start lt time[last] + 1.5n
    let next_cycle = next_cycle + 1
  end
  if effective
    let next_cycle = edge_late + fast_edge
  end
  if (count_phase eq 4) and ((state eq 2) or effective)
    let next_cycle = edge_late + ready_edge + 1
  end
  if finishing
    let next_cycle = edge_late + fast_edge + 1
  end
  let pulse_start = next_cycle * period + edge / 2 + high_phase * offset_high + (1 - high_phase) * offset_low
  let stop_at = pulse_start - 1n
  delete all
  stop when time > $&stop_at
  resume
end

* ----------------------------------------------------------------------------
*  Figures
* ----------------------------------------------------------------------------
if owner_failed
  let misses = misses + 1
end

* a search that did not end counts as a miss
if finishing eq 0
  let misses = misses + 1
  echo "the searches did not end within $&pulse_limit pulses"
end

let simulated_us = time[length(time) - 1] * 1e6
let threshold_count_ns = count_threshold * 1e9
let threshold_ready_ns = ready_threshold * 1e9
echo "pulses = $&pulses"
echo "reset_none = $&reset_none"
echo "reset_all = $&reset_all"
echo "reset_part = $&reset_part"
if reset_part gt 0
  let part_lowest_ns = part_lowest * 1e9
  let part_highest_ns = part_highest * 1e9
  echo "part_lowest_ns = $&part_lowest_ns"
  echo "part_highest_ns = $&part_highest_ns"
end
let reset_shortest_ns = reset_shortest * 1e9
echo "reset_shortest_ns = $&reset_shortest_ns"
echo "threshold_count_ns = $&threshold_count_ns"
echo "threshold_ready_ns = $&threshold_ready_ns"
echo "simulated_us = $&simulated_us"
echo "partial_reset_misses = $&misses"
.endc

.end
