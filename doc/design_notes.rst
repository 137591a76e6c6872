===========================
gulpadbuffer design notes
===========================

1. Design failures
==================

Each failure met while the first schematic was built is listed with its
cause and the fix that was adopted. All runs were schematic runs of
``signoff sim`` on the sky130A models.

1.1 Regular-threshold PMOS at short length
------------------------------------------

The first input pair and summing stage used ``pfet_01v8`` at L = 0.5 um.
Its gate-source voltage at the planned current density came out near 1 V,
so the PMOS pair and the folded cascode ran out of headroom at 1.7 V. Every
thin-oxide PMOS in the signal path is now ``pfet_01v8_lvt``.

1.2 Clamp leakage from the width bins
-------------------------------------

``clamp_n`` was first drawn as fingers of 5 um. The kit bins
``nfet_g5v0d10v5`` by width, and the 5 um bin leaks more at short length,
so the pad leakage at ff_hot and 85 C came out at 0.75 nA against 0.55 nA
with 10 um fingers (leak bench, schematic). Both clamps now use four
fingers of 10 um.

1.3 Device currents lost in the stability sweep
-----------------------------------------------

The tail currents of the DC sweep read as empty vectors. ngspice keeps a
device's internal current only when it is saved before the analysis, so the
stability bench saves every tail device by name before the ``dc`` command.

1.4 Loop gain below unity at a rail
-----------------------------------

The phase-margin measurement failed at 0 V input at ff_hot. The output
NMOS is in triode there and the loop gain never reaches 0 dB, so there is
no crossing to measure. Such levels cannot ring. The bench counts them and
prints ``levels_below_unity`` instead of a margin for them.

1.5 Duplicate BIASOK subcircuit
-------------------------------

The BIASOK detector was first written inside ``bias.spice`` and again as
its own file, which gave ngspice two definitions of one name. The detector
now lives only in ``biasok.spice``, which is listed as a leaf block of its
own, and ``bias`` instantiates it.

1.6 Startup bench run time
--------------------------

The first startup bench simulated three whole circuits and gpb_core side
by side over 1.05 ms. Every clock edge of every sequencer set the time
step for all four, and one run at tt had not finished after 26 minutes of
CPU. The bench now runs four transients one after another on the same
netlist, switched by ``alterparam``, and the circuit that is not in use
sits at 0 V with its clock stopped. The whole bench takes about 11 minutes
at tt.

1.7 Frame measure at the last time point
----------------------------------------

The frame bench read the final output exactly at the stop time, which
ngspice reports as out of interval. The last reading is now taken 10 ns
before the end, like every other step.

1.8 Output error on a supply ramp
---------------------------------

On the 10 us supply ramp READY rose at tt and ff_hot while VDD was still
rising, and OUT stood 1.6 mV (0.17 %) from its final value for as long as
the ramp lasted. The error was proportional to the slope of VDD. Half of
the Miller capacitance sat between GP and OUT, and GP must follow VDD, so
the summing stage had to supply C dVDD/dt, which appeared as an input
offset of about 0.3 uA over the input transconductance. The whole Miller
capacitance now sits on GN. The ramp error fell to 0.15 mV, the phase
margin stayed above 77 degrees at every corner and the rising settling
time grew from 218 ns to 288 ns at tt (stability and settle benches,
schematic).

1.9 Clamp junction perimeters
-----------------------------

The clamp fingers of 10 um carried the drain and source perimeters of a
5 um finger (10.58 um), so the sidewall leakage and capacitance on the pad
were understated. They now carry 20.58 um.

1.10 Sequencer with a loose tolerance
-------------------------------------

A frame run with ``reltol=1e-3`` gave READY after 17 gated clock edges
instead of 75, and the synchroniser's two stages changed at the same
edge. The logic itself was right, because the same netlist counted exactly
75 edges at ``reltol=1e-4``. Every run keeps ``reltol=1e-4``.

1.11 Powered-down current at ff_hot
-----------------------------------

The first run of the pdcurrent bench at ff_hot drew 5.9 uA with PD high
and CLK low, against 19.6 nA at tt. An operating point listed three
causes. ABN was left floating in power-down and settled near 0.5 V on
leakage, so XMABN passed 3.8 uA from the clamped GP to GN. The three
control inverters used an LVT PMOS at L = 0.35 um, which leaks 0.4 uA each
when off at 85 C. The PMOS output devices (48 um of LVT) leak 0.74 uA into
the OUT pull-down. ABN and ABP are now pulled to their rails in
power-down and the inverters use regular-Vt devices at L = 0.5 um, which
brought the operating point to 0.9 uA. The output devices are unchanged,
so the stretch row stays unmet.

1.12 BIASOK at a fraction of a volt
-----------------------------------

The first startup run at ss_cold counted 53 us of BIASOK high while OUT was
invalid. All of it fell at a supply of 0.20 to 0.29 V, where every device is
below threshold and BIASOK floats near mid-supply. No gate of the sequencer
can read a level there, and BIASOK is low from 0.29 V until its trip at
1.54 V, so the sequencer is reset before it can count. The bench counted
from 0.2 V of supply. It now counts from 0.5 V, about one NMOS threshold at
ss_cold.

1.13 Powered-down current of the output PMOS
--------------------------------------------

The stretch row for the powered-down current read 872 nA at ff_hot against
200 nA, and 0.74 uA of it was the 48 um LVT output PMOS, which sees the
whole supply while OUT is pulled low. At 85 C on the ff models an off
``pfet_01v8_lvt`` of 48/0.5 leaks 724 nA at 1.95 V, while a regular-Vt
``pfet_01v8`` of the same size leaks 17 pA and one of 20/0.35 leaks 4 pA
(DC runs of single devices). Four regular-Vt headers of 10/0.35 now sit
between VDD and the output PMOS sources and are off while PD is high. A
header of one sixteenth the width feeds the PMOS replica, so the
translinear loop sees the same drop of about 5 mV. This was the first
attempt, and it brought the figure to 151.7 nA at ff_hot (``signoff sim
signoff/gulpadbuffer.toml pdcurrent --corner ff_hot``, schematic). The
frame at ss_cold still settles to 0.18 mV at VDD minus 0.1 V.

1.14 Guard-ring corners of the clamps
-------------------------------------

The first drawn clamps failed li.3 in both DRC decks at the four corners of
each guard ring, because the vertical local-interconnect strips stopped
0.12 um short of the horizontal ones. The vertical strips now run through
the corners.

1.15 Clamp junctions against the drawn fingers
----------------------------------------------

