* sequencer stub without its clock gate
.subckt wake_seq CLK PD BIASOK FASTCHG READY VDD VSS
X1 CLK n1 reset_n VSS VSS VDD VDD count_0 sky130_fd_sc_hd__dfrtp_1
X2 CLK n2 reset_n VSS VSS VDD VDD sync_0 sky130_fd_sc_hd__dfrtp_1
X3 PD BIASOK VSS VSS VDD VDD reset_n sky130_fd_sc_hd__nor2b_1
.ends wake_seq
