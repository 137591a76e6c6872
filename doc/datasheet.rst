=======================================
gulpadbuffer protected analog input
=======================================

1. Design
=========

gulpadbuffer is a protected analog input macro for an X-ray detector readout
chip in SKY130 (sky130A). Two gate-coupled thick-oxide clamps hold the pad
with little leakage, and a rail-to-rail class-AB unity-gain buffer drives the
5 pF sampling capacitor of the ADC. The buffer is powered down between
frames. A clocked sequencer wakes it, releases the fast charge of the bias
lines and raises READY once the output has settled.

::

               VDD ─────────┬──────────────────────────────────────────┐
                         clamp_p
     PAD ──────┬────────────┤
               │         clamp_n
               │
               └── INP ─► pair_n ─┐
                          pair_p ─┴─► summing ─► classab ─┬─► OUT ── 5 pF
                   INN ◄──────────────────────────────────┘
     IBIAS ─► bias ─► tails, cascodes, class-AB bias, BIASOK
     PD ────► pd_buf ─► wake_seq (fast), bias and classab (delayed)
     CLK ───► wake_seq ─► FASTCHG, READY

Each clamp is an ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5`` whose channel
length changes along its width. A quarter of the width at L = 0.5 um sets the
trigger, and three quarters at L = 1 um carry the current with little
leakage. The gate is coupled to the pad by the drain overlap and tied to its
rail through about 9 kohm of ``res_high_po``, so a full pad edge lifts it by
188 mV at most at the sign-off corners and the clamp stays off for signals.

The buffer has complementary ``nfet_01v8_lvt`` and ``pfet_01v8_lvt`` input
pairs, which overlap by more than 600 mV in mid-range at the slow, cold
corner. A folded cascode sums the four drain currents, with two cascoded
slew sources of 9 uA into the NMOS output gate and the mirror, so that the
falling slew nearly matches the rising one. A floating
class-AB control sets the quiescent current of the common-source output pair
at 40 uA. The Miller capacitance (3.1 pF on ``cap_mim_m3_1``) sits on the
NMOS output gate only, so that OUT holds its value while the supply ramps.
Every bias line is mirrored from the external 10 uA. The tail and summing
mirror lines are filtered with a 200 ns time constant, which FASTCHG
bypasses while the lines charge.

PD passes a Schmitt buffer with two outputs. The sequencer's reset takes
the fast one, and the analog power-down switches take a second one that
follows through an RC delay of about 5 ns and a second Schmitt trigger, so
any PD pulse drops READY before an analog switch conducts. While PD is high
the mirrors are pulled to their off rails, a regular-Vt header cuts the
output PMOS from VDD, OUT is pulled to VSS and IBIAS is cut from its
reference diode. BIASOK rises once a copy of the PMOS tail line, the last
bias line to charge, carries more than about 4.5 uA and the supply exceeds
two NMOS gate voltages, 1.49 V at ss_cold. The current trip follows the
NMOS threshold, so it is highest at ss_cold, where the buffer is slowest.
The fast output of the PD buffer (PD_SEQ) also holds the BIASOK comparator
in reset, so BIASOK falls with every reset of the sequencer.

2. Pins
=======

The macro has the pins below, in the order of its subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Pin
     - Direction
     - Function
   * - PAD
     - inout
     - Protected analog input, 0 to VDD
   * - OUT
     - output
     - Buffer output into the 5 pF ADC sampling capacitor
   * - IBIAS
     - input
     - 10 uA bias current into the macro, none while PD is high (the pin
       then rises to the reference's compliance)
   * - CLK
     - input
     - Wake-up clock, 50 MHz
   * - PD
     - input
     - Power-down, active high, asynchronous
   * - READY
     - output
     - High once OUT has settled after PD falls
   * - VDD
     - supply
     - 1.7 to 1.95 V
   * - VSS
     - supply
     - Ground and substrate

3. Operating conditions
=======================

Every figure of this datasheet holds under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.70 V
     - 1.80 V
     - 1.95 V
   * - Temperature
     - 0 C
     - 27 C
     - 85 C
   * - IBIAS, PMOS current source from VDD
     - 8 uA
     - 10 uA
     - 12 uA
   * - CLK frequency
     -
     - 50 MHz
     -
   * - Load on OUT
     -
     - 5 pF
     -
   * - PAD voltage
     - 0 V
     -
     - VDD
   * - Source impedance of PAD, PD and CLK in the testbenches
     -
     - 50 ohm, 1 ns edges
     -

Every row of the specification holds with IBIAS anywhere from 8 to 12 uA
(doc/ibias_range.rst). Two rows of the project's own do not: at 8 uA and
ss_cold the rising and falling slew rates are 3.80 and 3.75 V/us against the
4 V/us of ``slew_rise`` and ``slew_fall``, because the slew currents are
mirrored from IBIAS (design note 1.44). Both rows run at 10 uA in CI.
Outside that range READY still never rises while OUT is more than 0.1 % from
its final value, for any steady IBIAS and for a reference that ramps up from
the PD release over 2 us or less. Below the BIASOK trip READY stays low, and
between the trip and 8 uA it rises only after OUT has settled, although the
wake-up may then exceed 2 us.

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C) and
ff_hot (ff, 1.95 V, 85 C), with the resistors and capacitors at their
typical, high and low values in that order. The pad leakage row is taken at
85 C at every corner.

