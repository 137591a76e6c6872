* ============================================================================
*  pair_p.spice    PMOS input pair, common centroid
* ============================================================================
* DRAIN_A is the drain of the INP side. Each side is four fingers placed
* ABBA BAAB in two diffusion strips, with poly dummies at both ends and
* between the strips. The pfet_01v8_lvt fingers are four times as wide as the
* NMOS fingers, and a side has eight times the NMOS width, for the same gm/Id.
* Junctions follow the drawn strips: an end drain is 0.295 um wide, and a
* drain or source between two gates is 0.37 um wide and split between them.

.subckt pair_p INP INN DRAIN_A DRAIN_B TAIL VDD

* gm/Id about 18.7 at 5 uA a side (tt); L of 0.5 um keeps the threshold
* clear of the short-channel roll-off
XMA1 DRAIN_A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.9 as=3.7 pd=40.59 ps=20.37  $ A, 80/0.5 a side at 5 uA, end drain
XMB1 DRAIN_B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3.7 as=3.7 pd=20.37 ps=20.37  $ B, shared drain
XMB2 DRAIN_B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3.7 as=3.7 pd=20.37 ps=20.37  $ B, shared drain
XMA2 DRAIN_A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.9 as=3.7 pd=40.59 ps=20.37  $ A, end drain
XMB3 DRAIN_B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.9 as=3.7 pd=40.59 ps=20.37  $ B, end drain
XMA3 DRAIN_A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3.7 as=3.7 pd=20.37 ps=20.37  $ A, shared drain
XMA4 DRAIN_A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3.7 as=3.7 pd=20.37 ps=20.37  $ A, shared drain
XMB4 DRAIN_B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.9 as=3.7 pd=40.59 ps=20.37  $ B, end drain

.ends pair_p
