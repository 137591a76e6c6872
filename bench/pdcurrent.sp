powered-down supply current
* ============================================================================
*  pdcurrent.sp    VDD current with PD high, clock low and running
* ============================================================================
* The current is averaged over a transient, because a failed operating point
* would silently leave latches in an unknown state.

.include ../spice/gulpadbuffer.spice
.include ibias_source.spice

.param ibias=10u

.param tend=2u edge=1n

* separate supplies so each current is read on its own
VDDQ   vddq 0 {vdd}
VDDC   vddc 0 {vdd}

* IBIAS from each VDD through an ammeter, so each supply figure counts it
XIBIASQ ibias_srcq vddq ibias_source ibias={ibias}
VIBQ    ibias_srcq ibiasq 0
XIBIASC ibias_srcc vddc ibias_source ibias={ibias}
VIBC    ibias_srcc ibiasc 0

* PD high through 50 ohm, clock held low or running at 50 MHz
VPD    pd_in 0 {vdd}
RPDQ   pd_in pdq 50
RPDC   pd_in pdc 50
VLOW   low_in 0 0
RCLKQ  low_in clkq 50
VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} 9n 20n)
RCLKC  clk_in clkc 50

VIN    in 0 0.9
RINQ   in padq 50
RINC   in padc 50

XQUIET padq outq ibiasq clkq pdq readyq vddq 0 gulpadbuffer
XCLOCK padc outc ibiasc clkc pdc readyc vddc 0 gulpadbuffer
CLOADQ outq 0 5p
CLOADC outc 0 5p

.csparam tend={tend}

.control
set num_threads=1
save i(VDDQ) i(VDDC) i(VIBQ)
tran 1n $&tend
meas tran idd_quiet avg i(VDDQ) from=1u to=$&tend
meas tran idd_clock avg i(VDDC) from=1u to=$&tend
let idd_pd_na = -idd_quiet * 1e9
let idd_pd_clk_na = -idd_clock * 1e9
meas tran ibias_quiet avg i(VIBQ) from=1u to=$&tend
let ibias_pd_na = ibias_quiet * 1e9
print idd_pd_na idd_pd_clk_na ibias_pd_na
.endc
