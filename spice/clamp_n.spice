* ============================================================================
*  clamp_n.spice    gate-coupled thick-oxide NMOS pad clamp
* ============================================================================
* Fingers are 10 um wide because the kit's models leak more per um in
* narrower fingers at ff.

.subckt clamp_n PAD VSS

* Neighbouring fingers share their drain and source strips, as drawn, so most
* junction areas are half a strip.

* trigger finger, minimum length
XM1 PAD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=1.45 as=2.9  pd=10.29 ps=20.58  $ quarter of the 40 um width

* conduction fingers
* L of 1 um leaks about six times less per um than the trigger finger.
XM2 PAD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1   ad=1.45 as=1.45 pd=10.29 ps=10.29  $ three fingers, 30 um at long L
XM3 PAD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1   ad=1.45 as=1.45 pd=10.29 ps=10.29  $ finger
XM4 PAD GATE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1   ad=1.45 as=2.9  pd=10.29 ps=20.58  $ finger

* gate tie, 8.9 kohm typical
* Sized for 175 mV of gate rise on a 1.95 V/ns pad edge at ss, 0 C and high
* resistance. A longer tie raises the rise, a shorter one weakens the zap coupling.
XR1 GATE VSS VSS sky130_fd_pr__res_high_po_0p35 l=8  $ length trades gate rise for coupling

.ends clamp_n
