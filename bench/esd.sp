gulpadbuffer pad zap, supply at 0 V
* ============================================================================
*  esd.sp    100 pF from 100 V through 1.5 kohm into PAD
* ============================================================================
* Channel current is read from each finger's own drain current ([id]), which
* leaves out the drain junction. A terminal current would count the clamp_p
* drain diode, which carries most of the zap, and read a false pass.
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

xdut pad out ibias pd fc biasok vdd 0 gpb_core

.control
set num_threads=1
save v(pad)
save @m.xdut.xclamp_n.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xclamp_n.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xclamp_n.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xclamp_n.xm4.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xclamp_p.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xclamp_p.xm2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xclamp_p.xm3.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xclamp_p.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xclamp_n.xm1.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xdut.xclamp_n.xm2.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xdut.xclamp_n.xm3.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xdut.xclamp_n.xm4.msky130_fd_pr__nfet_g5v0d10v5[ibd]
save @m.xdut.xclamp_p.xm1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xdut.xclamp_p.xm2.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xdut.xclamp_p.xm3.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xdut.xclamp_p.xm4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
tran 20p 200n 0 2n

* channel currents, both clamps
let channel_n = @m.xdut.xclamp_n.xm1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp_n.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp_n.xm3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp_n.xm4.msky130_fd_pr__nfet_g5v0d10v5[id]
let channel_p = @m.xdut.xclamp_p.xm1.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xclamp_p.xm2.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xclamp_p.xm3.msky130_fd_pr__pfet_g5v0d10v5[id] + @m.xdut.xclamp_p.xm4.msky130_fd_pr__pfet_g5v0d10v5[id]
let channel_n_peak = vecmax(abs(channel_n)) * 1000
let channel_p_peak = vecmax(abs(channel_p)) * 1000
let channel_peak = vecmax(abs(channel_n) + abs(channel_p)) * 1000

* drain junctions, forward current positive
let diode_n = @m.xdut.xclamp_n.xm1.msky130_fd_pr__nfet_g5v0d10v5[ibd] + @m.xdut.xclamp_n.xm2.msky130_fd_pr__nfet_g5v0d10v5[ibd] + @m.xdut.xclamp_n.xm3.msky130_fd_pr__nfet_g5v0d10v5[ibd] + @m.xdut.xclamp_n.xm4.msky130_fd_pr__nfet_g5v0d10v5[ibd]
let diode_p = @m.xdut.xclamp_p.xm1.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xdut.xclamp_p.xm2.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xdut.xclamp_p.xm3.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xdut.xclamp_p.xm4.msky130_fd_pr__pfet_g5v0d10v5[ibd]
let diode_peak = vecmax(abs(diode_n + diode_p)) * 1000

let pad_peak = vecmax(v(pad))
echo "channel_peak_mA = $&channel_peak"
echo "channel_n_peak_mA = $&channel_n_peak"
echo "channel_p_peak_mA = $&channel_p_peak"
echo "diode_peak_mA = $&diode_peak"
echo "pad_peak_V = $&pad_peak"
.endc

.end
