* ============================================================================
*  pair_n.spice    NMOS input pair, common centroid
* ============================================================================
* DRAIN_A is the drain of the INP side. Each side is two fingers placed ABBA
* in one diffusion strip, with a poly dummy at each end. Junctions follow the
* drawn strip: an end drain is 0.295 um wide, and a drain or source between
* two gates is 0.37 um wide and split between them.

.subckt pair_n INP INN DRAIN_A DRAIN_B TAIL VSS

* gm/Id about 21 at 5 uA a side (tt), so the pair stays on down to 0.6 V
XMA1 DRAIN_A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.475 as=0.925 pd=10.59 ps=5.37  $ A, 10/0.5 a side at 5 uA, end drain
XMB1 DRAIN_B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.925 as=0.925 pd=5.37 ps=5.37   $ B, shared drain
XMB2 DRAIN_B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=0.925 as=0.925 pd=5.37 ps=5.37   $ B, shared drain
XMA2 DRAIN_A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.475 as=0.925 pd=10.59 ps=5.37  $ A, end drain

.ends pair_n
