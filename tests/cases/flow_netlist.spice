* sequencer stub: a clock gate and two flip-flops
.subckt wake_seq CLK PD BIASOK FASTCHG READY VDD VSS
Xclock_gate CLK count_enable VSS VSS VDD VDD gated_clock sky130_fd_sc_hd__dlclkp_1
X1 gated_clock n1 reset_n VSS VSS VDD VDD count_0
+ sky130_fd_sc_hd__dfrtp_1
X2 CLK n2 reset_n VSS VSS VDD VDD sync_0 sky130_fd_sc_hd__dfrtp_1
X3 PD BIASOK VSS VSS VDD VDD reset_n sky130_fd_sc_hd__nor2b_1
.ends wake_seq
