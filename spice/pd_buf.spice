* ============================================================================
*  pd_buf.spice    power-down input Schmitt buffer, two paths
* ============================================================================
* The sequencer's reset takes PD_SEQ from a latch that PD_N sets, so a PD
* pulse gives either a whole reset of 1 ns or more or none at all. The
* analog power-down switches and the output header take PD_INT, which
* follows PD_SEQ through an RC delay and a second Schmitt trigger, while
* 0.4 ns already drops READY. Full-height pulses with 0.1 ns edges raise
* PD_INT fully from 5.5 ns at ff_hot, 6.7 ns at tt and 8.4 ns at
* ss_cold. Near that width PD_INT rises only part way and falls back to VSS
* with PD: at tt it peaks at 0.20, 0.69 and 1.44 V for 6.4, 6.5 and 6.6 ns
* (pd_buf alone with 180 fF on PD_INT, outside CI). Every such pulse has
* reset the sequencer and dropped BIASOK through PD_SEQ.

.subckt pd_buf PD PD_SEQ PD_INT VDD VSS

* input Schmitt trigger, inverting
XMP1 UPPER PD    VDD   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ regular Vt, low leakage in power-down
XMP2 PD_N  PD    UPPER VDD sky130_fd_pr__pfet_01v8 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ stacked with XMP1
XMP3 UPPER PD_N  VSS   VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback, sets the falling threshold
XMN1 LOWER PD    VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ regular Vt, low leakage
XMN2 PD_N  PD    LOWER VSS sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ stacked with XMN1
XMN3 LOWER PD_N  VDD   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback, sets the rising threshold

* sequencer path, pulse latch
* A PD pulse of about 0.4 ns left PD_N part way down, and a PD_SEQ that
* followed it reset some flops of the sequencer and not others. PD_N now sets
* a NAND latch, which settles to one state or the other. The latch clears
* only once PD is low and DQ has risen, so its shortest pulse is set by DQ.
XMP4  Q      PD_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ weak, no set for pulses under 0.3 ns
XMP10 Q      QB     VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN4  Q      PD_N   SET1   VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMN10 SET1   QB     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMP11 QB     RST_N  VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ long, off with VDD across it in power-down
XMP12 QB     Q      VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ long, off in power-down
XMN11 QB     RST_N  RST1   VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMN12 RST1   Q      VSS    VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* latch clear, once PD is low and DQ high
XMP14 RST_N  PD_N   VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMP15 RST_N  DQ     VDD    VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XMN14 RST_N  PD_N   RST2   VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.5  ad=0.189 as=0.189 pd=1.88 ps=1.88  $ long, off in power-down
XMN15 RST2   DQ     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88

* shortest pulse, slow rise and fast fall of DQ
XMP16 DQ     QB     VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ sets the shortest PD_SEQ pulse
XMN16 DQ     QB     VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long, off in power-down
XCQ   DQ     VSS           sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                           $ about 10 fF

* sequencer driver
XMP13 PD_SEQ QB     VDD    VDD sky130_fd_pr__pfet_01v8 w=3    l=0.5  ad=0.87  as=0.87  pd=6.58 ps=6.58  $ nor2b input, 10 fF wire, and XRD into an empty delay
XMN13 PD_SEQ QB     VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ off with VDD across it in power-down

* analog path delay, 31 kohm and 160 fF
* XMN9 empties the delay as soon as PD falls, so PD_INT releases 2 ns after
* PD_SEQ and a burst of short pulses cannot build up on XCD.
XRD  PD_SEQ DELAY VSS sky130_fd_pr__res_high_po w=0.35 l=30                                    $ 31 kohm, isolates XCD from PD_SEQ
XCD  DELAY  VSS       sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                         $ 100 fF, 160 fF with the XMP5 to XMN6 gates
XMN9 DELAY  PD_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ off with VDD across it in power-down

* analog path Schmitt trigger, inverting
XMP5 UPPER2 DELAY  VDD    VDD sky130_fd_pr__pfet_01v8 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ twice the input trigger, drives the output stage
XMP6 PD_ANN DELAY  UPPER2 VDD sky130_fd_pr__pfet_01v8 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ stacked with XMP5
XMP7 UPPER2 PD_ANN VSS    VDD sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ feedback, same ratio as XMP3
XMN5 LOWER2 DELAY  VSS    VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ twice the input trigger
XMN6 PD_ANN DELAY  LOWER2 VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ stacked with XMN5
XMN7 LOWER2 PD_ANN VDD    VSS sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ feedback, same ratio as XMN3

* analog path driver
* PD_INT carries about 180 fF: the 40/0.35 output header (116 fF of gate), the
* other power-down gates of classab, bias and biasok (45 fF) and 20 fF of wire.
XMP8 PD_INT PD_ANN VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 180 fF in 0.6 ns (10 to 90 %) at ss_cold
XMN8 PD_INT PD_ANN VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=0.5 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ release edge, off in power-down

.ends pd_buf
