buffer offset over the input range
* ============================================================================
*  offset.sp    DC offset at five input levels, one mismatch sample
* ============================================================================

.include ../spice/buffer.spice

.param ibias=10u

.csparam supply={vdd}

* supply and bias
VDD    vdd 0 {vdd}
IBIAS  0 ibias {ibias}
RBIAS  ibias 0 10meg
VPD    pd 0 0
VFC    fc 0 0

VIN    in 0 0.9
RIN    in inp 50

XDUT inp out ibias pd pd fc biasok vdd 0 buffer
CLOAD out 0 5p

.control
set num_threads=1
save v(inp) v(out)

* Every op opens a new plot, so each result is kept in a shell variable.
* The top level follows the supply, because VDD minus 0.1 V is where only
* the NMOS pair conducts.
let top = supply - 0.1
set levels = ( 0.1 0.4 0.9 1.4 $&top )
set index = 0
foreach level $levels
  alter VIN dc = $level
  op
  let offset = (v(out) - v(inp)) * 1000
  set offset_$index = $&offset
  let next = $index + 1
  set index = $&next
end

echo "offset_0v1_mV = $offset_0"
echo "offset_0v4_mV = $offset_1"
echo "offset_mV = $offset_2"
echo "offset_1v4_mV = $offset_3"
echo "offset_top_mV = $offset_4"
.endc