4. Power-down, wake-up and READY
================================

PD is asynchronous. Raising it drops READY at once, turns every mirror and
the output pair off and pulls OUT to VSS, so every wake-up starts from the
same state. Falling PD starts the bias, and BIASOK rises once the PMOS tail
line carries its current and the supply is valid. The sequencer leaves
reset with BIASOK, passes the release through a two-stage synchroniser,
releases FASTCHG 8 counted cycles later and raises READY 45 counted cycles
after the release. The diagram below shows one wake-up with the pad at
1.4 V and a 50 MHz clock.

::

                 0       ~330 ns      ~520 ns                ~1.26 us
                 :          :            :                       :
     PD      ‾‾‾‾\__________:____________:_______________________:_____/‾‾‾
     BIASOK  ____:__________/‾‾‾‾‾‾‾‾‾‾‾‾:‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾:‾‾‾‾‾\___
     FASTCHG ‾‾‾‾:‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______________________:_____/‾‾‾
     READY   ____:_______________________________________________/‾‾‾‾‾\___
     OUT     0 V :  slews to 1.4 V and settles on the filtered bias :  to 0 V
                 :          : 2 + 8 CLK  :   37 CLK              :

The times below come from the ``wake`` bench of run R14 (section 5), on the
whole circuit (drawn core extracted, the other blocks and the sequencer's
kit cells as schematic), with IBIAS at 10 uA. Each time counts from the PD
release.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Event
     - tt
     - ss_cold
     - ff_hot
   * - BIASOK rises
     - 326.2 ns
     - 432.3 ns
     - 237.3 ns
   * - FASTCHG falls
     - 520.5 ns
     - 620.8 ns
     - 420.4 ns
   * - OUT enters 0.1 % of its final value for good
     - 508.2 ns
     - 766.2 ns
     - 367.8 ns
   * - READY rises (wake_time, at most 2000 ns)
     - 1260.6 ns
     - 1360.9 ns
     - 1160.4 ns
   * - OUT error when READY rises (at most 0.1 %)
     - 0.0000 %
     - 0.0000 %
     - 0.0001 %
   * - CLK rising edges from BIASOK to READY
     - 47
     - 47
     - 47
   * - Supply current while counting, IBIAS counted
     - 152.6 uA
     - 134.4 uA
     - 177.0 uA
   * - Supply current while tracking, IBIAS counted
     - 143.4 uA
     - 126.1 uA
     - 164.8 uA
   * - IBIAS while powered down
     - 2 pA
     - 2 pA
     - 20 pA

READY follows the bias whatever IBIAS does. The trip of BIASOK senses a
copy of the PMOS tail line, which is the last line of the bias chain to
charge, so the count starts only once the tails carry their current. Below
the trip READY never rises. The table below gives the wake-up at the ends
of the IBIAS range, with a reference that ramps from 0 to 10 uA over 2 us
from the release, and with IBIAS held 3 % above the trip (``wake`` and
``wake_trip`` benches), and the trip itself over 30 mismatch samples
(``biasok_current`` bench), all from run R14.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - READY rises, IBIAS 8 uA (at most 2000 ns)
     - 1320.6 ns
     - 1460.9 ns
     - 1220.4 ns
   * - READY rises, IBIAS 12 uA (at most 2000 ns)
     - 1220.6 ns
     - 1300.9 ns
     - 1140.4 ns
   * - OUT error at READY, 8 and 12 uA (at most 0.1 %)
     - 0.0000 %
     - 0.0000 %
     - 0.0001 %
   * - OUT error at READY, 2 us reference ramp (at most 0.1 %)
     - 0.0209 %
     - 0.0171 %
     - 0.0510 %
   * - BIASOK trip, nominal sample
     - 4.47 uA
     - 4.55 uA
     - 4.36 uA
   * - READY rises, IBIAS 3 % above the trip
     - 1740.6 ns
     - 1960.9 ns
     - 1560.4 ns
   * - OUT error at READY, 3 % above the trip (at most 0.1 %)
     - 0.0001 %
     - 0.0004 %
     - 0.0001 %
   * - Time from OUT entering its 0.1 % band to READY, 3 % above the trip
     - 792.6 ns
     - 501.1 ns
     - 865.7 ns
   * - BIASOK trip over 30 samples (3.5 to 8 uA)
     -
     - at most 4.93 uA
     - at least 3.97 uA

