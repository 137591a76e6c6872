powered-down supply current, clock held low
* ============================================================================
*  pdcurrent.sp    VDD current with PD high and CLK held low
* ============================================================================
* The current is averaged over a transient, because a failed operating point
* would silently leave latches in an unknown state. The same figure with CLK
* running comes from pdcurrent_clk.sp: each deck holds one circuit, because
* ngspice evaluates every device of a netlist at every time step, and the
* running clock sets thousands of steps that a quiet circuit need not take.

.include ../spice/gulpadbuffer.spice
.include ibias_source.spice

.param ibias=10u

.param tend=2u

* IBIAS from VDD through an ammeter, so the supply figure counts it
VDD    vdd 0 {vdd}
XIBIAS ibias_src vdd ibias_source ibias={ibias}
VIB    ibias_src ibias 0

* PD high and the clock held low, each through 50 ohm
VPD    pd_in 0 {vdd}
RPD    pd_in pd 50
VLOW   low_in 0 0
RCLK   low_in clk 50

VIN    in 0 0.9
RIN    in pad 50

XQUIET pad out ibias clk pd ready vdd 0 gulpadbuffer
CLOAD  out 0 5p

.csparam tend={tend}

.control
set num_threads=1
save i(VDD) i(VIB)
tran 1n $&tend
meas tran idd_quiet avg i(VDD) from=1u to=$&tend
let idd_pd_na = -idd_quiet * 1e9
meas tran ibias_quiet avg i(VIB) from=1u to=$&tend
let ibias_pd_na = ibias_quiet * 1e9
print idd_pd_na ibias_pd_na
.endc
