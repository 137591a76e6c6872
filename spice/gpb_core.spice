* ============================================================================
*  gpb_core.spice    pad clamps and buffer
* ============================================================================

.include clamp_n.spice
.include clamp_p.spice
.include buffer.spice

.subckt gpb_core PAD OUT IBIAS PD PD_SEQ FASTCHG BIASOK VDD VSS

xclamp_n PAD VSS clamp_n
xclamp_p PAD VDD clamp_p
xbuffer  PAD OUT IBIAS PD PD_SEQ FASTCHG BIASOK VDD VSS buffer

* wire estimate, pad to input pairs
CWPAD PAD VSS 40f

.ends gpb_core
