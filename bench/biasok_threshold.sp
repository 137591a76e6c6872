BIASOK supply threshold on a slow ramp
* ============================================================================
*  biasok_threshold.sp    supply at which BIASOK rises
* ============================================================================

.include ../spice/buffer.spice

.param tramp=400u

* supply ramp to the corner's supply after 1 us, and bias
VDD    vdd 0 pwl(0 0 1u 0 {1u+tramp} {vdd} {3u+tramp} {vdd})
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
VPD    pd_in 0 0
RPD    pd_in pd 50
RFC    vdd fc 50

* While BIASOK is low the sequencer is in reset and holds FASTCHG high, so
* the bench ties FASTCHG to the supply.
VIN    in 0 0.9
RIN    in inp 50

XDUT inp out ibias pd fc biasok vdd 0 buffer
CLOAD out 0 5p
CBIASOK biasok 0 20f

.csparam tend={3u+tramp} tlast={2.9u+tramp}

.control
set num_threads=1
save v(vdd) v(biasok)
tran 100n $&tend

* Below about 0.5 V no gate is on and BIASOK only follows leakage, so the
* search starts there.
meas tran awake_at when v(vdd)=0.5 rise=1
let biasok_above = v(biasok) - 0.5 * v(vdd)
meas tran biasok_at when biasok_above=0 rise=1 td=$&awake_at
meas tran biasok_supply find v(vdd) at=$&biasok_at
meas tran biasok_end find v(biasok) at=$&tlast

echo "supply_v = $&biasok_supply"
echo "biasok_end_v = $&biasok_end"
.endc
