* ============================================================================
*  bias.spice    IBIAS mirrors, cascode bias, power-down and fast charge
* ============================================================================
* Every mirror device is the unit nfet_01v8 or pfet_01v8_lvt of W = 5 um and
* L = 1 um at 2.5 uA, so ratios are counts of units. The tail and summing
* mirror lines are low-pass filtered (200 ns) against reference noise, and
* FASTCHG shorts the filter resistors while the lines charge.


.subckt bias IBIAS PD PD_SEQ FASTCHG BIASOK TAILN TAILP VBP VBPC VBNC ABN ABP VDD VSS

* control inverters
* Regular Vt at L = 0.5 um, because an off LVT or minimum-length device
* leaks 0.4 uA at ff_hot, twice the powered-down budget.
XMI1 PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ PD inverter, low leakage
XMI2 PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ low leakage
XMI3 FCB FASTCHG VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ FASTCHG inverter, low leakage
XMI4 FCB FASTCHG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58       $ low leakage

* IBIAS input switch
* The pin is cut from the reference diode in power-down, so the macro takes
* no current from the chip's reference then and that reference may be
* switched off. The pin rises to the source's compliance meanwhile.
XMIS IBIAS PDB IBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ regular Vt, pA off with VDD across it

* reference diode, four units
XMR1 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit 5/1 at 2.5 uA, four take 10 uA
XMR2 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMR3 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMR4 IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit

* NMOS line filter, 108 kohm and 1.9 pF
XRFN IBN VBNF VSS sky130_fd_pr__res_high_po w=0.35 l=107                                      $ 200 ns time constant with XCFN
XCFN VBNF VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                              $ 31 um square, about 2 pF
XMFN IBN FASTCHG VBNF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum L, bypasses XRFN in fast charge

* NMOS tail, four units
XMTN1 TAILN VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, four make the 10 uA tail
XMTN2 TAILN VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMTN3 TAILN VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMTN4 TAILN VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit

* PMOS reference, four units each way
XMS1 VBPD VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ unit, four sink 10 uA
XMS2 VBPD VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ unit
XMS3 VBPD VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ unit
XMS4 VBPD VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ unit
XMD1 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit diode, four carry 10 uA
XMD2 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMD3 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMD4 VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit

* PMOS line filter, 108 kohm and 1.9 pF
XRFP VBPD VBP VSS sky130_fd_pr__res_high_po w=0.35 l=107                                      $ same as XRFN
XCFP VDD VBP sky130_fd_pr__cap_mim_m3_1 w=31 l=31                                             $ same as XCFN
XMFP VBPD FCB VBP VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LVT minimum L, bypasses XRFP

* PMOS tail, four units
XMTP1 TAILP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, four make the 10 uA tail
XMTP2 TAILP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMTP3 TAILP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMTP4 TAILP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit

* PMOS cascode bias, unit diode less 2.5 uA in 86 kohm
XMCP1 VCPD VCPD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit diode at 2.5 uA
XRCP VCPD VBPC VSS sky130_fd_pr__res_high_po w=0.35 l=85                                       $ 0.2 V of cascode headroom
XMCP2 VBPC VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58      $ unit sink, 2.5 uA

* NMOS cascode bias, unit diode plus 2.5 uA in 86 kohm
XMCN1 VBNC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit source, 2.5 uA
XRCN VBNC VCND VSS sky130_fd_pr__res_high_po w=0.35 l=85                                      $ 0.2 V of cascode headroom
XMCN2 VCND VCND VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ unit diode at 2.5 uA

* class-AB stack currents, one unit each
XMAN ABN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit, 2.5 uA into the NMOS stack
XMAP ABP VBNF VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58     $ unit, 2.5 uA from the PMOS stack

* power-down switches
* Every switch on a filtered or resistor-fed line is regular Vt at L = 0.5 um.
* An off LVT switch leaks over 100 nA at ff_hot into the 108 kohm filters.
XMPD1 IBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ holds the diode off behind XMIS, long L
XMPD2 VBNF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ behind XRFN, long L
XMPD3 VBPD PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ regular Vt, no DC load
XMPD4 VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ behind XRFP, regular Vt
XMPD5 VBPC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ fed through 86 kohm, regular Vt
XMPD6 VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58       $ fed through 86 kohm, long L

* bias-valid detector
XOK VBP PD PD_SEQ BIASOK VDD VSS biasok  $ senses a 1:1 copy of the PMOS line

.ends bias
