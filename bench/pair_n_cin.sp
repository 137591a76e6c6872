pair_n input capacitance, bootstrapped
* ============================================================================
*  pair_n_cin.sp    input capacitance with INN following INP
* ============================================================================
* Both gates are driven from one source through 50 ohm each, as in the
* buffer where INN is the output, so the tail follows and Cgs is bootstrapped.
* The drains sit at the folded cascode sources of the summing stage (VDD less
* 0.27 V at tt, from the buffer's operating point), which hold them at AC
* ground.

* input levels and probe frequency
* The pad capacitance is taken between 0.6 and 1.2 V, so the pair's share of
* it is taken there too.
.param fprobe=1meg
.param low=0.6
.param high=1.2
.param step=0.05
.csparam fprobe={fprobe}
.csparam low={low}
.csparam step={step}
.csparam npoints={floor((high - low) / step + 1e-6) + 1}

* supply and bias
VDD    vdd    0      {vdd}
IBIAS  0      ibias  10u
RBIAS  ibias  0      10meg

* tail mirror, four units as in the bias block
XMR1 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR2 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR3 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMR4 ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT1 tail  ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT2 tail  ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT3 tail  ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMT4 tail  ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* drains at the cascode source level
VDA    dsa    0      {vdd - 0.27}
VDB    dsb    0      {vdd - 0.27}

* input level, both gates driven
VIN    in     0      {low} ac 1
RINP   in     inps   50
VMEAS  inps   inp    0
RINN   in     inn    50

XDUT inp inn dsa dsb tail 0 pair_n

.control
set num_threads=1

* capacitance at every level
* Results are kept in shell variables, because every ac run opens a new plot.
* The worst starts negative, so a sweep that measures nothing fails the row.
set cworst = -1
set cworstlevel = -1
set index = 0
repeat $&npoints
  let level = $&const.low + $index * $&const.step
  alter VIN dc = $&level
  ac lin 1 $&const.fprobe $&const.fprobe
  let level = $&const.low + $index * $&const.step
  let cnow = imag(i(vmeas) / v(inp)) / (2 * pi * $&const.fprobe) * 1e15
  if cnow gt $cworst
    set cworst = $&cnow
    set cworstlevel = $&level
  end
  let next = $index + 1
  set index = $&next
end
echo "cin_fF = $cworst"
echo "cin_level_v = $cworstlevel"
.endc

.end
