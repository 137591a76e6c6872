gulpadbuffer clamp gate coupling on pad edges
* ============================================================================
*  gaterise.sp    clamp gate rise and dip on a full pad step
* ============================================================================

.include ../spice/gpb_core.spice

.param ibias=10u

.csparam supply={vdd}

* supply and bias
VDD      vdd    0      {vdd}
IBIAS    0      ibias  {ibias}
RBIAS    ibias  0      10meg

* buffer on
VPD      pds    0      0
RPD      pds    pd     50
VFC      fcs    0      0
RFC      fcs    fc     50

* pad step up at 10 ns, down at 60 ns, 1 ns edges through 50 ohm
VPAD     pads   0      pwl(0 0 10n 0 11n {vdd} 60n {vdd} 61n 0)
RPAD     pads   pad    50

CLOAD    out    0      5p
xdut pad out ibias pd pd fc biasok vdd 0 gpb_core

.control
set num_threads=1
save v(pad) v(xdut.xclamp_n.gate) v(xdut.xclamp_p.gate)
tran 10p 100n 0 0.2n

* NMOS gate on the rising edge
meas tran gate_n_peak max v(xdut.xclamp_n.gate) from=10n to=60n
let rise = gate_n_peak * 1000
echo "rise_mV = $&rise"

* PMOS gate on the falling edge
meas tran gate_p_low min v(xdut.xclamp_p.gate) from=60n to=100n
let dip = ($&supply - gate_p_low) * 1000
echo "dip_mV = $&dip"
.endc

.end
