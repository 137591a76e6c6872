* ============================================================================
*  gulpadbuffer.spice    protected analog input macro, top level
* ============================================================================
* wake_seq is the synthesised sequencer, netlisted into kit cells by the
* build (make wake_seq). The sign-off configuration supplies it to benches.

.include gpb_core.spice
.include pd_buf.spice

.subckt gulpadbuffer PAD OUT IBIAS CLK PD READY VDD VSS

XPDB  PD PD_SEQ PD_INT VDD VSS pd_buf
XCORE PAD OUT IBIAS PD_INT PD_SEQ FASTCHG BIASOK VDD VSS gpb_core
XSEQ  CLK PD_SEQ BIASOK FASTCHG READY VDD VSS wake_seq

* wire estimates
CWFC FASTCHG VSS 10f
CWOK BIASOK VSS 10f
CWPS PD_SEQ VSS 10f
CWPD PD_INT VSS 20f

.ends gulpadbuffer