The schematic gave every clamp finger a full diffusion strip on both sides,
while the drawn fingers share their source and drain strips with their
neighbours. The schematic now carries the drawn areas and perimeters, so
the drain area of each clamp is half the earlier figure and the schematic
and the extracted netlist hold the same junctions.

1.16 ESD probes after extraction
--------------------------------

Extraction renames the clamp devices (X0 to X4, with the drain and source of
two fingers exchanged), so the ESD bench could no longer read
``@m.xdut.xclamp_n.xm1`` and its siblings. The bench now copies PAD, the two
GATE nets and VDD onto replica fingers of the same devices and reads their
drain currents. On the schematic the replicas agree with the direct reading
to 0.01 % (1.018 mA at tt).

1.17 Summing sources on the filtered bias line
----------------------------------------------

Top sources of 13/2 in the summing stage, which would have halved their
share of the offset, left OUT 0.28 % off when READY rose at ss_cold (wake
bench), against 0.0004 % before. Their gate area slowed the filtered VBP
line after FASTCHG fell, so XM6 carried less than the NMOS tail for a
while. The top sources stay at 5/1.

1.18 Bottom mirror length against phase margin and headroom
-----------------------------------------------------------

A bottom mirror of 4/4 units cost 7.6 degrees of phase margin at ff_hot
(76.8 to 69.2 degrees) from its gate capacitance on Y1, and units of
2.5/2.5 raised Y1 so far that X1, about 1 V above it, pushed XM5 into
triode at fs, 1.95 V and 85 C, with -4.9 mV of systematic offset. The
mirror now uses 5/2 units, and its cascodes are twice as wide to keep the
mirror in saturation.

1.19 Slow DC sweep in the overlap bench
---------------------------------------

The overlap bench first swept the input with ``dc`` and took about 30 s a
mismatch sample, because every sweep point fell back to gmin stepping. It
now ramps the input slowly in a transient, at about 0.3 s a sample.

1.20 Supply ramp of the BIASOK bench
------------------------------------

The first BIASOK threshold deck ramped to a fixed 2 V and never used the
supply parameter, and signoff refused it at the corners. The ramp now ends
at the corner's supply.

1.21 PMOS pair input capacitance
--------------------------------

The drawn pair_p shows 76 fF of input capacitance at tt (84 fF at ss_cold)
with INN following INP and the tail biased, against 20 fF, its half of the
40 fF that the pad capacitance budget gives both pairs. The schematic shows
71 fF at tt. The n-well is tied to VDD, so the body effect keeps the tail
from following the gates fully and about a quarter of the gate capacitance
is not bootstrapped. A well tied to TAIL gave 6 to 27 fF on the schematic,
but it changes the cell's ports and turns the pair off sooner at ss_cold.
The row stays open. The whole pad capacitance is 166 fF against 500 fF.

1.22 Drain balance in the ABBA pair
-----------------------------------

In the first drawn pair_n, DRAIN_A had two diffusion strips and DRAIN_B one,
and extraction gave 4.3 fF against 2.8 fF. Every drain strip now runs to the
lowest drain bus, the buses are ordered DRAIN_A, TAIL, DRAIN_B, and the lone
strip is widened, which gives 4.48 fF against 4.44 fF. A first version of
the widening rule also caught TAIL and shorted it to DRAIN_B, which LVS
found. It now applies to drain nets only.

1.23 ABBA BAAB on one diffusion strip
-------------------------------------

pair_p cannot be drawn as one unbroken strip in the order ABBA BAAB, because
the middle drain would be shared by an A and a B finger. It is drawn as two
strips with a poly dummy between them, which keeps the gate pitch.

1.24 PMOS pair input capacitance, third attempt
-----------------------------------------------

The pair_p fingers were cut to half and to a quarter of their width in a
copy of the tree, and the ``cin`` bench ran on the schematic at ss_cold
(``signoff sim signoff/pair_p.toml cin --corner ss_cold --schematic``). Half
the width gave 39.8 fF and a quarter gave 20.3 fF, both at 1.2 V, so even
the quarter misses the 20 fF row before extraction adds its share. The
gate overlap to the drains, which sit at the fixed cascode sources, is not
bootstrapped at any width. A quarter of the area would double the pair's
offset sigma, which already sets the 3-sigma offset near 0.1 V. The pair
stays at 80/0.5 a side. The row keeps its three attempts (notes 1.21 and
this one) in signoff/pair_p.toml and stays open, and the whole pad
capacitance is 172 fF against 500 fF.

1.25 Falling slew under its first-cut target
--------------------------------------------

The model bench measures the slew rate between 30 % and 70 % of a step
from 0.1 V to VDD minus 0.1 V and back. The falling rate is 2.87 V/us at tt
and 2.46 V/us at ss_cold, under the 3 V/us that the architecture's
first-cut targets give, while the rising rate is 5 to 7 V/us. The device
that limits the falling rate was traced later to the folding
current (note 1.35). No row
of the specification is missed, because the 1.4 to 0.4 V step settles in
485.8 ns at worst. The model takes both rates apart, so its settling
agrees with the transistors' in both directions.

1.26 Model settling without the loop zero
-----------------------------------------

The first model had two poles and unequal slew rates. Its 0.1 % settling
time differed from the transistors' by 36 % at ss_cold, because the
transistors' rising step ends in a slow tail that two poles cannot give.
The closed-loop AC response shows a zero while the NMOS pair conducts, so
the model now feeds a share of the slewing current past the Miller
integrator at that zero, fitted from the AC runs alone. The error is 8.4 %
at tt, 14.2 % at ss_cold and 17.9 % at ff_hot (model bench).

1.27 Timestep collapse in the long frame train
----------------------------------------------

One frame train at ff_hot, with every step of the input range in a single
transient, cut its timestep to about 1 ps in a settled frame and ran for
minutes, while the same steps in a short run were fine. ``make frames`` now
runs the train in pieces of 40 steps, each from the operating point at its
first level, with Gear integration and reltol = 1e-5.

1.28 Unknown outputs at gate level with CLK high in reset
---------------------------------------------------------

The reset test on the kit-cell netlist gave 30 unknown outputs in 15 of 72
runs, every one with CLK held high through the reset and its release. The
clock-gate latch had never been open, so the gated clock was X, and the
kit's flip-flop model gives X when its reset lifts under an unknown clock
unless D equals Q. The RTL run was clean. The counter now adds ``released``
rather than 1, so D equals Q when the reset lifts, and the netlist run is
clean too. The logic bench sums both runs in each figure.

1.29 Sub-nanosecond PD pulse
----------------------------