The trip is highest at ss_cold and lowest at ff_hot among the sign-off
corners, and the row at each of those corners bounds it over mismatch. It
moves further at the crossings, where the resistors sit the other way, so
the rows that bind it run in a configuration of their own
(signoff/crossing_rows.toml) at the crossings of the table below, from run
R14 (design note 1.55). The 8 uA floor of the range lies 1.15 uA above
every sample at ss, 1.7 V, 0 C with low resistors, and the lowest sample at
ff, 1.95 V, 85 C with high resistors lies 0.76 uA above the 2 uA at which
the count still covers the settling there. 3.5 uA is that current at
ss_cold (design note 1.39). On the nominal sample the trip spans 3.09 to
6.44 uA over the ten crossings (doc/crossings.rst, section 2).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Limit
     - Figure
     - Crossing
   * - BIASOK trip, every sample of 30
     - at most 7.5 uA
     - 5.71 to 6.85 uA
     - ss, 1.7 V, 0 C, low R
   * - BIASOK trip, mean and sigma of 30 samples
     - mean at most 6.6 uA, sigma at most 0.35 uA
     - 6.41 uA, 0.267 uA
     - ss, 1.7 V, 0 C, low R
   * - BIASOK trip, every sample of 30
     - at least 2 uA
     - 2.76 to 3.27 uA
     - ff, 1.95 V, 85 C, high R
   * - READY rises, IBIAS 8 uA
     - at most 2000 ns
     - 1400.9 and 1280.4 ns
     - both of the above
   * - OUT error at READY, 8 uA
     - at most 0.1 %
     - 0.0004 % at most
     - both of the above
   * - OUT error at READY, 3 % above the trip
     - at most 0.1 %
     - 0.0005 % at most
     - both of the above
   * - READY rises, 3 % above the trip (no limit)
     -
     - 1600.9 and 1900.4 ns
     - both of the above
   * - OUT error at READY, 2 us reference ramp to 12 uA
     - at most 0.1 %
     - 0.0788 % and 0.0763 %
     - ff, 1.95 V, 85 C, high R and fs, 1.95 V, 85 C
   * - Powered-down supply current, CLK low
     - at most 200 nA
     - 192.1 nA
     - fs, 1.95 V, 85 C

READY is never high while PD is high or BIASOK is low. After READY, PD
runts of 0.65 V to VDD for 10 ns and full-height pulses of 0.2 and 0.5 ns
with 0.1 ns edges either drop READY or leave OUT within 0.1 %, and
full-height pulses of 0.7 to 3 ns that meet the count after such a reset
leave OUT within 0.1 % (``runt`` bench, no miss at any corner). Pulses of
0.5 ns or more reset the sequencer, while the analog switches need 5.5 ns
at ff_hot, 6.7 ns at tt and 8.4 ns at ss_cold (pd_buf alone, outside CI).

Every PD pulse that resets the sequencer also holds the BIASOK comparator in
reset through PD_SEQ, so BIASOK falls before PD_SEQ releases and rises
exactly once, after the copy of the PMOS line has charged its sense node
again. Full-height pulses of 5, 7.5, 10, 20 and 50 ns during the count and
of 7.5 ns after READY each give one BIASOK rise and no reset_n pulse
shorter than 1 ns, and READY is never high while OUT is off by more than
0.1 % (``pd_biasok`` bench, rows ``pd_biasok_rise``, ``pd_reset_runt`` and
``pd_biasok_out``, every corner). BIASOK returns 57 to 79 ns after a 5 ns
pulse, which leaves the bias lines charged, and 286 to 464 ns after a 50 ns
pulse, which discharges them, and READY follows 47 cycles later.

5. Electrical characteristics
=============================

The figures of this section come from the sign-off runs named in the
tables as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Run
     - Command and tree
   * - R14
     - ``.ci/run`` on a clean clone of commit 553c25b (2026-12-24), which
       builds everything from source and runs ``signoff run`` on every
       configuration, with the BIASOK reset on PD_SEQ, the class-AB switch
       that opens in power-down and the BIASOK trip of design notes 1.53
       to 1.55. Its circuits and benches are those of R12 (commit e60d7b9)
       and R13 (commit 43e0336), with the READY error of the 2 us ramp to
       12 uA held at ff_1v95_85_rchigh as well, and every figure of those
       runs that these sections gave read the same in R14.
   * - R9
     - ``.ci/run`` on a clean clone of commit 29eac25 (2026-12-24), for the
       figures of the sequencer's logic and flow in section 8 that are not
       rows (the fast setup slack and the slow hold slack, the cell
       counts). The sequencer has not changed since, and its rows read the
       same in R14.
   * - R6
     - ``.ci/run`` on a clean clone of commit ed238c6 (2026-12-24), quoted
       only for the powered-down current with CLK running before the clock
       stop of design note 1.52.

