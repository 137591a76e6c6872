buffer quiescent supply current
* ============================================================================
*  quiescent.sp    active supply current of the buffer at rest
* ============================================================================

.include ../spice/buffer.spice

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  0 ibias 10u
RBIAS  ibias 0 10meg
VPD    pd 0 0
VFC    fc 0 0

VIN    in 0 0.9
RIN    in inp 50

XDUT inp out ibias pd pd fc biasok vdd 0 buffer
CLOAD out 0 5p

.control
set num_threads=1
save i(VDD) v(out)
save @m.xdut.xamp.xab.xmno1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xamp.xab.xmno2.msky130_fd_pr__nfet_01v8_lvt[id]
save @m.xdut.xamp.xab.xmno3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xamp.xab.xmno4.msky130_fd_pr__nfet_01v8_lvt[id]

* The output stage carries most of the current where both pairs conduct and
* the output sits mid-supply, so the buffer is read at 0.9 V.
op
let idd = -i(VDD) * 1e6
let output = @m.xdut.xamp.xab.xmno1.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xamp.xab.xmno2.msky130_fd_pr__nfet_01v8_lvt[id]
let output = output + @m.xdut.xamp.xab.xmno3.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xdut.xamp.xab.xmno4.msky130_fd_pr__nfet_01v8_lvt[id]
let output_ua = output * 1e6
echo "idd_uA = $&idd"
echo "output_uA = $&output_ua"
.endc