A full-height PD pulse of 0.7 ns lifted the single buffered PD_INT to
0.85 V. The class-AB power-down switches moved OUT by 22 mV while READY
stayed high, because the 4/0.5 output of pd_buf drove about 180 fF and rose
slowly between the switches' threshold and the sequencer's. pd_buf now has
two outputs. PD_SEQ feeds the sequencer's reset directly, and PD_INT
reaches every analog power-down switch through a 31 kohm and 160 fF delay
and a second Schmitt trigger, with a 12/0.5 driver sized for the header.
With 0.1 ns edges the sequencer resets for pulses of 0.5 ns, while the
analog switches need 5 ns at ff_hot and 6 ns or more elsewhere.

1.30 Slow analog release after the delay
----------------------------------------

The first two-path pd_buf discharged its delay through the resistor, so
PD_INT released about 11 ns after PD_SEQ at ss_cold and the wake took one
more clock cycle (1120.9 ns). XMN9 now empties the delay as soon as PD
falls, and the wake time at ss_cold is 1100.9 ns again.

1.31 Runt bench length
----------------------

Ten pulses at the old 1.5 us spacing would have made the runt bench about
16 us long, and a larger step limit saved only 4 % of its time, which is set
by clock edges and wake-ups. Each gap now follows what its pulse does
(0.35, 1.0 or 1.3 us), and READY is checked before every pulse, so that a
gap that is too short fails rather than passes. The bench is 9.16 us and
takes about 5 minutes a corner.

1.32 BIASOK supply threshold spread
-----------------------------------

At ss_cold 30 mismatch samples put the supply at which BIASOK rises between
1.479 and 1.647 V, with a sigma of 43 mV, and a part at 3 sigma would reach
1.68 V. The 0.7 Mohm resistor in the stack made its current rise slowly
with the supply, so 1 mV of threshold shift in the copy XM20 moved the
supply threshold by 7.3 mV, and the 1/2 LVT mirror units gave the largest
share. The resistor is removed, the stack devices are 1/7 so that two gate
voltages alone set the level, and the reference mirror uses regular-Vt 2/2
units at twice the current. The sigma is now 12.1 mV, with a mean of
1.493 V and a mean plus 3 sigma of 1.529 V (``biasok_threshold`` bench, 30
samples, schematic). Units of L = 3 to 4 um gave 9 to 10 mV but slowed the
reference after a PD release, so L stays at 2 um.

1.33 BIASOK pulse after a PD release under the threshold
--------------------------------------------------------

With the supply a few mV under the falling threshold, a PD release raised
BIASOK for up to 0.94 us before the change above and up to 1.7 us after the
stack resistor was removed, long enough for the 47 clock edges that READY
needs. XM20 pulled SUPPLY_LOW down before the reference had fallen from
VDD, and once BIASOK was high the hysteresis held it there. A 0.2 pF MIM
capacitor on STACK_GATE now delays the stack copy, and no pulse remains
from the hysteresis band down to 30 mV under the falling threshold, at
every corner and over mismatch samples (biasok alone, schematic, outside
CI). BIASOK still rises about 174 ns after PD at ss_cold.

1.34 Ramp of the BIASOK threshold bench
---------------------------------------

The 400 us ramp from 0 V raised the new comparator's threshold by 2.9 mV at
ss_cold. The bench now rises to 1.1 V in 20 us and then at 2 to 2.8 mV/us,
which adds 2 mV at most against a ramp ten times slower and halves the run
time.

1.35 Folding current against the class-AB currents
--------------------------------------------------

The falling slew was 2.87 V/us at tt and 2.46 V/us at ss_cold, because a
fully steered NMOS pair left only XM8 to charge GN. Top sources of eight
units a side (20 uA) gave 4.9 V/us at ss_cold, but the extra current then
passed through the class-AB control and the floating source at three times
their design value, so the output quiescent current fell from 48 to 20 uA
at tt and the worst phase margin from 74.0 to 62.7 deg. The top sources
stay at 10 uA. Cascoded slew sources of 9 uA now feed GN and Y1 directly,
and the bottom mirror (eight 5/2 units a side) takes both back, so the
class-AB stage keeps its currents. The falling slew is 5.69, 4.71 and
6.73 V/us at tt, ss_cold and ff_hot (``settle_full`` bench, extracted core
with the other blocks as schematic), and the worst phase margin moved from
74.0 to 73.6 deg. The active current at tt rose by about 24 uA.

Slew sources made of 5/1 units on the filtered VBP line widened the offset
sigma by 17 to 28 % over 200 samples, and 10/2 units slowed VBP during
fast charge, so the ready error at ss_cold rose from 0.013 to 0.066 %. The
slew sources are 15/3 units on a local line (VBS), copied from one VBP unit
through an NMOS mirror. The offset sigma is then within 4 % of before over
200 samples, and the ready error is 0.017 %.

The local chain first passed the off-state leakage of its VBP unit on to
XM14, which carried three times that current into GN while it was held low
in power-down, and the powered-down current at ff_hot rose from 152 to
200.6 nA. A foot switch on VBNC, which falls to VSS in power-down, now cuts
the chain, and the figure is 159.5 nA.

1.36 Model pad leakage as a conductance
---------------------------------------

The model gave the pad a conductance to VSS and the same from VDD, sized
from the worst leakage. Its pad current was zero at mid-supply and of the
wrong sign near 0 V, where the transistors sink 65 to 218 pA into clamp_n
at 85 C. Each clamp is now its own term, clamp_n a sink into VSS and
clamp_p a source from VDD, each isat tanh(v / vsat) + g v with v across
the clamp. The model bench fits both terms from sweeps of each clamp alone
at 0, 27, 55 and 85 C.

A single activation energy for each term, fitted in log over those four
temperatures, put the model 12 % under the transistors at ff_hot, 85 C and
VDD minus 0.1 V, because the channel part dominates at 0 C and the junction
part at 85 C. Weighting the fit by the current cut that to 1 % but left
26 % at 55 C. A second-order term in 1/T fits every temperature, so the
row ``pad_current_model`` reads 4.6, 4.9 and 4.5 % at tt, ss_cold and
ff_hot, and the same comparison at 70 C, which the fit does not use, reads
at most 6.7 % (model bench, extracted clamps). The first two fits ran on a
scratch deck outside the project with the same sweeps.

1.37 IBIAS sunk in power-down and left out of the supply figures
----------------------------------------------------------------