In every run the drawn core cells (clamp_n, clamp_p, pair_n, pair_p) were
simulated as extracted by Magic, with capacitance only, and bias, biasok,
summing, classab, pd_buf and the sequencer's kit cells as their schematics,
at tt, ss_cold and ff_hot. In the whole-circuit benches IBIAS comes from VDD
through a 1:1 PMOS mirror of kit devices, so every supply figure counts it. The table gives every row of the specification,
its worst figure over the corners and where it was taken.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 10 20 18

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
     - Run
   * - Pad leakage at 85 C, buffer on or off, pad 0 to VDD
     - at most 2 nA
     - 0.553 nA
     - ff_hot
     - extracted core
     - R14
   * - Pad capacitance, 0.6 to 1.2 V
     - at most 500 fF
     - 171.7 fF
     - ss_cold
     - extracted core
     - R14
   * - Clamp gate rise, 0 to VDD step, 1 ns edge
     - at most 300 mV
     - 188.0 mV
     - ff_hot
     - extracted core
     - R14
   * - Settling to 0.1 %, 0.4 to 1.4 V into 5 pF
     - at most 1000 ns
     - 448.9 ns
     - ss_cold
     - extracted core
     - R14
   * - Phase margin into 5 pF, input 0 V to VDD
     - at least 55 deg
     - 73.4 deg at 0.375 V
     - ff_hot
     - extracted pairs
     - R14
   * - Output error after every supply ramp
     - at most 10 mV
     - 0.43 mV
     - ff_hot
     - extracted core
     - R14
   * - Wake-up, PD release to READY
     - at most 2000 ns
     - 1360.9 ns
     - ss_cold
     - extracted core
     - R14
   * - Output error when READY rises
     - at most 0.1 %
     - 0.0001 %
     - ff_hot
     - extracted core
     - R14
   * - Active supply current, typical, IBIAS counted
     - at most 250 uA
     - 152.6 uA
     - tt
     - extracted core
     - R14
   * - Whole circuit through a frame, typical
     - at most 5 mV
     - 0.34 mV
     - tt
     - extracted core
     - R14
   * - Whole circuit through a frame, every corner
     - at most 5 mV
     - 1.33 mV
     - ff_hot
     - extracted core
     - R14
   * - Model 0.1 % settling against the transistors
     - at most 20 %
     - 13.5 % (rising step)
     - ss_cold
     - model against extracted core
     - R14
   * - Sequencer testbench, failed checks
     - 0
     - 0
     - none
     - RTL and kit-cell netlist, Icarus
     - R14
   * - Outputs unknown after reset
     - 0
     - 0
     - none
     - RTL and kit-cell netlist, Icarus
     - R14
   * - Setup slack, slow and fast, 5 % derate
     - at least 0 ns
     - 13.42 ns
     - slow
     - routed sequencer
     - R14
   * - Hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.161 ns
     - fast
     - routed sequencer
     - R14
   * - Routing violations
     - 0
     - 0
     - none
     - routed sequencer
     - R14
   * - Peak clamp channel current, 100 V through 1.5 kohm (stretch)
     - at least 40 mA
     - 0.94 mA, missed
     - ss_cold
     - extracted core
     - R14
   * - Powered-down supply current, 85 C, CLK low, IBIAS counted (stretch)
     - at most 200 nA
     - 60.5 nA
     - ff_hot
     - extracted core
     - R14

The esd stretch row is missed because, with the supply at 0 V, the drain
diode of clamp_p carries the zap into VDD (65 mA of diode current against
about 1 mA in the channels). The later SCR clamp study addresses it. With
CLK running during power-down the supply current is 62.0 nA at ff_hot
(``pdcurrent_clk`` bench, stretch row ``pd_current_clock`` without a limit,
R14), because CLK reaches only the input of the sequencer's clock stop. It
was 3505.6 nA in R6, when the synchroniser and a latch clock gate took
every edge. The powered-down current is highest at fs, 1.95 V, 85 C, with
192.1 nA (row ``pd_current_fs`` of signoff/crossing_rows.toml, R14), where
the LVT PMOS tail and mirror units of the bias block leak with their gates
held at VDD (design note 1.54).

