powered-down supply current, clock running
* ============================================================================
*  pdcurrent_clk.sp    VDD current with PD high and a 50 MHz CLK
* ============================================================================
* The powered-down current is specified with CLK held low (pdcurrent.sp).
* This deck gives it with the clock running, as the datasheet also does.
* The sequencer is held in reset, so CLK drives the input of its clock stop
* alone.

.include ../spice/gulpadbuffer.spice
.include ibias_source.spice

.param ibias=10u

.param tend=2u edge=1n

* IBIAS from VDD, so the supply figure counts it
VDD    vdd 0 {vdd}
XIBIAS ibias vdd ibias_source ibias={ibias}

* PD high and a 50 MHz clock, each through 50 ohm
VPD    pd_in 0 {vdd}
RPD    pd_in pd 50
VCLK   clk_in 0 pulse(0 {vdd} 0 {edge} {edge} 9n 20n)
RCLK   clk_in clk 50

VIN    in 0 0.9
RIN    in pad 50

XCLOCK pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD  out 0 5p

.csparam tend={tend}

.control
set num_threads=1
save i(VDD)
tran 1n $&tend
meas tran idd_clock avg i(VDD) from=1u to=$&tend
let idd_pd_clk_na = -idd_clock * 1e9
print idd_pd_clk_na
.endc
