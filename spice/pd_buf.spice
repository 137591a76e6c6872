* ============================================================================
*  pd_buf.spice    power-down input Schmitt buffer
* ============================================================================
* The analog power-down switches conduct from about 0.5 V and the sequencer's
* reset gate near mid-supply. Both take this buffered level, so a runt on PD
* either reaches both or neither.

.subckt pd_buf PD PD_INT VDD VSS

* Schmitt trigger, inverting
XMP1 UPPER PD    VDD   VDD sky130_fd_pr__pfet_01v8 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ regular Vt, low leakage in power-down
XMP2 PD_N  PD    UPPER VDD sky130_fd_pr__pfet_01v8 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ stacked with XMP1
XMP3 UPPER PD_N  VSS   VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback, sets the falling threshold
XMN1 LOWER PD    VSS   VSS sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ regular Vt, low leakage
XMN2 PD_N  PD    LOWER VSS sky130_fd_pr__nfet_01v8 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ stacked with XMN1
XMN3 LOWER PD_N  VDD   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ feedback, sets the rising threshold

* output driver
XMP4 PD_INT PD_N VDD   VDD sky130_fd_pr__pfet_01v8 w=4   l=0.5 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ drives about 50 fF of switch gates and cells
XMN4 PD_INT PD_N VSS   VSS sky130_fd_pr__nfet_01v8 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ L = 0.5 um, off with VDD across it in power-down

.ends pd_buf
