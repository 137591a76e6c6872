* sequencer stub with a cell that no library holds
.subckt wake_seq CLK PD BIASOK FASTCHG READY VDD VSS
X1 READY VSS VSS VDD VDD FASTCHG nokit_inv_1
.ends wake_seq