The project holds the design to the rows below as well, all from run R14.
The rows of the IBIAS range and the BIASOK trip are in section 4.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 14 14

   * - Row
     - Limit
     - Worst
     - Corner
     - Source
   * - PMOS clamp gate dip, VDD to 0 step
     - at most 300 mV
     - 154.6 mV
     - ff_hot
     - extracted core
   * - Settling to 0.1 %, 1.4 to 0.4 V into 5 pF
     - at most 1000 ns
     - 313.3 ns
     - ss_cold
     - extracted core
   * - Settling to 0.1 %, 0.1 V to VDD minus 0.1 V into 5 pF
     - at most 1000 ns
     - 576.3 ns
     - ss_cold
     - extracted core
   * - Settling to 0.1 %, VDD minus 0.1 V to 0.1 V into 5 pF
     - at most 1000 ns
     - 450.7 ns
     - ss_cold
     - extracted core
   * - Rising slew rate, 20 to 80 % of the full-range step
     - at least 4 V/us
     - 4.66 V/us
     - ss_cold
     - extracted core
   * - Falling slew rate, 20 to 80 % of the full-range step
     - at least 4 V/us
     - 4.71 V/us
     - ss_cold
     - extracted core
   * - READY high while OUT is invalid, 100 ns ramp and 10 us ramp
       (``startup`` and ``startup_medium`` benches)
     - 0 ns
     - 0 ns
     - every corner
     - extracted core
   * - Output error after the 10 us ramp (``startup_medium`` bench)
     - at most 10 mV
     - 0.43 mV
     - ff_hot
     - extracted core
   * - Output error after the 1 ms ramp, gpb_core (``startup_slow``
       bench)
     - at most 10 mV
     - 0.43 mV
     - ff_hot
     - extracted core
   * - BIASOK high while OUT is invalid, 1 ms ramp (``startup_slow`` bench)
     - 0 ns
     - 0 ns
     - every corner
     - extracted core
   * - Supply at which BIASOK rises, 1 ms ramp
     - at most 1.65 V
     - 1.493 V
     - ss_cold
     - extracted core
   * - Highest READY with IBIAS missing (``startup_nobias`` bench)
     - at most 0.2 V
     - 0.041 V
     - ss_cold
     - extracted core
   * - PD runts and 0.2 to 3 ns pulses that move OUT by more than 0.1 %
       with READY left high or the count running (``runt`` bench)
     - 0
     - 0
     - every corner
     - extracted core
   * - PD pulses of 0.5 to 3 ns that move OUT by more than 0.1 %
       (``pd_pulse`` bench)
     - 0
     - 0
     - every corner
     - extracted core
   * - CLK edges from BIASOK to READY
     - 47 to 48
     - 47
     - every corner
     - extracted core
   * - Bandwidth, NMOS pair alone
     - 4 to 6 MHz
     - 4.54 MHz
     - tt
     - extracted pairs
   * - Bandwidth, PMOS pair alone
     - 4 to 6 MHz
     - 5.23 MHz
     - tt
     - extracted pairs
   * - Bandwidth, both pairs
     - at most 12 MHz
     - 10.80 MHz
     - tt
     - extracted pairs
   * - Model pad current at 85 C against the transistors, 0.1 V, 0.9 V and
       VDD minus 0.1 V
     - at most 20 %
     - 4.9 %
     - ss_cold
     - model against extracted core
   * - Pad leakage, sf, 1.95 V, 85 C (signoff/leak_sf.toml)
     - at most 2 nA
     - 1.22 nA
     - sf_hot
     - extracted core
   * - clamp_n leakage, 85 C (signoff/clamp_n.toml)
     - at most 0.6 nA
     - 0.553 nA
     - ff_hot
     - extracted cell
   * - clamp_p leakage, 85 C (signoff/clamp_p.toml)
     - at most 0.6 nA
     - 0.012 nA
     - ff_hot
     - extracted cell
   * - pair_n input capacitance (signoff/pair_n.toml)
     - at most 20 fF
     - 13.8 fF
     - ss_cold
     - extracted cell
   * - pair_p input capacitance (signoff/pair_p.toml)
     - at most 20 fF
     - 84.1 fF, missed
     - ss_cold
     - extracted cell

The pair_p row is out of reach with this pair. The gate overlap to the
drains is not bootstrapped, and a quarter of the finger width still gives
20.3 fF on the schematic while doubling the pair's offset sigma (design
notes 1.21 and 1.24). The row stays open with its three attempts, and the
whole pad capacitance stays at 172 fF against 500 fF.

6. Mismatch and crossings
=========================

6.1 Mismatch
------------

The mismatch rows use 30 fixed-seed samples each, from run R14. The offset
is untrimmed and is given at five input levels at tt, as the mean and the
mean plus and minus 3 sigma.

.. list-table::
   :header-rows: 1
   :widths: 36 28 12 24

   * - Row
     - Figure
     - Corner
     - Result
   * - Offset at 0.1 V
     - mean, plus and minus 3 sigma
     - tt
     - -1.00 mV, -13.34 to 11.35 mV
   * - Offset at 0.4 V
     - mean, plus and minus 3 sigma
     - tt
     - -1.00 mV, -12.18 to 10.19 mV
   * - Offset at 0.9 V
     - mean, plus and minus 3 sigma
     - tt
     - -0.57 mV, -8.01 to 6.87 mV
   * - Offset at 1.4 V
     - mean, plus and minus 3 sigma
     - tt
     - -0.57 mV, -9.06 to 7.92 mV
   * - Offset at VDD minus 0.1 V
     - mean, plus and minus 3 sigma
     - tt
     - -0.61 mV, -14.45 to 13.22 mV
   * - Supply at which BIASOK rises
     - every sample at most 1.65 V
     - ss_cold
     - 1.473 to 1.523 V
   * - Supply at which BIASOK rises
     - mean plus 3 sigma at most 1.65 V
     - ss_cold
     - 1.498 V, 1.458 to 1.539 V
   * - IBIAS at which BIASOK rises
     - every sample at most 8 uA
     - ss_cold
     - 4.06 to 4.93 uA, mean 4.60 uA
   * - IBIAS at which BIASOK rises
     - every sample at least 3.5 uA
     - ff_hot
     - 3.97 to 4.66 uA, mean 4.40 uA
   * - Quiescent supply current
     - sigma over mean at most 0.1
     - tt
     - 0.046
   * - Range where both pairs conduct
     - every sample at least 250 mV
     - ss_cold
     - 633 to 650 mV
   * - Range where neither pair conducts
     - every sample 0 mV
     - ss_cold
     - 0 mV

