* ============================================================================
*  summing.spice    folded cascode summing both input pairs
* ============================================================================
* NA and PA take the INP-side drains of the NMOS and PMOS pairs and belong to
* the output branch (GP, GN). NB and PB take the INN-side drains and feed the
* mirror branch (X1, Y1), whose Y1 is the gate of the bottom mirror.

.subckt summing NA NB PA PB X1 Y1 GP GN VBP VBPC VBNC VDD VSS

* top current sources, 10 uA a side
* These stay 5/1 copies of the VBP diode. Their gate area loads the filtered
* VBP line, and 13/2 units, which would halve their share of the offset,
* slowed the line after fast charge so much that OUT missed 0.1 % at READY.
XM5A  NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit 5/1 at 2.5 uA, four make 10 uA
XM5B  NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM5C  NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM5D  NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM6A  NA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, four make 10 uA
XM6B  NA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM6C  NA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM6D  NA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit

* PMOS cascodes, short L for a low Vsg at 5 to 10 uA
XM7A  X1 VBPC NB VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10/0.5 in two fingers
XM7B  X1 VBPC NB VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ second finger
XM8A  GP VBPC NA VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10/0.5 in two fingers
XM8B  GP VBPC NA VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ second finger

* NMOS cascodes
* Twice the first width, so that PA and PB sit about 30 mV higher and the
* longer mirror below keeps 100 mV of saturation margin at 15 uA.
XM9A  Y1 VBNC PB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 20/0.5 in two fingers
XM9B  Y1 VBNC PB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ second finger
XM10A GN VBNC PA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 20/0.5 in two fingers
XM10B GN VBNC PA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ second finger

* bottom mirror, gate on the cascode drain Y1
* Twice the first length at half the W/L, which cuts its share of the offset
* by 40 % where only the PMOS pair conducts. Y1 must stay low, because the floating
* source puts X1 about 1 V above it, and at fs, 1.95 V, 85 C a higher Y1
* pushed XM5 into triode. A 2.5/2.5 unit gave -5 mV of systematic offset
* there, and a 4/4 unit took 7 deg of phase margin at ff_hot.
XM11A PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit 5/2, four carry 5 to 15 uA
XM11B PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11C PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11D PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12A PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, four match XM11
XM12B PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12C PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12D PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit

.ends summing
