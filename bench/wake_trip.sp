wake-up with IBIAS just above the BIASOK trip
* ============================================================================
*  wake_trip.sp    BIASOK trip search, then a wake-up just above it
* ============================================================================
* Two transients on the same netlist and mismatch draw. The first ramps the
* reference slowly with PD low and the clock stopped, and reads the pin
* current at which BIASOK rises. The second holds the reference 3 % above
* that level and wakes the macro from power-down, so READY rises at the
* lowest current at which it can rise at all.

.include ../spice/gulpadbuffer.spice
.include ibias_source.spice

.param trel=0.2u tend=3.0u edge=1n
.param ibias=12u iramp=60u istart=1u search=1
.param tsearch={istart+iramp}

* supply and bias
VDD    vdd 0 {vdd}
XIBIAS ibias_src vdd ibias_source ibias={ibias} ramp={iramp} start={istart}
VIB    ibias_src ibias 0

* power-down release and 50 MHz clock, through 50 ohm
* During the search PD stays low and the first clock edge lies beyond the
* end, so only the bias and the buffer move and no edge sets a breakpoint.
VPD    pd_in 0 pwl(0 {vdd*(1-search)} {trel} {vdd*(1-search)} {trel+edge} 0)
RPD    pd_in pd 50
VCLK   clk_in 0 pulse(0 {vdd} {search*1m} {edge} {edge} 9n 20n)
RCLK   clk_in clk 50

VIN    in 0 1.4
RIN    in pad 50

XDUT pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD out 0 5p
CREADY ready 0 20f

.csparam trel={trel} tend={tend} tlast={tend-1n} half={vdd/2} edge={edge} tsearch={tsearch}
.csparam ibias={ibias} iramp={iramp} istart={istart}

.control
set num_threads=1

* ----------------------------------------------------------------------------
*  Trip search
* ----------------------------------------------------------------------------
save v(xdut.biasok) i(VIB)
tran 100n $&tsearch
meas tran trip_at when v(xdut.biasok)=$&half rise=1
meas tran trip_pin find i(VIB) at=$&trip_at
let trip_pin_ua = trip_pin * 1e6
let hold_ref = 1.03 * ibias * (trip_at - istart) / iramp
set trip = "$&trip_pin_ua"

* ----------------------------------------------------------------------------
*  Wake-up 3 % above the trip
* ----------------------------------------------------------------------------
alterparam search=0
alterparam iramp=0
alterparam ibias=$&hold_ref
reset
save v(out) v(ready) v(xdut.biasok) i(VIB)
tran 1n $&tend

meas tran ready_at when v(ready)=$&half rise=1
meas tran biasok_at when v(xdut.biasok)=$&half rise=1
meas tran out_ready find v(out) at=$&ready_at
meas tran out_final find v(out) at=$&tlast
meas tran hold_pin avg i(VIB) from=$&ready_at to=$&tlast
let wake_ns = (ready_at - trel - edge / 2) * 1e9
let biasok_ns = (biasok_at - trel - edge / 2) * 1e9
let ready_error_pct = abs(out_ready - out_final) / out_final * 100
let hold_ua = hold_pin * 1e6
let trip_ua = $trip

* margin from the last exit of the 0.1 % band to READY
let out_error = abs(v(out) - out_final) / out_final
meas tran settled_at when out_error=0.001 cross=last
let margin_ns = (ready_at - settled_at) * 1e9

print trip_ua hold_ua biasok_ns wake_ns ready_error_pct margin_ns
.endc
