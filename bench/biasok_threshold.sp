BIASOK supply threshold on a slow ramp
* ============================================================================
*  biasok_threshold.sp    supply at which BIASOK rises
* ============================================================================

.include ../spice/buffer.spice

* supply ramp, fast to 1.1 V and slow from there to the corner's supply
* The slow part runs at 2 to 2.8 mV/us, where the comparator's delay raises the
* threshold by 2 mV at most. The lowest threshold at the corners is near 1.3 V,
* well above the end of the fast part.
.param vstart=1.1 tfast=20u tslow=300u
.param tsweep={1u+tfast} tend={3u+tfast+tslow}
VDD    vdd 0 pwl(0 0 1u 0 {tsweep} {vstart} {tsweep+tslow} {vdd} {tend} {vdd})
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
VPD    pd_in 0 0
RPD    pd_in pd 50
RFC    vdd fc 50

* While BIASOK is low the sequencer is in reset and holds FASTCHG high, so
* the bench ties FASTCHG to the supply.
VIN    in 0 0.9
RIN    in inp 50

XDUT inp out ibias pd pd fc biasok vdd 0 buffer
CLOAD out 0 5p
CBIASOK biasok 0 20f

.csparam tsweep={tsweep} tend={tend} tlast={tend-0.1u}

.control
set num_threads=1
save v(vdd) v(biasok)
tran 200n $&tend

* BIASOK must be low when the slow part starts. If it is high there and stays
* high, no rise is found and the figure is missing.
let biasok_above = v(biasok) - 0.5 * v(vdd)
meas tran biasok_start find biasok_above at=$&tsweep
meas tran biasok_at when biasok_above=0 rise=1 td=$&tsweep
meas tran biasok_supply find v(vdd) at=$&biasok_at
meas tran biasok_end find v(biasok) at=$&tlast

echo "supply_v = $&biasok_supply"
echo "biasok_end_v = $&biasok_end"
.endc