While PD was high, XMPD1 sank IBIAS to VSS, and the benches returned the
IBIAS source to ground, so the 10 uA showed in no supply figure. The pin
now reaches the reference diode through an NMOS switch (XMIS) that opens in
power-down, and XMPD1 only holds the diode node low. The macro then takes
about 2 pA from IBIAS at tt and 20 pA at ff_hot in power-down, so the chip
may cut its reference.

An ideal current source cannot follow a pin that takes no current, and the
10 Mohm beside it would drive the pin to 100 V. The pdcurrent, wake, frame,
runt and leak benches, and the buffer-off copy of the model bench's leakage
run, now feed IBIAS from VDD through a 1:1 PMOS mirror of kit devices
(bench/ibias_source.spice), whose reference diode has a supply of its own.
The pin rises to VDD in power-down and the supply figures count IBIAS. Before
the summing stage changed (note 1.35), the active current at tt was
118.0 uA with IBIAS, against 107.7 uA without it, and the powered-down
current at ff_hot stayed at 152.0 nA (wake and pdcurrent benches).

1.38 Model settling at ff_hot after the faster falling slew
-----------------------------------------------------------

With the falling step 188 ns on the transistors at ff_hot, the model took
256 ns, 36 % over the 20 % of ``model_agreement``. At 0.4 V and ff_hot the
transistors' closed-loop response shows no zero and a second pole near
80 MHz, but the model applied the NMOS pair's zero and second pole there,
weighted by that pair's share of the bandwidth. At ff_hot the AC fits show
the zero only above 1.15 V. The model bench now fits the level from which
every fit shows the zero (``vonz``), and the zero and the NMOS second pole
act only above it. The error is 4.3, 13.5 and 13.1 % at tt, ss_cold and
ff_hot (model bench).

1.39 READY with IBIAS low or late
---------------------------------

BIASOK compared one unit copy of the reference diode with 1.5 times a
(VDD - Vsg) / R reference and tripped at 3.09, 4.06 and 5.77 uA at
ss_cold, tt and ff_hot (``biasok_current`` bench). READY then followed by a
fixed count, while the bias lines charge their 2 pF filters at a rate set
by IBIAS. At ss_cold the wake bench gave a READY error of 0.064 % at 8 uA,
0.55 % at 7 uA, 1.06 % at 6 uA and 6.7 % at 4 uA. The output settled
1103 ns after the release at 8 uA and 2046 ns at 4 uA, and most of that
time was the PMOS line still charging when FASTCHG fell.

The trip now senses the last line of the bias chain, through four unit
copies of the PMOS line (XMK1 to XMK4) into 96 kohm, and compares the
voltage on that resistor with one NMOS gate voltage (XM13). The count then
starts only when the tails carry their current, and the trip follows the
NMOS threshold, so it is highest at ss_cold, where the buffer is slowest.
A single copy into 340 kohm gave 5.43, 5.63 and 5.05 uA but a sigma of
0.48 uA at ss_cold over 30 samples, because the copy works in weak
inversion. Four copies bring the sigma to 0.24 uA. The resistor corner
moves the trip most, so its value was set for the crossing with low
resistors at ss and 0 C, where 30 samples lie between 5.97 and 7.39 uA
against the range floor of 8 uA. The lowest crossing is ff, 85 C, with high
resistors, at 2.72 to 3.33 uA (``biasok_current`` bench with 30 samples at
those crossings of crossings/crossings.toml, schematic).

With the new trip, the sign-off run of the ``wake``, ``wake_trip`` and
``biasok_current`` benches gives these figures (schematic, drawn core
extracted). The trip lies between 3.89 and 5.36 uA over 30 samples at each
corner. At 8 uA, wake_time is 1320.6, 1440.9 and 1200.5 ns at tt, ss_cold
and ff_hot. With IBIAS held 3 % above each corner's trip, READY rises with
OUT within 0.0002 % and the band was entered 500 ns before READY at
ss_cold. A reference that ramps from 0 to 10 uA over 2 us from the release
leaves 0.053 % at ff_hot. The copies add 10 uA to the active current, which
is 153.2 uA at tt. A transmission gate on the copies' drain keeps their
leakage out of the powered-down current (159.6 nA at ff_hot, 192.8 nA
without it).

The count covers the settling down to the trip because BIASOK waits for the
line. Below the trip the line arrives late and OUT settles later still. From
the 97 % point of the PMOS line to the last exit of the 0.1 % band took
900 ns at 3.5 uA and 1275 ns at 2.5 uA at ss_cold, against the 920 to
940 ns of the count, and 626 and 430 ns at 2.5 uA at tt and ff_hot. That
sets the ``biasok_trip_floor`` row at 3.5 uA (wake bench
at those currents with the line saved, schematic).

BIASOK now rises 150 to 250 ns later than before at 10 uA, so READY comes
1.16 to 1.36 us after the release. The runt and pd_pulse benches had their
first pulse at 1.5 us, before READY at ss_cold, and the runt bench allowed
1.3 us for a wake-up after a runt that powers the analog blocks down. Both
benches now start their pulses at 1.9 us, and the runt bench allows 1.7 us
for that wake-up. The model's BIASOK trip (``ibiasok``) is 4.7 uA, the tt
figure of the ``biasok_current`` bench, and the model leaves out the wait
for the PMOS line.

1.40 BIASOK pulse at the PD release
-----------------------------------

With the copies' drain switched, the copies' drain node floats to VDD in
power-down. At the release the switch dumped that charge into the sense
resistor, which lifted SENSE to 0.26 V and let XM13 pull BIAS_LOW to
0.69 V before the reference that pulls it up had started. At ff, 1.95 V,
85 C with high resistors and IBIAS at 3.1 uA, BIASOK rose 44 ns after the
release for about 40 ns, and the sequencer started a count on it
(``wake_trip`` bench at that crossing). A 0.5 pF MIM capacitor (XC2) on
SENSE holds the step near 0.1 V, and BIASOK then rises once, 922 ns after
the release, at that crossing.
1.41 Startup bench length
-------------------------

The startup bench ran its four transients one after another and took 925,
835 and 968 s at tt, ss_cold and ff_hot, the longest run of the sign-off.
A copy of the deck that printed a time stamp around each transient gave
the shares below (``signoff sim`` of the startup bench at the three corners
side by side, drawn core extracted and the other blocks as schematic).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Transient
     - tt
     - ss_cold
     - ff_hot
   * - 100 ns ramp, whole circuit
     - 182 s
     - 147 s
     - 187 s
   * - 10 us ramp, whole circuit
     - 414 s
     - 322 s
     - 441 s
   * - 10 us ramp, IBIAS missing
     - 317 s
     - 354 s
     - 328 s
   * - 1 ms ramp, gpb_core
     - 7 s
     - 7 s
     - 7 s

