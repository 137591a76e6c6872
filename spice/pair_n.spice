* ============================================================================
*  pair_n.spice    NMOS input pair, common centroid
* ============================================================================
* DRAIN_A is the drain of the INP side. Each side is two fingers placed ABBA.

.subckt pair_n INP INN DRAIN_A DRAIN_B TAIL VSS

* gm/Id about 21 at 5 uA a side (tt), so the pair stays on down to 0.6 V
XMA1 DRAIN_A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ A, 10/0.5 a side at 5 uA
XMB1 DRAIN_B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ B
XMB2 DRAIN_B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ B
XMA2 DRAIN_A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ A

.ends pair_n
