* ============================================================================
*  ibias_source.spice    chip bias reference, PMOS mirror from VDD
* ============================================================================
* The output device sits on the macro's own VDD, so every supply figure
* counts the 10 uA that the macro draws. The reference diode has a supply of
* its own at the same level, because the chip shares it with other blocks.

.subckt ibias_source OUT VDD ibias=10u ramp=0 start=0

* reference branch
* With ramp above zero the reference rises from 0 at start to ibias at
* start plus ramp, as a chip reference that restarts with the PD release.
VREF   vref  0    {vdd}
IREF   gate  0    pwl(0 {ramp > 0 ? 0 : ibias} {start} {ramp > 0 ? 0 : ibias} {start + max(ramp, 1n)} {ibias})
XMREF  gate  gate vref vref sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ long L against the output's lower Vsd

* output, 1:1
XMOUT  OUT   gate VDD  VDD  sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same as XMREF
CROUTE OUT   0    100f                                                                          $ route to the pin

.ends ibias_source
