BIASOK current trip on a slow IBIAS ramp
* ============================================================================
*  biasok_current.sp    IBIAS at which BIASOK rises
* ============================================================================

.include ../spice/buffer.spice

* IBIAS ramp, 0.2 uA/us from 1 uA
* The comparator settles within about 0.2 us near its trip, so the ramp
* raises the figure by 0.05 uA at most.
.param istart=1u istop=12u tsettle=5u tramp=55u
.param tend={tsettle+tramp}
VDD    vdd 0 {vdd}
IBIAS  0 ibias pwl(0 {istart} {tsettle} {istart} {tend} {istop})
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

.csparam tsettle={tsettle} tend={tend} half={vdd/2} istart={istart} istop={istop}

.control
set num_threads=1
save v(biasok)
tran 100n $&tend

* BIASOK must be low at the start of the ramp, or no rise is found.
meas tran biasok_start find v(biasok) at=$&tsettle
meas tran biasok_at when v(biasok)=$&half rise=1 td=$&tsettle
let trip_ua = (istart + (istop - istart) * (biasok_at - tsettle) / (tend - tsettle)) * 1e6
print biasok_start trip_ua
.endc
