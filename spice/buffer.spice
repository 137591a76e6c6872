* ============================================================================
*  buffer.spice    rail-to-rail class-AB unity-gain buffer
* ============================================================================

.include pair_n.spice
.include pair_p.spice
.include summing.spice
.include classab.spice
.include biasok.spice
.include bias.spice

* ----------------------------------------------------------------------------
*  Open-loop amplifier
* ----------------------------------------------------------------------------
.subckt buffer_amp INP INN OUT IBIAS PD PD_SEQ FASTCHG BIASOK VDD VSS

XPN INP INN NA NB TAILN VSS pair_n
XPP INP INN PA PB TAILP VDD pair_p
XSUM NA NB PA PB X1 Y1 GP GN VBP VBPC VBNC VDD VSS summing
XAB X1 Y1 GP GN OUT ABN ABP PD VDD VSS classab
XBIAS IBIAS PD PD_SEQ FASTCHG BIASOK TAILN TAILP VBP VBPC VBNC ABN ABP VDD VSS bias

* wire estimates
CWNA NA VSS 10f  $ pair_n drain to summing
CWNB NB VSS 10f  $ pair_n drain to summing
CWPA PA VSS 10f  $ pair_p drain to summing
CWPB PB VSS 10f  $ pair_p drain to summing
CWGP GP VSS 5f   $ summing to output gate
CWGN GN VSS 5f   $ summing to output gate

.ends buffer_amp

* ----------------------------------------------------------------------------
*  Unity-gain buffer
* ----------------------------------------------------------------------------
.subckt buffer INP OUT IBIAS PD PD_SEQ FASTCHG BIASOK VDD VSS

XAMP INP OUT OUT IBIAS PD PD_SEQ FASTCHG BIASOK VDD VSS buffer_amp

* wire estimate, output and feedback
CWOUT OUT VSS 40f  $ output route and INN feedback

.ends buffer
