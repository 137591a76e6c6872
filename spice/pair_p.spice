* ============================================================================
*  pair_p.spice    PMOS input pair, common centroid
* ============================================================================
* DRAIN_A is the drain of the INP side. Each side is four fingers placed
* ABBA BAAB. The pfet_01v8_lvt fingers are four times as wide as the NMOS
* fingers, and a side has eight times the NMOS width, for the same gm/Id.

.subckt pair_p INP INN DRAIN_A DRAIN_B TAIL VDD

* gm/Id about 18.7 at 5 uA a side (tt); L of 0.5 um keeps the threshold
* clear of the short-channel roll-off
XMA1 DRAIN_A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ A, 80/0.5 a side at 5 uA
XMB1 DRAIN_B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ B
XMB2 DRAIN_B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ B
XMA2 DRAIN_A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ A
XMB3 DRAIN_B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ B
XMA3 DRAIN_A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ A
XMA4 DRAIN_A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ A
XMB4 DRAIN_B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ B

.ends pair_p