The offset near the rails is set by the summing stage's top sources and by
the pair that conducts alone there (doc/offset.rst, sections 2 and 5). The
slew sources added to the summing stage (design note 1.35) moved the offset
sigma by 1 to 4 % over 200 samples. The BIASOK supply threshold, which had only
3 mV of margin, now has a sigma of about 14 mV and a mean plus 3 sigma of
1.539 V against 1.65 V (design notes 1.32 and 1.39). The current trip has a
sigma of 0.20 uA at ss_cold and lies 3.0 uA under the 8 uA floor of the
IBIAS range in every sample there. It is highest at ss, 1.7 V, 0 C with low
resistors, with a sigma of 0.27 uA and 1.15 uA of margin (section 4).

6.2 Crossings
-------------

Each block's shortest bench ran once at ten crossings of process, supply,
temperature and passives, outside CI (``make crossings`` on commit
942d894, 2026-12-24, recorded in doc/crossings.rst). The drawn core was
extracted and the other blocks simulated as schematics. Every row was met
at every crossing. The worst figures of that record are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Row
     - Worst
     - Crossing
   * - Pad leakage
     - 1.22 nA
     - sf, 1.95 V, 85 C
   * - Pad capacitance
     - 171.9 fF
     - sf, 1.7 V, 0 C
   * - Clamp gate rise
     - 220.9 mV
     - ff, 1.95 V, 85 C, high passives
   * - Settling, rising
     - 421 ns
     - sf, 1.7 V, 0 C
   * - Settling, falling
     - 303 ns
     - ss, 1.95 V, 0 C
   * - Phase margin
     - 72.3 deg
     - ff, 1.7 V, 85 C
   * - Wake-up
     - 1320.7 ns
     - ss, 1.95 V, 0 C and sf, 1.7 V, 0 C
   * - Wake-up, IBIAS at 8 uA
     - 1420.7 ns
     - ss, 1.95 V, 0 C
   * - Output error when READY rises
     - 0.0005 %
     - ff, 1.95 V, 85 C, high passives
   * - Output error when READY rises, 2 us IBIAS ramp
     - 0.0762 %
     - ff, 1.95 V, 85 C, high passives
   * - Active supply current
     - 179.5 uA
     - fs, 1.95 V, 85 C
   * - Active supply current, IBIAS at 12 uA
     - 206.5 uA
     - fs, 1.95 V, 85 C
   * - Powered-down supply current
     - 192.1 nA
     - fs, 1.95 V, 85 C
   * - BIASOK current trip, nominal sample
     - 3.09 to 6.44 uA
     - ff, 1.95 V, 85 C, high passives to ss, 1.7 V, 0 C, low passives

With the 2 us ramp of IBIAS, READY rose 2020.5 to 2380.9 ns after the
release at the crossings. Only the output error is held to a limit in that
case.

7. Model
========

model/gpb_core.va is a Verilog-A model of gpb_core with the same pins
except PD_SEQ, because the model's BIASOK follows IBIAS alone, compiled by
OpenVAF (``make model``) and loaded by every simulation through
the configuration's ``osdi`` entry. It is continuous in time, so the slew
limit is a smooth function of the error and not an event. Its equations
are the following, with the error e = V(PAD) - V(OUT).

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Part
     - Equation
   * - Pad
     - I(PAD) = C_pad dV(PAD)/dt + I_n(V(PAD)) - I_p(VDD - V(PAD)), where
       each clamp leaks I(v) = I_sat tanh(v / V_sat) + g v, with I_sat and
       g following exp(t_1 u + t_2 u^2) in u = 1/T_ref - 1/T and V_sat
       proportional to T
   * - Input pairs
     - w_u = 2 pi (f_un s_n + f_up s_p), where s_n and s_p are logistic
       steps in the input level centred on each pair's turn-on
   * - Slew and first pole
     - dV_int/dt = SR tanh(w_u e / SR), with SR = SR_rise for e > 0 and
       SR_fall otherwise
   * - Zero
     - the slewing rate divided by 2 pi f_z is fed past the integrator while
       the NMOS pair conducts and the input is above V_onz, the level from
       which the AC fits show the zero
   * - Second pole
     - tau_2 dV_2/dt = V_int - V_2, with tau_2 weighted between the two
       pairs' second poles by their shares of w_u
   * - Output range
     - V_int is held softly between V_out,min and V_out,max, with no wind-up
   * - Power-down
     - PD high pulls OUT to VSS through 3 kohm and BIASOK low, and IBIAS
       takes almost no current