No two of the whole-circuit ramps fit together under the longest one, so
each 10 us ramp now has a deck of its own (``startup_medium`` and
``startup_nobias``), and ``startup`` keeps the 100 ns and 1 ms ramps. The
two new decks carry the whole circuit alone and run faster than their share
of the old deck. The runs take 180, 170 and 180 s (``startup``), 255, 244
and 272 s (``startup_medium``) and 251, 228 and 270 s (``startup_nobias``),
from the same kind of run, so a corner costs 642 to 722 s of CPU in place
of 835 to 968 s. Every figure is unchanged except the BIASOK supply on the
1 ms ramp, which moved by 0.4 mV at most with the time steps. The machine
was shared, and one bench at one corner varied by up to 30 % between runs.

1.42 Planted PD fault on the runt bench
---------------------------------------

The fault ``pd_pulse_core_on_seq`` reran the whole runt bench, which takes
396, 369 and 426 s at tt, ss_cold and ff_hot (``signoff sim`` of the runt
bench, drawn core extracted). It is now aimed at the ``pd_pulse`` bench,
which gives the whole macro full-height PD pulses of 0.5 to 3 ns after
READY. A first version kept the clock running and spaced the pulses by
1.0 us, so that READY returned before each of them, and took 411 s at tt.
The clock now stops after 72 cycles, once READY is high, and the pulses
follow 0.3 us apart. A corner takes 73 to 90 s.

The table below gives the largest move of OUT over the five pulses and the
pulses that move it more than 0.1 % (``signoff sim`` of the pd_pulse bench
at the three corners, drawn core extracted). With the fault, pulses of up
to 2 ns at tt and ss_cold, and of up to 1 ns at ff_hot, leave READY high.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - Correct wiring, largest move of OUT
     - 0.018 %
     - 0.019 %
     - 0.021 %
   * - Core PD on PD_SEQ, largest move of OUT
     - 10.05 %
     - 7.32 %
     - 20.40 %
   * - Core PD on PD_SEQ, pulses over 0.1 %
     - 2
     - 2
     - 3

1.43 Runt bench left whole
--------------------------

The runt bench is now the longest run. Cut after the 1 ns pulse, it would
give parts of 5.55 and 5.11 us, but the second part needs a wake-up of its
own. The runt deck stopped at 1.5 us took 62, 67 and 75 s at tt, ss_cold
and ff_hot (``signoff sim`` with ``--at tend=1.5u``, drawn core extracted),
so a split would cost 3.4 minutes of CPU in every sign-off run. The bench
stays whole.

1.44 Slew rate at the low end of the IBIAS range
------------------------------------------------

At 8 uA and ss_cold the rising slew rate was 3.80 V/us and the falling
slew rate 3.75 V/us, against at least 4 V/us for ``slew_rise`` and
``slew_fall`` (``settle_full`` bench in ``make ibias`` on commit a7c5300,
drawn core extracted, the other blocks as schematic). At 12 uA they were
5.49 and 5.67 V/us. The slew sources and tails are mirrored from IBIAS, so
the rate follows it. The figures at 8 uA are 0.81 and 0.80 times the 4.67
and 4.71 V/us at 10 uA of the datasheet's run R1 (commit f479b10). No
circuit was changed. Both rows run at 10 uA in CI, so the miss at 8 uA
shows only in doc/ibias_range.rst and stays open.

1.45 Wake time with a slow reference ramp
-----------------------------------------

With a reference that ramps from 0 over 1.5 us from the PD release, READY
came 2080.6 ns after the release at tt and 2220.9 ns at ss_cold with the
ramp to 8 uA, and 2080.9 ns at ss_cold with the ramp to 10 uA, against the
2000 ns of ``wake_time`` (wake bench in ``make ibias`` on commit a7c5300,
drawn core extracted, the other blocks as schematic). With the 2 us ramp it
came at 2000.6 ns at tt with the ramp to 12 uA (``signoff sim`` of the wake
bench at 12 uA, same tree), and at 2000.5 to 2440.9 ns at the ten
crossings with the ramp to 10 uA (``make crossings``, same tree).

BIASOK waits for the PMOS line, which follows the reference, and READY
then follows BIASOK by a fixed count of 921 to 941 ns. In the three runs
with the 1.5 us ramp that missed, BIASOK rose 1144 to 1286 ns after the
release. The READY error stayed at 0.0213 % or less with the ramps of 0.5
to 1.5 us, and at 0.0808 % or less with the 2 us ramp at the crossings. No
circuit was changed. The wake_time rows take a steady IBIAS, and the ramp
row judges the READY error alone.

1.46 Wake bench print with no IBIAS
-----------------------------------

With IBIAS at 0 the wake bench printed no figure at tt and ss_cold (and at
ss_cold with the 2 us ramp, which stays at zero), and signoff reported
those runs as not measured (``make ibias`` on commit a7c5300). Without bias
OUT stays near 0 V (-0.07 mV at tt, -0.59 mV at ss_cold), so its error
against that final value never falls inside 0.1 % and the ``settled_at``
measurement finds no crossing. The print line that
carries ready_invalid_ns and ready_peak also names settled_ns, and fails
with it. The measurements themselves stand in run.log, with a READY peak of
0.014 mV and no invalid time at both corners. At ff_hot OUT drifts to
0.39 V and the line printed. The bench was not changed. Printing
ready_invalid_ns and ready_peak on a line of their own would keep them
where OUT does not move.
In the run on commit 942d894 OUT ended at 6 mV at tt and 4 mV at
ss_cold, and the line printed at every corner (doc/ibias_range.rst).

1.47 Part of the sequencer reset by a sub-nanosecond PD pulse
-------------------------------------------------------------

A full-height PD pulse (0.1 ns edges) just wide enough to reach the
sequencer left PD_SEQ part way up, so reset_n fell only to 0.33 to 0.70 V
for 0.19 to 0.67 ns. Some flops of wake_seq took that as a reset and others
did not. While counting, such a pulse set FASTCHG without restarting the
count, and FASTCHG was still high when READY rose. After READY, it cleared
READY but did not set FASTCHG, and at tt and ss_cold the synchroniser stayed
released, so the counter ran again at once with its clock gate open, against
the comment in wake_seq.sv. The ``pd_pulse_seq`` bench searches the width of
such pulses after READY and while counting, in both halves of CLK, down to
1 ps, and counts the pulses that leave READY or FASTCHG off their count
(``partial_reset_misses``, row ``pd_partial_reset``).

