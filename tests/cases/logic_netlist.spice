* sequencer stub: one inverter into a flip-flop, a kit cell on two lines
.subckt sky130_fd_sc_hd__clkinv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
.subckt wake_seq CLK PD BIASOK FASTCHG READY VDD VSS
X1 READY VSS VSS VDD VDD n1 sky130_fd_sc_hd__clkinv_1
X2 CLK n1 PD VSS VSS VDD VDD
+ READY sky130_fd_sc_hd__dfrtp_1
X3 CLK VDD BIASOK VSS VSS VDD VDD FASTCHG sky130_fd_sc_hd__dfrtp_1
.ends wake_seq
