start-up on supply ramps
* ============================================================================
*  startup.sp    supply ramps with PD low, pad at 0.9 V
* ============================================================================
* Three supply ramps run side by side in one transient: 100 ns and 10 us on
* the whole circuit with the clock running, and 1 ms on gpb_core with PD and
* FASTCHG held low by the bench. A fourth whole circuit ramps in 10 us with
* IBIAS missing. The clock stops after 20 us, once every READY has risen, so
* that the sequencers do not set the time step for the rest of the 1 ms ramp.

.include ../spice/gulpadbuffer.spice

.param tstart=0.1u fast=100n medium=10u slow=1m tend=1.05m edge=1n

* supply ramps
VDDA   vdda 0 pwl(0 0 {tstart} 0 {tstart+fast} {vdd})
VDDB   vddb 0 pwl(0 0 {tstart} 0 {tstart+medium} {vdd})
VDDC   vddc 0 pwl(0 0 {tstart} 0 {tstart+slow} {vdd})
VDDD   vddd 0 pwl(0 0 {tstart} 0 {tstart+medium} {vdd})

* bias, missing on the fourth circuit
IBIASA 0 ibiasa 10u
RBIASA ibiasa 0 10meg
IBIASB 0 ibiasb 10u
RBIASB ibiasb 0 10meg
IBIASC 0 ibiasc 10u
RBIASC ibiasc 0 10meg
RBIASD ibiasd 0 10meg

* 50 MHz clock for 1000 cycles, PD and FASTCHG low, through 50 ohm
VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} 9n 20n 1000)
RCLKA  clk_in clka 50
RCLKB  clk_in clkb 50
RCLKD  clk_in clkd 50
VLOW   low_in 0 0
RPDA   low_in pda 50
RPDB   low_in pdb 50
RPDC   low_in pdc 50
RFCC   low_in fcc 50
RPDD   low_in pdd 50

* pad at 0.9 V through 50 ohm
VIN    in 0 0.9
RINA   in pada 50
RINB   in padb 50
RINC   in padc 50
RIND   in padd 50

XFAST   pada outa ibiasa clka pda readya vdda 0 gulpadbuffer
XMEDIUM padb outb ibiasb clkb pdb readyb vddb 0 gulpadbuffer
XSLOW   padc outc ibiasc pdc fcc biasokc vddc 0 gpb_core
XNOBIAS padd outd ibiasd clkd pdd readyd vddd 0 gulpadbuffer
CLOADA outa 0 5p
CLOADB outb 0 5p
CLOADC outc 0 5p
CLOADD outd 0 5p
CREADYA readya 0 20f
CREADYB readyb 0 20f
CREADYD readyd 0 20f

.csparam tend={tend} half={vdd/2} settled={tstart+medium+10u}

.control
set num_threads=1
save v(pada) v(outa) v(readya) v(padb) v(outb) v(readyb) v(padc) v(outc) v(biasokc) v(readyd)
tran 2n $&tend 0 20n

* output error once started
meas tran outa_end find v(outa) at=$&settled
meas tran pada_end find v(pada) at=$&settled
meas tran outb_end find v(outb) at=$&settled
meas tran padb_end find v(padb) at=$&settled
meas tran outc_end find v(outc) at=$&tend
meas tran padc_end find v(padc) at=$&tend
let error_fast_mv = abs(outa_end - pada_end) * 1000
let error_medium_mv = abs(outb_end - padb_end) * 1000
let error_slow_mv = abs(outc_end - padc_end) * 1000
let error_mv = error_fast_mv
if error_medium_mv gt error_mv
  let error_mv = error_medium_mv
end
if error_slow_mv gt error_mv
  let error_mv = error_slow_mv
end
print error_fast_mv error_medium_mv error_slow_mv error_mv

* time READY or BIASOK is high while OUT is more than 0.1 % from its final value
let invalid_a = (v(readya) gt half) * (abs(v(outa) - outa_end) gt 0.001 * outa_end)
let invalid_b = (v(readyb) gt half) * (abs(v(outb) - outb_end) gt 0.001 * outb_end)
let invalid_c = (v(biasokc) gt half) * (abs(v(outc) - outc_end) gt 0.001 * outc_end)
meas tran invalid_fast integ invalid_a from=0 to=$&settled
meas tran invalid_medium integ invalid_b from=0 to=$&settled
meas tran invalid_slow integ invalid_c from=0 to=$&tend
let ready_invalid_ns = (invalid_fast + invalid_medium) * 1e9
let biasok_invalid_ns = invalid_slow * 1e9
print ready_invalid_ns biasok_invalid_ns

* READY with IBIAS missing
meas tran ready_no_bias_v max v(readyd) from=0 to=$&tend
print ready_no_bias_v
.endc