PD_N now sets a latch of two NAND gates in pd_buf, and the latch drives
PD_SEQ. The latch settles to one state or the other. It clears itself
only once PD is low and DQ, which rises slowly through a long PMOS, has
reached the clear threshold, so every reset it gives lasts more than a
nanosecond. The logic is unchanged. The following table gives the bench
figures from ``signoff sim signoff/gulpadbuffer.toml pd_pulse_seq --corner C``
on the schematic, with the bench of commit 4e28284, run on the pd_buf of
commit 3bf129b (before) and on its own (after).

.. list-table::
   :header-rows: 1
   :widths: 16 24 12 24 12 12

   * - Corner
     - Widths that reset part, before
     - Misses before
     - Shortest width that resets, after
     - Shortest reset after
     - Misses after
   * - tt
     - 0.407 to 0.411 ns
     - 6
     - 0.319 ns
     - 1.85 ns
     - 0
   * - ss_cold
     - 0.470 to 0.477 ns
     - 7
     - 0.350 ns
     - 2.79 ns
     - 0
   * - ff_hot
     - 0.385 to 0.388 ns
     - 5
     - 0.309 ns
     - 1.30 ns
     - 0

Before the latch the bench counted 6, 7 and 5 pulses at tt, ss_cold and
ff_hot that reset part of the flops, against none after. A sweep at 0.5 ps
steps across the new threshold, at tt and in both halves of CLK at ss_cold,
either left reset_n within 2 mV of VDD or took it to VSS for 1.8 ns or
more, with no level between (pd_buf and wake_seq, schematic, outside CI).
The latch still has a metastable point, but no step of that sweep found it.
PD_SEQ now releases 1.05 ns (ff_hot) to 1.7 ns (ss_cold) after a PD pulse
of 4 ns or more falls, against 0.6 ns at ff_hot before, and still ahead of
PD_INT at 2.7 to 4.0 ns (same scratch runs). The ``wake`` bench is
unchanged at 1080.6, 1100.9 and 1060.5 ns with 47 edges at tt, ss_cold and
ff_hot, the ``pdcurrent`` bench at ff_hot reads 159.6 nA as before, and the
``runt`` bench at tt has no miss.

1.48 Hold node whose trigger rested part way
--------------------------------------------

The first fix charged a hold node from PD_N, emptied it through a weak
NMOS and fed it to a third Schmitt trigger. Over about 2 ps of pulse width
at tt, that trigger's output fell only part way and recovered, and reset_n
fell anywhere between VDD and VSS (sweep at 0.5 ps steps, pd_buf and
wake_seq, schematic, outside CI). The hold node carried little more than
the trigger's gates, so the gate-drain charge of the switching trigger
pulled it back while it decayed, and the trigger was too slow against its
load to regenerate first. A latch with weak keepers, tried next, rested at
mid level for 1.2 ns. The NAND latch of note 1.47 holds its own state at
full gate strength, so nothing pulls its input back while it decides.

1.49 Powered-down current of the latch
--------------------------------------

The first NAND latch used L = 0.15 um throughout, and the ``pdcurrent``
bench at ff_hot read 258.2 nA against 159.6 nA before, over the 200 nA of
the stretch row ``pd_current``. Four of its devices stand off with VDD
across them in power-down (XMP11, XMP12, XMN14 and XMN16). Those four are
now at L = 0.5 um, and the figure is 159.6 nA again. The devices that
decide the set stay at L = 0.15 um, because a latch at L = 0.5 um
throughout took up to 2.6 ns to resolve near its threshold at ss_cold.

1.50 Pulses lost between time steps, and the cost of a cycle
------------------------------------------------------------

The pd_pulse_seq bench first moved the delay of its pulse source between
stops. ngspice places breakpoints on a pulse source only as the source's
own train runs, so such a pulse could fall between two time steps and
vanish, and in one run at tt eight of 40 pulses never reached pd_buf. Two
pulse sources now run every cycle at zero height, and a pulse is made by
raising one of them, which costs about a third more time a cycle. The
bench also counted the edges from the end of the PD pulse at first, and a
reset that the latch held past the next CLK edge then read as a late
FASTCHG. It now counts them from the release seen on reset_n, and accepts
either edge when the release comes less than 1 ns before one.

Section 4 of the plan puts the sequencer at 30 to 50 ms of CPU a clock
cycle. With pd_buf at ``reltol=1e-4`` it takes about 0.6 to 1 s a cycle.
The bench places each pulse as soon as the one before is decided, and
still runs 2.3 to 2.7 minutes a corner with the latch (3.6 to 3.9 us
simulated) and 3.5 to 3.9 minutes without it, against about 2 minutes
aimed at.

1.51 CI over its time
---------------------

``.ci/run`` took up to 23.3 min of wall time and 139 min of CPU on 8 cores,
against 20 and 100. Every CLK edge that reaches the sequencer's flops costs
some 20 time steps over the whole netlist at ``reltol=1e-4``, so the
whole-circuit benches cost in proportion to the counted edges, and the model
bench's DC sweeps searched every point's operating point afresh under
signoff's ``ngbehavior=hsa``. The start-up ramps now have a deck each, the
model bench sweeps gpb_core on a coarse grid that holds every pad level, the
frame, runt, pd_pulse and stability benches are shorter, and the sequencer
clock stops in reset and after READY (note 1.52). No circuit, row, corner or
sample was dropped. With the pd_biasok bench and signoff/crossing_rows.toml
the clean-clone run took 99.96 min of CPU (R12), at the aim, 123.3 min on a
slower machine (R11), 86.1 min on the same benches in R13 and 89.9 min with
one wake run more in R14. The runs, the cuts with their figures before and
after, and the CPU of each bench are kept in doc/ci_time.rst.

1.52 Sequencer clock in power-down and while tracking
-----------------------------------------------------

The synchroniser and the latch clock gate of wake_seq took every CLK edge,
in power-down and after READY as well as during the count. With PD high and
CLK running, the macro drew 3505.6 nA at ff_hot against 159.6 nA with CLK
low (``pdcurrent_clk`` and ``pdcurrent``, R6). The same idle edges carried
much of the cost of the whole-circuit benches in ngspice (note 1.51).

The kit cell ``sky130_fd_sc_hd__or3b_1`` now holds the sequencer clock high
in reset and once READY is high, and every flop runs on that clock. The
counter advances while ``released`` is high instead of through a clock
gate, so the latch gate is gone. The stop makes no edge of its own. READY
rises shortly after a CLK rising edge, while CLK is still high. A reset
raises the clock only after it has reached the flops, and the pd_buf latch
makes every reset last more than a nanosecond (note 1.47). The counts are
unchanged.

