* ============================================================================
*  classab.spice    floating class-AB control and output stage
* ============================================================================
* The output quiescent current is set by two translinear loops: each output
* device is sixteen times the replica at the foot of its bias stack, and the
* control transistors copy the upper replica. With 2.5 uA in each stack and
* in each control transistor this gives 40 uA.

.subckt classab X1 Y1 GP GN OUT ABN ABP PD VDD VSS

* power-down inverter, regular Vt at L = 0.5 um for low leakage
XMI1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low leakage
XMI2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ low leakage

* NMOS bias stack, fed from ABN
XMRN1 ABN ABN NS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ replica of XMFN and XMABN
XMRN2 NS NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/16 of the NMOS output

* PMOS bias stack, drained by ABP
XMRP2 PS PS VDDR VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 1/16 of the PMOS output
XMHR VDDR PD VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.35 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ 1/16 of the output header, same drop
XMRP1 ABP ABP PS VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ replica of XMFP and XMABP

* floating current source, mirror branch
XMFP Y1 ABP X1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ same as XMABP
XMFN X1 ABN Y1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as XMABN

* class-AB control, output branch
* XMPD1 and XMPD2 hold GP and GN at opposite rails in power-down, and the
* LVT XMABP then leaked 0.29 uA at fs, 1.95 V, 85 C. A regular-Vt switch at
* its GN end, where the gate drive is strongest, opens then. It lies outside
* the translinear loop, so the replica stack has no copy. XMABN leaks under
* 0.1 nA and needs none.
XMABP GNS ABP GP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ 2.5 uA, three times NMOS width
XMSW GNS PDB GN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4/0.5 drops 2 to 3 mV, long L for low leakage when open
XMABN GP ABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2.5 uA, short L for speed

* output pair, sixteen replicas each
XMPO1 OUT GP VDDO VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 48/0.5 in all, 40 uA quiescent
XMPO2 OUT GP VDDO VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ finger
XMPO3 OUT GP VDDO VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ finger
XMPO4 OUT GP VDDO VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ finger

* output header
* The LVT output PMOS leaks 0.7 uA at ff_hot with VDD across it in power-down.
* A regular-Vt header in series is off then and leaks a few pA. Its drop at
* the quiescent current is repeated in the replica by XMHR.
XMH1 VDDO PD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ 40/0.35 in all, about 5 mV at 40 uA
XMH2 VDDO PD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ finger
XMH3 VDDO PD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ finger
XMH4 VDDO PD VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ finger

XMNO1 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 16/0.5 in all, 40 uA quiescent
XMNO2 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ finger
XMNO3 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ finger
XMNO4 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ finger

* Miller compensation on the NMOS gate only
* A Miller capacitor on GP would have to be recharged by the summing stage
* whenever VDD moves, because GP follows VDD. On a 10 us supply ramp that
* put 1.6 mV on OUT, so the whole capacitance sits on GN, and the floating
* class-AB control carries the signal to GP.
XRZN GN MN VSS sky130_fd_pr__res_high_po_1p41 l=4                    $ zero resistor, 1.2 kohm at a kit width
XCMN1 MN OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28                  $ 1.6 pF, two make 3.1 pF
XCMN2 MN OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28                  $ unit

* power-down clamps on the output gates and OUT
XMPD1 GP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the PMOS output off, regular Vt
XMPD2 GN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the NMOS output off, long L
XMPD3 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ discharges 5 pF in tens of ns

* The bias stacks are pulled to their rails as well. Left floating, ABN
* settles near 0.5 V on leakage and XMABN then passes microamps from the
* clamped GP to GN at ff_hot.
XMPD4 ABN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regular Vt, little leakage when off
XMPD5 ABP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as XMPD1

.ends classab
