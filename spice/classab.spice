* ============================================================================
*  classab.spice    floating class-AB control and output stage
* ============================================================================
* The output quiescent current is set by two translinear loops: each output
* device is sixteen times the replica at the foot of its bias stack, and the
* control transistors copy the upper replica. With 2.5 uA in each stack and
* in each control transistor this gives 40 uA.

.subckt classab X1 Y1 GP GN OUT ABN ABP PD VDD VSS

* power-down inverter
XMI1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NMOS bias stack, fed from ABN
XMRN1 ABN ABN NS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRN2 NS NS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS bias stack, drained by ABP
XMRP2 PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMRP1 ABP ABP PS VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* floating current source, mirror branch
XMFP Y1 ABP X1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMFN X1 ABN Y1 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* class-AB control, output branch
XMABP GN ABP GP VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMABN GP ABN GN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output pair, sixteen replicas each
XMPO1 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO2 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO3 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPO4 OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNO1 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO2 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO3 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO4 OUT GN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Miller compensation, zero moved off the right half-plane by the series poly
XRZP GP MP VSS sky130_fd_pr__res_high_po w=1 l=5 
XCMP MP OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XRZN GN MN VSS sky130_fd_pr__res_high_po w=1 l=5
XCMN MN OUT sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* power-down clamps on the output gates and OUT
XMPD1 GP PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 GN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 OUT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends classab