On the schematic, with ``signoff sim`` at one corner each, the clocked
powered-down current is 160.7 nA at ff_hot. The wake bench at tt gives the
same wake-up (1240.6 ns, 47 edges from BIASOK), and the tracking current is
143.6 uA against 144.9 uA. ``pd_pulse_seq`` at tt counts no partial reset
and no miss in 21 pulses. The logic bench passes on the RTL and on the
kit-cell netlist. The stock flow's clock tree synthesis first hung a dummy
load (an inverter with an open output) on the stopped clock, and the final
report then stopped at its image step after error GUI-0111 and never
exited, in two runs. The flow now runs clock tree synthesis with the stock
arguments and ``-dont_use_dummy_load`` (flow/config.mk). It routes the
block with no violation, and the slack is 13.42 ns (setup) and 0.642 ns
(hold) at the slow corner and 15.00 ns and 0.161 ns at the fast corner.

The cost was measured outside CI on copies of the tt run folders of R8,
with the sequencer netlist edited by hand to the same clock (a stop, and
the counter on the stopped clock). ngspice counted these transient
iterations.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench at tt
     - Latch gate
     - Clock stop
   * - wake
     - 42,880
     - 30,436
   * - frame
     - 107,691
     - 67,192
   * - startup_nobias
     - 114,702
     - 54,041
   * - runt
     - 155,077
     - 123,395

A counted edge costs about 350 iterations and a stopped one about 80, most
of which the breakpoints of the pulse source cause. A counted edge through
the latch gate cost about 475, because the gated clock switched after CLK
and needed time steps of its own. The number of flops on the clock made no
difference, since all of them switch within the same steps. A clock source
shaped by a hyperbolic tangent, without breakpoints, was tried with the
stop in front of the latch gate. It cut startup_nobias from 131 to 77 s of
CPU, where every edge is stopped, but the wake bench took 17 % more
iterations with it, so the pulse source stays.

1.53 BIASOK twice after a PD pulse
----------------------------------

A full-height PD pulse of 7.5 to 20 ns after READY made BIASOK rise, fall
and rise again, and at 7.5 ns reset_n rose for 0.59 ns between the release
of PD_SEQ and the late fall of BIASOK. A 5 ns pulse at tt left BIASOK high
(``pd_biasok`` bench at tt on the circuit of commit 5f74677, schematic:
6 misses, 2 runts). BIASOK fell only through PD_INT, which comes some 6 ns
after PD and after PD_SEQ has released for pulses near that width, and
SENSE kept its charge on XC2 through the pulse, so XM13 tripped at the
release while the PMOS line was still recharging.

The comparator is now held in reset while PD_SEQ or PD_INT is high. A NOR
of the two (HOLD) drops BIASOK within a fraction of a nanosecond through
the output NOR, pulls BIAS_LOW high, opens the drain switch and empties
SENSE through XMSE. PD_SEQ lasts 1.3 ns at least, so every pulse that
resets the sequencer drops BIASOK before PD_SEQ can release, and BIASOK
rises again only once the copy has charged SENSE afresh, after any PD_INT
that the pulse raised. The ``pd_biasok`` bench gives one pulse of 7.5 ns
after READY and pulses of 5, 7.5, 10, 20 and 50 ns during the count: every
pulse is followed by exactly one BIASOK rise and no reset_n pulse is
shorter than 1 ns at tt, ss_cold and ff_hot (``signoff sim`` at the three
corners with the trip of note 1.55, schematic). BIASOK returns 57 to 79 ns
after a 5 ns pulse, which leaves the line charged, and 286 to 464 ns after
a 50 ns pulse, which discharges it. The planted fault ``biasok_sense_kept``
leaves XMSE out and gives 3 misses at tt.

CI gives the pulse after READY one width, because each such pulse needs a
whole count of 47 edges first. Outside CI, ``signoff sim
signoff/gulpadbuffer.toml pd_biasok --corner tt,ss_cold,ff_hot --at
width_ready=5n,10n,20n,50n`` met every row at 5, 10 and 20 ns. At 50 ns
BIASOK returned 371 to 464 ns after the pulse, after the 0.4 us gap of the
deck, so the next pulse met the sequencer still in reset, and the bench
counted that as a miss at tt and ss_cold. With ``--at gap_ready=0.6u`` the
50 ns pulse after READY met every row at the three corners.

1.54 Powered-down current of the class-AB control
--------------------------------------------------

The ``pdcurrent`` bench (PD high, CLK low, IBIAS counted) read 479.2 nA at
fs, 1.95 V, 85 C and 144.8 nA at ff, 1.7 V, 85 C, against 159.3 nA at
ff_hot and the 200 nA of the stretch row ``pd_current``. In power-down
XMPD1 holds GP at VDD and XMPD2 holds GN at VSS. The control PMOS XMABP
(``pfet_01v8_lvt`` 6/0.5, gate ABP at VDD) then had the whole supply across
it at zero gate drive, and carried 287.1 nA at fs, 1.95 V, 85 C and 98.8 nA
at ff_hot. XMABN stands between the same nodes with its gate at VSS and
carried 0.094 nA at most, at sf, 1.95 V, 85 C.

A regular-Vt NMOS switch of 4/0.5 (XMSW, gate on PDB) now sits between the
drain of XMABP and GN. At the GN end its gate sees the supply less about
0.6 V, and it drops 2 to 2.5 mV at the quiescent current. Only the drain
of XMABP moves, so the switch is outside the translinear loops and the
replica stacks are unchanged. The output current at 0.9 V input went from
48.475 to 48.459 uA at tt (``quiescent`` bench, nominal sample). XMABN has
no switch. A shared switch below both control transistors, with a copy in
the NMOS replica stack, was tried on the working tree and cost 0.38 deg of
phase margin at ff_hot and 4.6 ns of settling at ss_cold, against 0.12 deg
and 0.6 ns for the drain switch.

The table below gives the powered-down current before (commit 5f74677) and
after (the switch alone on that commit), from ``signoff sim`` of the ``pdcurrent`` bench at
ff_hot and at the ten corners of crossings/crossings.toml. The drawn core
cells were extracted and the other blocks simulated as schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Before (nA)
     - After (nA)
   * - ff_hot
     - 159.26
     - 60.46
   * - ss_1v70_85
     - 3.40
     - 1.98
   * - ss_1v95_0
     - 0.76
     - 0.76
   * - ff_1v70_85
     - 144.78
     - 56.12
   * - ff_1v95_0
     - 1.73
     - 1.11
   * - sf_1v70_0
     - 0.51
     - 0.51
   * - sf_1v95_85
     - 3.40
     - 2.97
   * - fs_1v70_0
     - 5.56
     - 2.13
   * - fs_1v95_85
     - 479.16
     - 192.10
   * - ss_1v70_0_rclow
     - 0.50
     - 0.50
   * - ff_1v95_85_rchigh
     - 159.26
     - 60.46

