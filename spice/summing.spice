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

* slew sources, 9 uA into GN and into Y1
* A falling output steers the whole NMOS tail away from NA, and XM8 alone
* used to charge GN, so the falling slew was half the rising one. XM14 adds
* its current straight into GN and XM13 the same into Y1, which the bottom
* mirror takes back through XM12. The class-AB control, the floating source
* and the output stage keep their currents.
XM13A NY VBS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ unit 15/3 at 3 uA, nine times the area of a 5/1 unit
XM13B NY VBS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ unit
XM13C NY VBS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ unit
XM14A NG VBS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ unit, three match XM13
XM14B NG VBS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ unit
XM14C NG VBS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ unit
XM15A Y1 VBPC NY VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 15/0.5 in three fingers, 0.6 uA/um as XM8 at 6 uA
XM15B Y1 VBPC NY VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ finger
XM15C Y1 VBPC NY VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ finger
XM16A GN VBPC NG VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ cascoded, so GN keeps its gain
XM16B GN VBPC NG VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ finger
XM16C GN VBPC NG VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ finger

* slew source bias
* XM13 and XM14 take their gates from a local line, because their area on the
* filtered VBP line would slow it after fast charge as the 13/2 top sources
* did. The line is common to both, so its noise cancels at GN. VBNC falls to
* VSS in power-down and XM21 then cuts the chain, which otherwise passed the
* leakage of XM18 on to XM14 three times over and added 49 nA at ff_hot.
XM18  VNS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit on VBP, 3 uA at its high Vsd
XM19  VNS VNS NF VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ NMOS diode
XM20  VBS VNS NF VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ copies XM18 into XM17
XM21  NF VBNC VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ foot switch, 10 mV at 6 uA, regular Vt for low leakage
XM17  VBS VBS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=3 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ diode, one unit of XM13

* NMOS cascodes
* Four times the first width, so that PA and PB sit high enough for the
* longer mirror below to keep 90 mV of saturation margin at 26 uA.
XM9A  Y1 VBNC PB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 40/0.5 in four fingers
XM9B  Y1 VBNC PB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ finger
XM9C  Y1 VBNC PB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ finger
XM9D  Y1 VBNC PB VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ finger
XM10A GN VBNC PA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 40/0.5 in four fingers
XM10B GN VBNC PA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ finger
XM10C GN VBNC PA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ finger
XM10D GN VBNC PA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ finger

* bottom mirror, gate on the cascode drain Y1
* Twice the first length at half the W/L, which cuts its share of the offset
* by 40 % where only the PMOS pair conducts. Y1 must stay low, because the floating
* source puts X1 about 1 V above it, and at fs, 1.95 V, 85 C a higher Y1
* pushed XM5 into triode. A 2.5/2.5 unit gave -5 mV of systematic offset
* there, and a 4/4 unit took 7 deg of phase margin at ff_hot.
XM11A PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit 5/2, eight carry 13 to 26 uA
XM11B PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11C PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11D PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11E PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11F PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11G PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM11H PB Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12A PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, eight match XM11
XM12B PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12C PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12D PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12E PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12F PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12G PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XM12H PA Y1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit

.ends summing
