* sequencer stub with its outputs swapped
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt wake_seq CLK PD BIASOK READY FASTCHG VDD VSS
X1 READY VSS VSS VDD VDD FASTCHG sky130_fd_sc_hd__clkinv_1
.ends wake_seq