With CLK running the figure at ff_hot went from 160.71 to 61.96 nA
(``pdcurrent_clk``). The worst crossing, fs, 1.95 V, 85 C, keeps only 4 %
of margin. Its remaining 192.1 nA leaks through LVT PMOS units of the bias
and summing blocks whose gates are held at VDD. The four pair_p tail units
XMTP1 to XMTP4 pass 106.3 nA through pair_p into XM11 and XM12, which
conduct because Y1 rests near VDD. XMAN passes 28.1 nA into ABN, which
XMPD4 sinks, and XMCN1 the same into VBNC. XM14 and XM16 pass 25.6 nA into
GN. At that corner the class-AB control itself carries under 0.03 nA.

Every active row but one moved by less than a tenth of its margin at tt, at
ff_hot (``stability``) and at ss_cold (``settle``). The phase margin went
from 73.56 to 73.44 deg at ff_hot, the settling time from 448.3 to 448.9 ns
at ss_cold, and the model's settling error from 4.31 to 4.29 % at tt. The
exception is the spread row ``quiescent_spread``, which went from 0.0558 to
0.0459 (30 samples at tt). An unconnected device of the same size in place
of the switch gives 0.0459 as well. The fixed-seed mismatch draws follow
the order of the devices in the netlist, so the change comes from the
samples and not from the switch.

At 0 V input, where the output cannot follow the pad, the loop drives more
than the quiescent current through the control and the switch saturates:
GNS rests at 1.377 V and GN at 0.932 V at tt (operating point of the
stability deck), against 6 mV across the switch at 0.1 V. The loop gain at
that level peaks at 2.2 dB and now crosses 0 dB at 1.07 MHz instead of
34 kHz, with 137.8 instead of 135.5 deg of margin (stability bench at tt
on commits 391fed1 and 4d65c23). From 0.025 V up the margins agree within
0.01 deg. The phase-margin rows take the worst level, which lies between
0.1 and 0.425 V at the sign-off corners.

1.55 BIASOK current trip at the resistor crossings
--------------------------------------------------

The current trip is highest at ss, 1.7 V, 0 C with low resistors
(ss_1v70_0_rclow), where the NMOS gate voltage is highest and the sense
resistor lowest. There 30 samples lay between 5.97 and 7.39 uA, mean
6.74 uA and sigma 0.305 uA, so the mean plus 4 sigma reached 7.96 uA
against the 8 uA floor of the IBIAS range, while ``biasok_trip_spread`` ran
at ss_cold with high resistors (4.27 to 5.36 uA). The lowest trip was
2.72 uA at ff, 1.95 V, 85 C with high resistors (``biasok_current`` bench
on commit 5f74677, schematic). Removing the mismatch of one group at a
time showed that the LVT copies XMK1 to XMK4 against the line's diodes
XMD1 to XMD4 in bias carry about 85 % of the variance.

XM13 is now 2/4 instead of 5/1 and the sense resistor 120 kohm instead of
96 kohm. The larger overdrive of XM13 grows with the reference current at
ff_hot and offsets part of the lower threshold there, and the resistor
centres the window. The table below gives the trip over 30 samples before
and after, the latter from run R12 on the whole change of notes 1.53 to
1.55 (``biasok_current`` bench, schematic). The devices that note 1.53
adds to biasok change the order of the mismatch draws, so a run of the
trip alone gave samples a little apart (5.67 to 7.01 uA at
ss_1v70_0_rclow).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Before, lowest to highest (mean)
     - After, lowest to highest (mean)
     - Sigma after
   * - ss_1v70_0_rclow
     - 5.97 to 7.39 uA (6.74)
     - 5.71 to 6.85 uA (6.41)
     - 0.267 uA
   * - ss_cold
     - 4.27 to 5.36 uA (4.86)
     - 4.06 to 4.93 uA (4.60)
     - 0.203 uA
   * - ff_hot
     - 3.89 to 4.70 uA (4.33)
     - 3.97 to 4.66 uA (4.40)
     - 0.161 uA
   * - ff_1v95_85_rchigh
     - 2.72 to 3.33 uA (3.05)
     - 2.76 to 3.27 uA (3.08)
     - 0.119 uA

The mean plus 4 sigma at ss_1v70_0_rclow is now 7.48 uA. Every sample
there must stay 0.5 uA under the floor (row ``biasok_trip_rclow``, at most
7.5 uA), because the wait for BIASOK grows quickly within a few percent of
the trip. On the nominal sample at that crossing READY came 1580.9, 1520.9,
1480.9 and 1440.9 ns after the release with IBIAS at 1.03, 1.067, 1.10 and
1.15 times the trip, and 1400.9 ns at 8 uA, so a part at 7.5 uA wakes in
about 1520 ns at 8 uA (``wake`` bench with ``--at ibias``).

At ff, 85 C the count covers the settling down to a lower current than at
ss_cold. With the sense resistor tripled for the test, so that BIASOK rose
near 1 uA and long before the line, READY followed OUT's last exit from
its 0.1 % band by 126 ns at 2.0 uA and 441 ns at 3.5 uA at
ff_1v95_85_rchigh, and did not rise within the run at 1.5 uA. The row
``biasok_trip_rchigh`` therefore requires every sample there to be at
least 2 uA. A sense resistor of 102 kohm alone left 3.63 uA at ff_hot
against the 3.5 uA of ``biasok_trip_floor``, and wider copies (10/2) added
four times the gate load to the PMOS line and slowed the wake-up near the
trip, so neither was kept. The model's trip parameter ``ibiasok`` follows
the tt figure, now 4.53 uA.

The READY error with the 2 us reference ramp to 12 uA was first held at
fs, 1.95 V, 85 C, where it read 0.0763 %. The crossings record of commit
942d894 (ramp to 10 uA) put ff_1v95_85_rchigh above fs_1v95_85, and the
ramp to 12 uA then read 0.0788 % there against 0.0763 % at fs (``signoff
sim signoff/crossing_rows.toml wake`` at both, ``--at ibias=12u --at
iramp=2u``, schematic with the drawn core extracted). The row
``wake_ready_error_ramp_crossing`` therefore runs at both crossings.
