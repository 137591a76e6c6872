clamp_n leakage over the pad range
* ============================================================================
*  clamp_n_leak.sp    clamp_n pad leakage, pad from 0 to VDD
* ============================================================================
* The input pairs' gates draw no DC current, so the clamp's next stage is
* their capacitance alone. The worst point is normally the pad at VDD, where
* the whole supply is across the clamp.

* supply
VDD      vdd    0      {vdd}

* pad sweep through 50 ohm, 0 to VDD
VSCAN    scan   0      0
ESWEEP   sweep  0      scan 0 {vdd}
RSRC     sweep  src    50
VMEAS    src    pad    0

* input pairs as the pad sees them
CIN      pad    0      40f

xdut pad 0 clamp_n

.control
set num_threads=1
dc VSCAN 0 1 0.05

* worst magnitude over the sweep
let leak = vecmax(abs(i(VMEAS))) * 1e9
let leak_low = abs(i(VMEAS)[0]) * 1e9
let leak_high = abs(i(VMEAS)[20]) * 1e9
echo "leak_nA = $&leak"
echo "leak_pad_0_nA = $&leak_low"
echo "leak_pad_vdd_nA = $&leak_high"
.endc

.end
