gulpadbuffer pad zap, supply at 0 V
* ============================================================================
*  esd.sp    100 pF from 100 V through 1.5 kohm into PAD
* ============================================================================
* Channel current is read from replica fingers beside the macro, because
* extraction renumbers the clamp devices. Each replica is the same kit device
* as its finger, at the same size and junctions, and ideal controlled sources
* copy the finger's PAD, GATE and rail voltages onto it. The model is
* quasi-static with no self-heating, so the replica's own drain current
* ([id], which leaves out the junctions) is the finger's channel current at
* every time point. The replicas are fed by the sources and do not load the
* macro. A terminal current would count the clamp_p drain diode, which
* carries most of the zap, and read a false pass.
* The ideal switch closes in one step, so the pad edge is set by 1.5 kohm and
* the pad capacitance. The diode peak can then exceed 100 V over 1.5 kohm for
* a few tens of ps while the pad capacitance discharges into it.

.include ../spice/gpb_core.spice

* unpowered part, supply, bias and controls at 0
VDD      vdd    0      0
IBIAS    0      ibias  0
RBIAS    ibias  0      10meg
VPD      pds    0      0
RPD      pds    pd     50
VFC      fcs    0      0
RFC      fcs    fc     50
CLOAD    out    0      5p

* zap source, switch closes at 5 ns
CZAP     charge 0      100p
.ic v(charge)=100
VCTL     ctl    0      pwl(0 0 5n 0 5.1n 1)
SZAP     charge zap    ctl 0 zapswitch
.model zapswitch sw vt=0.5 vh=0.1 ron=0.1 roff=1e12
RZAP     zap    pad    1.5k

xdut pad out ibias pd pd fc biasok vdd 0 gpb_core

* clamp voltages, copied
* A gate net that is not in the netlist leaves its copy's control node
* unconnected, and the run stops on a singular matrix.
EPAD     rpad   0      pad 0                1
ENGATE   rngate 0      xdut.xclamp_n.gate 0 1
EPGATE   rpgate 0      xdut.xclamp_p.gate 0 1
EPRAIL   rprail 0      vdd 0                1

* clamp_n replica fingers, as drawn
* The replicas must follow the fingers of spice/clamp_n.spice and
* spice/clamp_p.spice in model, size and junctions.
XRN1 rpad rngate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=2.9  pd=10.29 ps=20.58
XRN2 rpad rngate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1   ad=1.45 as=1.45 pd=10.29 ps=10.29
XRN3 rpad rngate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1   ad=1.45 as=1.45 pd=10.29 ps=10.29
XRN4 rpad rngate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1   ad=1.45 as=2.9  pd=10.29 ps=20.58

* clamp_p replica fingers, as drawn
XRP1 rpad rpgate rprail rprail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=2.9  pd=10.29 ps=20.58
XRP2 rpad rpgate rprail rprail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1   ad=1.45 as=1.45 pd=10.29 ps=10.29
XRP3 rpad rpgate rprail rprail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1   ad=1.45 as=1.45 pd=10.29 ps=10.29
XRP4 rpad rpgate rprail rprail sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1   ad=1.45 as=2.9  pd=10.29 ps=20.58

.control
set num_threads=1
save v(pad) v(xdut.xclamp_n.gate) v(xdut.xclamp_p.gate)
save @m.xrn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xrn2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xrn3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xrn4.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xrp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrp2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrp3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xrp4.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xrn1.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xrn2.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xrn3.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xrn4.msky130_fd_pr__nfet_g5v0d10v5[ibd]
save @m.xrp1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xrp2.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xrp3.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xrp4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
tran 20p 200n 0 2n

* channel currents, both clamps
let channel_n = @m.xrn1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xrn2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xrn3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xrn4.msky130_fd_pr__nfet_g5v0d10v5[id]
let channel_p = @m.xrp1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xrp2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xrp3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xrp4.msky130_fd_pr__pfet_g5v0d10v5[id]
let channel_n_peak = vecmax(abs(channel_n)) * 1000
let channel_p_peak = vecmax(abs(channel_p)) * 1000
let channel_peak = vecmax(abs(channel_n) + abs(channel_p)) * 1000

* drain junctions, forward current positive
let diode_n = @m.xrn1.msky130_fd_pr__nfet_g5v0d10v5[ibd] + @m.xrn2.msky130_fd_pr__nfet_g5v0d10v5[ibd] + @m.xrn3.msky130_fd_pr__nfet_g5v0d10v5[ibd] + @m.xrn4.msky130_fd_pr__nfet_g5v0d10v5[ibd]
let diode_p = @m.xrp1.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xrp2.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xrp3.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xrp4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let diode_peak = vecmax(abs(diode_n + diode_p)) * 1000

* A gate that never moves is not the clamp's gate, so no channel figure is
* printed and the row fails as missing.
let gate_n_peak = vecmax(v(xdut.xclamp_n.gate))
let gate_p_peak = vecmax(v(xdut.xclamp_p.gate))
let gate_low = 1e-3
if gate_n_peak gt gate_low and gate_p_peak gt gate_low
  echo "channel_peak_mA = $&channel_peak"
else
  echo "error: clamp gate copies never moved, no channel figure"
end
let pad_peak = vecmax(v(pad))
echo "channel_n_peak_mA = $&channel_n_peak"
echo "channel_p_peak_mA = $&channel_p_peak"
echo "diode_peak_mA = $&diode_peak"
echo "gate_n_peak_V = $&gate_n_peak"
echo "gate_p_peak_V = $&gate_p_peak"
echo "pad_peak_V = $&pad_peak"
.endc

.end
