* ============================================================================
*  biasok.spice    bias-valid detector with supply threshold
* ============================================================================

.subckt biasok VBP PD PD_SEQ BIASOK VDD VSS

* ----------------------------------------------------------------------------
*  Power-down inverter
* ----------------------------------------------------------------------------
* The PMOS is thick oxide because it is off with the full supply across it
* while PD is high, and a thin-oxide LVT device leaks tens of nA there at ff_hot.
XM1  PD_N PD VDD VDD sky130_fd_pr__pfet_g5v0d10v5  w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ leaks pA when off
XM2  PD_N PD VSS VSS sky130_fd_pr__nfet_01v8       w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58  ps=1.58   $ small gate load

* ----------------------------------------------------------------------------
*  Comparator reset
* ----------------------------------------------------------------------------
* HOLD is high while PD_SEQ or PD is high. PD_SEQ comes from the latch of
* pd_buf, so every PD pulse that resets the sequencer, 1.3 ns long at least,
* also resets the comparator: BIASOK falls within a fraction of a
* nanosecond, before PD_SEQ can release, and SENSE is emptied. BIASOK then
* rises again only once the copy has charged SENSE afresh, tens of ns after
* the last release, so the later and slower PD_INT of a pulse near the
* analog delay meets a comparator that is already reset. Driven from PD_INT
* alone, BIASOK fell after PD_SEQ had released and rose twice.
XMH1 HOLD_MID PD     VDD      VDD sky130_fd_pr__pfet_01v8 w=1   l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ off in power-down, long L
XMH2 HOLD_N   PD_SEQ HOLD_MID VDD sky130_fd_pr__pfet_01v8 w=1   l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58   $ off in power-down, long L
XMH3 HOLD_N   PD     VSS      VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ on in power-down
XMH4 HOLD_N   PD_SEQ VSS      VSS sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ fast entry from PD_SEQ
XMH5 HOLD     HOLD_N VDD      VDD sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ on in power-down, drives 20 fF fast
XMH6 HOLD     HOLD_N VSS      VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5  ad=0.145 as=0.145 pd=1.58 ps=1.58   $ off in power-down, long L

* ----------------------------------------------------------------------------
*  Reference current
* ----------------------------------------------------------------------------
* About 0.57 uA from (VDD - Vsg)/R at tt. VALID_N shorts the last segment while
* the bias is not valid, so the reference is 18 % higher until BIASOK rises,
* which gives about 35 mV of supply hysteresis.
XM3  REF_GATE REF_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ regular Vt, nearly twice the matching of LVT
XM4  REF_GATE REF_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ two units set Iref/2 per unit
XR1  REF_GATE REF_1 VSS sky130_fd_pr__res_high_po_0p35 l=275                                  $ 1.1 Mohm in four segments
XR2  REF_1    REF_2 VSS sky130_fd_pr__res_high_po_0p35 l=275                                  $ segment
XR3  REF_2    REF_3 VSS sky130_fd_pr__res_high_po_0p35 l=275                                  $ segment
XR4  REF_3    REF_4 VSS sky130_fd_pr__res_high_po_0p35 l=275                                  $ segment
XR5  REF_4    REF_EN VSS sky130_fd_pr__res_high_po_0p35 l=200                                 $ hysteresis segment, 18 % of the rest
XM5  REF_4    VALID_N REF_EN VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ few kohm against 200 kohm
XM6  REF_EN   PD_N    VSS    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ few kohm against 1.3 Mohm
XM7  REF_GATE PD_N    VDD    VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long L keeps leakage low

