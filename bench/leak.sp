gulpadbuffer pad leakage, buffer on and off
* ============================================================================
*  leak.sp    pad leakage over the input range, both states
* ============================================================================
* Two copies of gpb_core share one pad sweep, each through its own 0 V
* ammeter, so one DC run covers both states.

.include ../spice/gpb_core.spice
.include ibias_source.spice

.param ibias=10u

* supply
VDD      vdd    0      {vdd}

* pad sweep, 0 to VDD
VSCAN    scan   0      0
ESWEEP   sweep  0      scan 0 {vdd}
VPADON   sweep  padon  0
VPADOFF  sweep  padoff 0

* buffer on
XIBON    ibon   vdd    ibias_source ibias={ibias}
VPDON    pdson  0      0
RPDON    pdson  pdon   50
VFCON    fcson  0      0
RFCON    fcson  fcon   50
CLON     outon  0      5p
xon  padon  outon  ibon  pdon  pdon  fcon  biasokon  vdd 0 gpb_core

* buffer off, fast charge held as in reset
XIBOFF   iboff  vdd    ibias_source ibias={ibias}
VPDOFF   pdsoff 0      {vdd}
RPDOFF   pdsoff pdoff  50
VFCOFF   fcsoff 0      {vdd}
RFCOFF   fcsoff fcoff  50
CLOFF    outoff 0      5p
xoff padoff outoff iboff pdoff pdoff fcoff biasokoff vdd 0 gpb_core

.control
set num_threads=1
dc VSCAN 0 1 0.05

* worst magnitude over the sweep
let leak_on  = vecmax(abs(i(VPADON))) * 1e9
let leak_off = vecmax(abs(i(VPADOFF))) * 1e9
let leak     = leak_on
if leak_off gt leak_on
  let leak = leak_off
end
echo "leak_on_nA = $&leak_on"
echo "leak_off_nA = $&leak_off"
echo "leak_nA = $&leak"

* curves for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata leak.dat v(sweep) i(VPADON) i(VPADOFF)
.endc

.end
