input-pair overlap over the input range
* ============================================================================
*  overlap.sp    range where both input pairs conduct
* ============================================================================

.include ../spice/buffer.spice

.param tramp=200u
.csparam tramp={tramp}

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
VPD    pd 0 0
VFC    fc 0 0

* A DC sweep fell back to gmin stepping at every point in the HSPICE
* compatibility mode that the kit needs, so the input is a slow ramp
* instead. At 8.5 mV/us the output lags the input by well under 1 mV.
VIN    in 0 pwl(0 0 1u 0 {1u+tramp} {vdd} {2u+tramp} {vdd})
RIN    in inp 50

XDUT inp out ibias pd pd fc biasok vdd 0 buffer
CLOAD out 0 5p

.control
set num_threads=1

* tail currents from the tail sources in bias
* The pairs themselves are drawn cells whose devices extraction renumbers.
* A tail source drops out of saturation as its pair turns off, so its
* current is the current of the pair.
save v(inp)
save @m.xdut.xamp.xbias.xmtn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamp.xbias.xmtn2.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xamp.xbias.xmtn3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xamp.xbias.xmtn4.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xamp.xbias.xmtp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xamp.xbias.xmtp2.msky130_fd_pr__pfet_01v8_lvt[id]
save @m.xdut.xamp.xbias.xmtp3.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xamp.xbias.xmtp4.msky130_fd_pr__pfet_01v8_lvt[id]
let tend = tramp + 2u
tran 0.5u $&tend 0 0.5u

let tail_n = @m.xdut.xamp.xbias.xmtn1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xamp.xbias.xmtn2.msky130_fd_pr__nfet_01v8[id]
let tail_n = tail_n + @m.xdut.xamp.xbias.xmtn3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xamp.xbias.xmtn4.msky130_fd_pr__nfet_01v8[id]
let tail_p = @m.xdut.xamp.xbias.xmtp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xamp.xbias.xmtp2.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_p = tail_p + @m.xdut.xamp.xbias.xmtp3.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xamp.xbias.xmtp4.msky130_fd_pr__pfet_01v8_lvt[id]
let tail_n = abs(tail_n)
let tail_p = abs(tail_p)

* A pair conducts while its tail carries half of its own full current. The
* edges are interpolated, and a gap anywhere is counted point by point.
let half_n = 0.5 * vecmax(tail_n)
let half_p = 0.5 * vecmax(tail_p)
meas tran n_on_time when tail_n=$&half_n rise=1
meas tran p_off_time when tail_p=$&half_p fall=last
meas tran n_on_at find v(inp) at=$&n_on_time
meas tran p_off_at find v(inp) at=$&p_off_time
let overlap_mv = (p_off_at - n_on_at) * 1000

* gap, integrated over the ramp
let none_on = (tail_n lt half_n) * (tail_p lt half_p)
let ramp_start = 1u
let ramp_end = tramp + 1u
meas tran gap_time integ none_on from=$&ramp_start to=$&ramp_end
let gap_mv = gap_time / tramp * vecmax(v(inp)) * 1000

echo "overlap_mV = $&overlap_mv"
echo "gap_mV = $&gap_mv"
echo "overlap_low_v = $&n_on_at"
echo "overlap_high_v = $&p_off_at"
.endc