* ----------------------------------------------------------------------------
*  Current comparator
* ----------------------------------------------------------------------------
* BIAS_LOW is pulled up by 1.5 times the reference and down by XM13, whose
* gate sits on SENSE. SENSE carries a 1:1 copy of the PMOS line into 120 kohm,
* so XM13 wins once that copy exceeds one NMOS gate voltage over the
* resistor, near 4.5 uA at the corners. The trip follows the NMOS threshold,
* highest at ss_cold where the buffer is slowest, and the copy senses the
* last line of the bias chain to charge, so the count starts only once the
* tails carry their current.
XMK1 SENSE_TOP VBP      VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit of the PMOS tails, four average their mismatch
XMK2 SENSE_TOP VBP      VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMK3 SENSE_TOP VBP      VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
XMK4 SENSE_TOP VBP      VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ unit
* The copy leaks about 30 nA at ff_hot while PD holds VBP at VDD, so a
* transmission gate opens its drain in power-down.
XMKP SENSE_TOP PD   SENSE VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ regular Vt, low leakage
XMKN SENSE_TOP PD_N SENSE VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ carries the low end of SENSE
* SENSE_TOP floats to VDD in power-down, and on release the gate would dump
* its charge into SENSE. XC2 holds that step near 0.1 V, so XM13 stays off
* while the reference that pulls BIAS_LOW up is still starting.
XC2  SENSE    VSS       sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                     $ about 0.5 pF, 60 ns with 120 kohm
XMSE SENSE    HOLD     VSS  VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ empties XC2 within 1.3 ns of PD_SEQ
XRS1 SENSE    SENSE_1  VSS sky130_fd_pr__res_high_po_0p35 l=60                                   $ 120 kohm in two segments, trip 6.4 uA at ss, 1.7 V, 0 C, low R
XRS2 SENSE_1  VSS      VSS sky130_fd_pr__res_high_po_0p35 l=60                                   $ segment
XM8  BIAS_LOW REF_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ three units, 1.5 times the reference
XM9  BIAS_LOW REF_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
XM10 BIAS_LOW REF_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ unit
XM12 BIAS_LOW HOLD_N   COPY VSS sky130_fd_pr__nfet_01v8   w=1  l=0.5 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ drain switch
XM13 COPY     SENSE    VSS  VSS sky130_fd_pr__nfet_01v8   w=2  l=4   ad=0.58  as=0.58  pd=4.58  ps=4.58   $ trip device, long and narrow so its overdrive offsets part of the threshold spread
XM14 BIAS_LOW HOLD_N   VDD  VDD sky130_fd_pr__pfet_01v8   w=1  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ sets BIAS_LOW within the shortest PD_SEQ

* ----------------------------------------------------------------------------
*  Supply comparator
* ----------------------------------------------------------------------------
* The stack conducts half the reference once the supply exceeds two NMOS gate
* voltages, near 1.49 V at ss_cold, so the threshold follows the NMOS
* thresholds across corners. With no series resistor in the stack, 1 mV of
* mismatch in the copy or in the reference mirror moves the threshold by about
* 3 mV instead of 4 to 7 mV.
XM15 STACK_TOP  PD          VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ thick oxide, pA when off
XM16 STACK_TOP  STACK_TOP   STACK_GATE VSS sky130_fd_pr__nfet_01v8 w=1 l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L sets the threshold level and its matching
XM17 STACK_GATE STACK_GATE  VSS VSS sky130_fd_pr__nfet_01v8   w=1    l=7   ad=0.29  as=0.29  pd=2.58 ps=2.58   $ mirror master, same as XM16
XM18 STACK_GATE PD          VSS VSS sky130_fd_pr__nfet_01v8   w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ clamps the mirror off in power-down
* XC1 slows the stack copy after PD falls, so the reference is settled before
* XM20 can pull SUPPLY_LOW down. Without it a PD release a few mV under the
* falling threshold raised BIASOK for up to 1.7 us, long enough for READY.
XC1  STACK_GATE VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                        $ about 0.2 pF, no pulse down to the falling threshold
XM19 SUPPLY_LOW REF_GATE    VDD VDD sky130_fd_pr__pfet_01v8   w=2    l=2   ad=0.58  as=0.58  pd=4.58 ps=4.58   $ one unit, half the reference
XM20 SUPPLY_LOW STACK_GATE  VSS VSS sky130_fd_pr__nfet_01v8   w=1    l=7   ad=0.29  as=0.29  pd=2.58 ps=2.58   $ 1:1 copy of the stack current
XM21 SUPPLY_LOW PD_N        VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long L keeps leakage low

* ----------------------------------------------------------------------------
*  Output logic
* ----------------------------------------------------------------------------
* VALID = NOR(BIAS_LOW, SUPPLY_LOW). The NMOS are LVT so that they win over
* the PMOS leakage while the supply is still below one threshold. BIASOK is
* NOR(VALID_N, HOLD), and its upper PMOS is thick oxide, so BIASOK cannot
* follow a low supply up.
XM22 NOR_MID BIAS_LOW   VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ long L, two in series off in power-down
XM23 VALID   SUPPLY_LOW NOR_MID VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42   $ same as XM22
XM24 VALID   BIAS_LOW   VSS     VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ LVT beats PMOS leakage
XM25 VALID   SUPPLY_LOW VSS     VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ same as XM24
XM26 VALID_N VALID      VDD     VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.12  as=0.12  pd=1.42 ps=1.42   $ long L keeps leakage low
XM27 VALID_N VALID      VSS     VSS sky130_fd_pr__nfet_01v8_lvt w=0.5  l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ LVT, as in the NOR
XM28 OK_MID  VALID_N    VDD     VDD sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 ad=0.58  as=0.58  pd=4.58 ps=4.58   $ wide for the weaker thick oxide
XM30 BIASOK  HOLD       OK_MID  VDD sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ in series, little drop
XM29 BIASOK  VALID_N    VSS     VSS sky130_fd_pr__nfet_01v8_lvt w=1    l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58   $ drives the sequencer reset gate
XM31 BIASOK  HOLD       VSS     VSS sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ fast fall on PD_SEQ

.ends biasok
