* ============================================================================
*  summing.spice    folded cascode summing both input pairs
* ============================================================================
* NA and PA take the INP-side drains of the NMOS and PMOS pairs and belong to
* the output branch (GP, GN). NB and PB take the INN-side drains and feed the
* mirror branch (X1, Y1), whose Y1 is the gate of the bottom mirror.

.subckt summing NA NB PA PB X1 Y1 GP GN VBP VBPC VBNC VDD VSS

* top current sources, 10 uA a side
XM5A NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit 5/1 at 2.5 uA, four make 10 uA
XM5B NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM5C NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM5D NB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM6A NA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, four make 10 uA
XM6B NA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM6C NA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM6D NA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit

* PMOS cascodes, short L for a low Vsg at 5 to 10 uA
XM7A X1 VBPC NB VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10/0.5 in two fingers
XM7B X1 VBPC NB VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ second finger
XM8A GP VBPC NA VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10/0.5 in two fingers
XM8B GP VBPC NA VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ second finger

* NMOS cascodes
XM9A Y1 VBNC PB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ 10/0.5 in two fingers
XM9B Y1 VBNC PB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ second finger
XM10A GN VBNC PA VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 10/0.5 in two fingers
XM10B GN VBNC PA VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ second finger

* bottom mirror, gate on the cascode drain Y1
XM11A PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit 5/1, four match the top sources
XM11B PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11C PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11D PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12A PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, four match the top sources
XM12B PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12C PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12D PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit

.ends summing
