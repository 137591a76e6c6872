* ============================================================================
*  bias.spice    IBIAS mirrors, cascode bias, power-down and fast charge
* ============================================================================
* Every mirror device is the unit nfet_01v8 or pfet_01v8_lvt of W = 5 um and
* L = 1 um at 2.5 uA, so ratios are counts of units. The tail and summing
* mirror lines are low-pass filtered (200 ns) against reference noise, and
* FASTCHG shorts the filter resistors while the lines charge.


.subckt bias IBIAS PD FASTCHG BIASOK TAILN TAILP VBP VBPC VBNC ABN ABP VDD VSS

* control inverters
XMI1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMI3 FCB FASTCHG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI4 FCB FASTCHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* IBIAS reference diode, four units
XMR1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR3 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS line filter, 100 kohm and 2 pF
XRFN IBIAS VBNF VSS sky130_fd_pr__res_high_po w=0.35 l=107
XCFN VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XMFN IBIAS FASTCHG VBNF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS tail, four units
XMTN1 TAILN VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTN2 TAILN VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTN3 TAILN VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTN4 TAILN VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS reference, four units each way
XMS1 VBPD VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS2 VBPD VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS3 VBPD VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS4 VBPD VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD1 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD2 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD3 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMD4 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS line filter, 100 kohm and 2 pF
XRFP VBPD VBP VSS sky130_fd_pr__res_high_po w=0.35 l=107
XCFP VDD VBP sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XMFP VBPD FCB VBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS tail, four units
XMTP1 TAILP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTP2 TAILP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTP3 TAILP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMTP4 TAILP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS cascode bias, unit diode less 2.5 uA in 80 kohm
XMCP1 VCPD VCPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCP VCPD VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=85
XMCP2 VBPC VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS cascode bias, unit diode plus 2.5 uA in 80 kohm
XMCN1 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRCN VBNC VCND VSS sky130_fd_pr__res_high_po w=0.35 l=85
XMCN2 VCND VCND VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* class-AB stack currents, one unit each
XMAN ABN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMAP ABP VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* power-down switches
XMPD1 IBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD2 VBNF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD3 VBPD PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD4 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD5 VBPC PDB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPD6 VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias-valid detector
XOK IBIAS PD BIASOK VDD VSS biasok

.ends bias
