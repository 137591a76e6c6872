gulpadbuffer pad capacitance, buffer on
* ============================================================================
*  cpad.sp    1 uA ramp into PAD, waveform for the slope fit
* ============================================================================
* A standing 40 nA into the 10 Mohm shunt holds PAD near 0.4 V before the
* pulse. VINJ sits between the shunt and PAD, so i(VINJ) is the current that
* charges the pad, positive into it.

.include ../spice/gpb_core.spice

.param ibias=10u

* supply and bias
VDD      vdd    0      {vdd}
IBIAS    0      ibias  {ibias}
RBIAS    ibias  0      10meg

* buffer on
VPD      pds    0      0
RPD      pds    pd     50
VFC      fcs    0      0
RFC      fcs    fc     50

* injected current, 1 uA step at 100 ns with a 1 ns edge
IINJ     0      inj    pwl(0 40n 100n 40n 101n 1.04u)
RINJ     inj    0      10meg
VINJ     inj    pad    0

CLOAD    out    0      5p
xdut pad out ibias pd pd fc biasok vdd 0 gpb_core

.control
set num_threads=1
save v(pad) i(VINJ)
tran 1n 800n 0 1n

* waveform for the slope fit
set wr_singlescale
set wr_vecnames
wrdata cpad.dat v(pad) i(vinj)

* rough cross-check from the two crossing times
meas tran t_low  when v(pad)=0.6 rise=1
meas tran t_high when v(pad)=1.2 rise=1
meas tran i_ramp avg i(VINJ) from=$&t_low to=$&t_high
let cpad_meas = i_ramp * (t_high - t_low) / 0.6 * 1e15
echo "cpad_meas_fF = $&cpad_meas"
.endc

.end