The ``model`` bench is one command (scripts/model_bench.py) that runs at
every corner. It simulates its own short block runs on the transistors at
that corner, with the drawn core extracted: a DC sweep of the pad on
gpb_core for leakage and output range, DC sweeps of each clamp alone at 0,
27, 55 and 85 C for the clamp leakage fit (and of gpb_core at 70 and 85 C
for the comparison below), the 1 uA ramp of the cpad bench, the
closed-loop AC response into 5 pF at input levels 50 mV apart (fitted to
two poles and a zero, and the pairs' bandwidths and turn-on levels fitted
across the levels), and a step from 0.1 V to VDD minus 0.1 V and back for
both slew rates. From these it writes the model card, then runs the 0.4 to
1.4 V step and back on the transistors and on the model, and compares their
0.1 % settling times. The step that is compared is never used for a
parameter. It also compares the model's DC pad current at 85 C with that of
gpb_core, buffer on, with the pad at 0.1 V, 0.9 V and VDD minus 0.1 V. 85 C
is one of the fit temperatures, so this checks the model's equations and
the clamps-alone fit, and the same comparison at 70 C, outside the fit, is
printed without a limit. The figures below come from the model bench runs
of ``make frames`` on commit 942d894 (2026-12-24, doc/model_frames.rst),
one a corner.
The transistor figures are those of the drawn core extracted with the other
blocks as schematics, and the model figures those of the model card fitted
in the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Bandwidth, NMOS pair alone
     - 4.54 MHz
     - 4.40 MHz
     - 4.90 MHz
   * - Bandwidth, PMOS pair alone
     - 5.23 MHz
     - 4.46 MHz
     - 5.51 MHz
   * - Bandwidth, widest level
     - 10.80 MHz
     - 9.30 MHz
     - 10.62 MHz
   * - Second pole, NMOS and PMOS pair
     - 19.4, 22.0 MHz
     - 30.5, 23.0 MHz
     - 9.5, 19.4 MHz
   * - Zero, NMOS pair, and the level from which it acts
     - 7.81 MHz, 0.525 V
     - 7.00 MHz, 0.525 V
     - 7.51 MHz, 1.225 V
   * - Slew rate, rising and falling
     - 6.26, 5.70 V/us
     - 5.01, 4.74 V/us
     - 7.08, 6.73 V/us
   * - Settling, rising step, transistors and model
     - 281.1, 284.1 ns
     - 448.9, 388.1 ns
     - 224.2, 253.1 ns
   * - Settling, falling step, transistors and model
     - 244.1, 233.6 ns
     - 313.3, 318.4 ns
     - 186.9, 211.3 ns
   * - settle_error_pct (the worse step, at most 20 %)
     - 4.3 %
     - 13.5 %
     - 13.0 %
   * - Pad current error at 85 C, worst of three levels (at most 20 %)
     - 4.6 %
     - 4.9 %
     - 4.5 %
   * - Pad current error at 70 C, outside the fit (no limit)
     - 5.0 %
     - 6.7 %
     - 4.1 %

The falling slew rate is within 10 % of the rising one at every corner
(design note 1.35). At ss_cold the model's rising step is 13.5 % fast, and
at ff_hot both steps are slow by 12.9 and 13.1 %. FASTCHG and the bias
start-up are not modelled, so the model starts to slew as soon as PD falls.

``make frames`` runs the model, with each corner's parameters, over a train
of frames that takes every step between the levels 0.1 V, 0.2 V and so on up
to VDD minus 0.1 V, in both directions. doc/model_frames.rst records the
command, the parameters and every result. In the run on commit 942d894 the
worst step on the model is 0.10 to 1.60 V at ss_cold, which settles in
507.5 ns. Every step settled and none failed.

8. Sequencer
============

8.1 Function
------------

wake_seq (rtl/wake_seq.sv) is reset asynchronously while PD is high or
BIASOK is low. The release passes a two-stage synchroniser, after which a
counter runs. Every flop is clocked through the kit cell
``sky130_fd_sc_hd__or3b_1``, which holds the sequencer clock high in reset
and once READY is high. The counts are parameters, set as follows.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Parameter
     - Value
     - Effect
   * - N_FAST
     - 8
     - FASTCHG falls 8 counted cycles after the release
   * - N_READY
     - 45
     - READY rises 45 counted cycles after the release, 47 or 48 CLK edges
       after BIASOK

In power-down and while the buffer tracks, CLK therefore reaches one gate
input alone. READY rises shortly after a CLK rising edge, while CLK is still
high, so stopping the clock makes no edge. A reset reaches the flops before
the clock edge that it causes. The same counts were met through a latch
clock gate before (design note 1.52). N_READY is 45 rather than the 75 of
the first plan, because OUT is within 0.1 % about 620 ns after the release
at ss_cold and READY at 1.7 us left a miscount unseen by any row
(doc/design_review.rst, D5). READY now rises at 1.1 us.

8.2 Verification
----------------

The testbench (bench/wake_seq_tb.sv) checks FASTCHG and READY against a
reference model of its own at every event, on the RTL and on the kit-cell
netlist that the transistor benches simulate. It covers the counts from the
release, PD raised at every count including pulses shorter than a clock
period, BIASOK dropping and returning, the clock stopped and restarted in
reset, mid-count and after READY, and READY never high while PD is high or
BIASOK low. The randomised cases use five fixed seeds of 40 cases each. The
reset test (bench/wake_seq_reset_tb.sv) drives every pattern of CLK, PD and
BIASOK from power-up and counts the outputs at X or Z after reset. Both run
in Icarus through scripts/logic_bench.py, which is the ``logic`` bench. The
figures below come from run R14 (section 5).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Check
     - RTL
     - Netlist
   * - Testbench cases and checks
     - 409 and 213,789
     - the same
   * - Failed checks
     - 0
     - 0
   * - Reset test runs
     - 72
     - 72
   * - Outputs unknown after reset
     - 0
     - 0

