* ============================================================================
*  clamp_p.spice    gate-coupled thick-oxide PMOS pad clamp
* ============================================================================

.subckt clamp_p PAD VDD

* Neighbouring fingers share their drain and source strips, as drawn, so most
* junction areas are half a strip.

* trigger finger, minimum length
XM1 PAD GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=2.9  pd=10.29 ps=20.58  $ quarter of the 40 um width

* conduction fingers
XM2 PAD GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1   ad=1.45 as=1.45 pd=10.29 ps=10.29  $ three fingers, 30 um at long L
XM3 PAD GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1   ad=1.45 as=1.45 pd=10.29 ps=10.29  $ finger
XM4 PAD GATE VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1   ad=1.45 as=2.9  pd=10.29 ps=20.58  $ finger

* gate tie, 8.9 kohm typical, same edge as clamp_n on the falling side
* The resistor is placed over the clamp's own n-well, so its body terminal is VDD.
XR1 GATE VDD VDD sky130_fd_pr__res_high_po_0p35 l=8  $ same tie as clamp_n

.ends clamp_p