8.3 Implementation
------------------

The stock OpenROAD flow places and routes wake_seq on sky130_fd_sc_hd
(flow/run_flow.sh through ``make flow``, stopped before its ``make lvs``).
Timing is taken at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners with a 20 ns clock and a 5 % early and late derate
on cells and wires. PD and BIASOK are asynchronous, so their recovery is
bounded by one period and their removal is not timed. The ``flow`` bench
reads the figures below from the reports of ``make flow``, in run R9
(section 5), for the routed netlist. Clock tree synthesis runs without
dummy loads (design note 1.52).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Slow
     - Fast
   * - Setup slack
     - 13.42 ns
     - 15.00 ns
   * - Hold slack
     - 0.642 ns
     - 0.161 ns
   * - Routing violations
     - 0
     - 0

The project's synthesis maps the block to 29 cells (386.6 um2 of cell area,
9 ``dfrtp``, one ``dfstp`` and the ``or3b`` clock stop), and the routed
netlist holds 41 cells with the clock tree, in a 60 um square core.

9. Layout
=========

The clamps and the input pairs are drawn by layout/clamps.py and
layout/pairs.py into build/layout. Each passes KLayout and Magic DRC, netgen
LVS and Magic's capacitance extraction in a sign-off configuration of its
own (signoff/clamp_n.toml and the others). The areas below were reported by
run R14.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Cell
     - Area
     - Matching
   * - clamp_n
     - 166.2 um2
     - separate rectangular fingers
   * - clamp_p
     - 173.9 um2
     - separate rectangular fingers
   * - pair_n
     - 88.1 um2
     - common centroid, ABBA BAAB
   * - pair_p
     - 318.2 um2
     - common centroid, ABBA BAAB in two strips

.. image:: core_layout.png
   :alt: Drawn core cells, from left clamp_n, clamp_p, pair_n and pair_p

bias, biasok, summing, classab and pd_buf are not drawn. They are
simulated as their schematics, and their parents (buffer, gpb_core and
gulpadbuffer) carry estimated wire loads.

10. Typical curves
==================

The plots below are written by ``make plots``, which runs the settle,
stability, leak and frame benches with ``signoff sim`` into build/plots and
draws them with scripts/plot_datasheet.py. They were made on commit
942d894 (2026-12-24), with the drawn core extracted and the other blocks as
schematics, and every figure quoted in this section comes from those runs.
Running ``make frame``, the main job, writes its own plot to
build/frame_tt.png and leaves these files alone.

The settling plot shows the 0.4 to 1.4 V step and back at each corner, with
the error against the 0.1 % band below. The rising step is the slower one
at every corner, 449 ns against 313 ns at ss_cold.

.. image:: settle_corners.png
   :alt: Settling of the 0.4 to 1.4 V step and back at tt, ss_cold and ff_hot

The phase margin is taken at every input level from 0 V to VDD in 25 mV
steps. The worst is 73.4 deg at 0.375 V at ff_hot, where the NMOS pair
comes on. At 0 V the output stage is at its rail and the loop gain stays
under 0 dB at ff_hot, so no margin exists there (marked with a cross). At tt
and ss_cold the gain at 0 V peaks at only 2.2 and 7.8 dB and crosses 0 dB
at 1.07 and 1.15 MHz, which gives the high margins at the left edge
(design note 1.54). The loop gain beside it is that of
ff_hot at four levels.

.. image:: stability_levels.png
   :alt: Phase margin over the input level and loop gain at ff_hot

The pad leakage is swept over the pad voltage with the buffer on and off, at
0, 27 and 85 C, at tt and on the ff process at 1.95 V. The two buffer
states give the same current, because the clamps carry it. The worst is
0.553 nA with the pad at VDD, ff, 85 C.

.. image:: pad_leakage.png
   :alt: Pad leakage over pad voltage and temperature

The frame is the whole circuit at tt: power-down release, wake-up, then a
staircase from 0.4 to 1.4 V and back and steps to 0.1 V and VDD minus
0.1 V, with OUT compared with PAD at the end of every step. While the bias
lines charge after the release, OUT overshoots to about 0.75 V with the
pad at 0.4 V. It is back within 0.1 % 0.6 us after the release and READY
rises 1.26 us after it.

.. image:: frame_tt.png
   :alt: Whole-circuit frame at tt

11. Open items
==============

signoff/pending lists what is not met, and CI prints it after every run.
At the time of writing it holds the items below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - pair_p input capacitance
     - 84.1 fF against 20 fF, out of reach after three recorded attempts
       (section 5)
   * - Channel current stretch row
     - 0.94 mA against 40 mA, out of reach for gate-coupled clamps with the
       supply at 0 V
   * - SCR clamp study
     - the SCR clamp with ``pnp_05v5`` for the snapback study is later work
