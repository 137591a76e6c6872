==========================
gulpadbuffer CI run time
==========================

1. Runs and cuts
================

This record keeps the clean-clone runs of ``.ci/run`` that were timed while
the sign-off was brought within 20 min of wall time and 100 min of CPU on
8 cores, and the cuts that got it there. Design note 1.51 gives the
summary. CPU time is user plus system time from ``time``, and a bench's
share is taken from the modification times of its run folders.

On a clean clone of commit 244a4b2, ``.ci/run`` took 20.9 min wall and
122 min of CPU (user plus system), against 20 and 100, while the short
experiments below shared the machine for part of the run (up to six ngspice
runs at a time). Timed from the run folders, the whole-circuit benches took 110 min of
it: runt 21, wake 16, frame 13, the three start-up decks 32, pd_pulse_seq 9,
pd_pulse 5, and the model command another 8 over its four runs.

Two causes were found by runs outside CI, on copies of the runt deck at tt.
First, each CLK edge switches the sequencer's clock gate and synchroniser,
and at ``reltol=1e-4`` ngspice then takes some 20 steps of about five
Newton iterations over every device of the netlist, so a cycle costs 0.35
to 0.6 s of CPU and the clock carries 80 % of a whole-circuit run. A larger
step limit, Gear integration, device bypass, the KLU solver, a clock source
without breakpoints and wire loads on the sequencer each changed the
iterations by 15 % or less, and a looser tolerance is ruled out by note
1.10. The cost therefore follows the clock cycles simulated and the devices
in the netlist. Second, signoff runs ngspice with ``ngbehavior=hsa`` (its
spiceinit), in which a DC sweep searches every point's operating point from
the start. The model bench swept gpb_core with the clamps over 905 points
at about 0.13 s each, 117 s of its 166 s at tt.

The fixes below change no circuit, row, corner or sample. Each bench's
figures before and after are from the clean-clone run of 244a4b2 and from
``signoff sim`` at the three corners on the benches of commit 395fd54, or
from R6, the clean-clone ``.ci/run`` of commit ed238c6 (schematic blocks,
extracted core cells).

- Model bench: the clamps take the fine sweep at the five temperatures
  alone, and gpb_core a 0.05 V grid at 70 and 85 C on which every pad level
  lies. The leakage sweep has 51 points, as its worst current and output
  range lie at the rails. At tt every figure printed the same to five
  digits (pad current error 4.59833 against 4.5982 %), in 48 s against
  166 s.
- Start-up: each ramp has a deck holding only its own circuit, because the
  idle circuit of the old startup deck was evaluated at every step of the
  other's run (startup_slow.sp takes the 1 ms ramp). The 100 ns ramp ends
  at 3 us instead of 5 us, 1.48 us after the latest READY (ss_cold), and
  its error there equals the error at 5 us to 0.1 uV at every corner
  (0.4297, 0.0763 and 0.1095 mV at ff_hot, ss_cold and tt). The 10 us
  ramps end at 12 us instead of 13 us. READY rises at 8.1 to 10.1 us and
  the error at 12 us equals that at 13 us at every corner. With IBIAS
  missing, a BIASOK that rose before 11 us, 0.9 us after the ramp ends,
  would still show as READY within the run, against 12 us before.
- Frame: the staircase starts at 2.0 us (0.44 us after the latest READY)
  and its steps last 0.5 us instead of 0.8 us. A 1 V step settles to 0.1 %
  within 450 ns at every corner, so the shorter steps test the tracking
  harder. The track error is 0.3422, 0.2188 and 1.335 mV at tt, ss_cold and
  ff_hot, against 0.3423, 0.2191 and 1.335 mV.
- Runt: the 0.7, 1, 2 and 3 ns pulses come 0.35 us apart during the count
  that the 0.5 ns pulse restarts, each after FASTCHG has fallen again, and
  must leave OUT within 0.1 % with no READY to drop. They moved OUT by
  0.028 to 0.032 %, against 0.025 to 0.027 % after READY before. This
  bench no longer sees READY fall for those four widths. pd_pulse_seq
  sees whole resets after READY for widths up to 1 ns, and wider pulses
  set the same latch.
- pd_pulse: the clock stops after 50 cycles instead of 90, and the first
  pulse comes at 1.3 us with FASTCHG low and OUT settled, which the bench
  now checks in place of READY. In R6 OUT moved 0.016 to 0.022 % and the
  fault pd_pulse_core_on_seq still failed the row with 5 misses at every
  corner.
- Powered-down current: the quiet and the clocked circuit have a deck each
  (pdcurrent_clk.sp, stretch row ``pd_current_clock`` without a limit), at
  159.63 and 3505.6 nA as before.
- Stability: the tail currents come from a 200 us ramp, as in the overlap
  bench, in place of a 181-point DC sweep; the overlap at ss_cold is 663 mV
  against 660 mV on the old 10 mV grid.

R6 passed with every row met, in 20.3 min wall and 122 min of CPU, no
better than the run of 244a4b2 by those figures. The speed of this machine
did not stay put, though: a fixed copy of the runt deck at tt, 1.2 us long,
took 35.5 s of CPU alone an hour before the run of 244a4b2 and 56 to 61 s
alone just after R6. Timed from the run folders, the unchanged wake and
wake_trip benches took 1.44 times as long in R6 as before, while the
changed benches took about as long or less in all (runt 19.6 against 21.1
min, the start-up decks 32.0 against 31.7, frame 12.0 against 13.4,
pd_pulse 3.3 against 5.3). Divided by that 1.44, the benches of R6 come to
some 78 min of CPU against 110; this is an estimate, not a measurement.

R7, the clean-clone ``.ci/run`` of commit 33a068e, passed in 23.3 min wall
and 139 min of CPU. A 0.4 us copy of the same runt deck took 16 to 25 s
alone over the hour before it (24.4 s just before, 18.6 s just after), and
the unchanged benches took 1.1 (pd_pulse_seq) to 1.6 (wake) times as long
as in the run of 244a4b2, so no single factor brings R7 back to that
machine speed. R8, the clean-clone ``.ci/run`` of commit 4d41d7a (the
model bench's sweep decks assembled by one function, unchanged byte for
byte), passed in 21.9 min wall and 129 min of CPU, with the 0.4 us copy at
18.0 s before and 16.8 s after. The aim of 20 min and 100 min is not shown
by any of these runs.

R9, the clean-clone ``.ci/run`` of commit 29eac25 with the sequencer clock
stop of note 1.52, passed in 15.9 min wall and 89.0 min of CPU, with every
row met. The 0.4 us copy took 24.7 s just before it and 13.8 s just after,
so the machine's speed changed during the run, and the margin to 100 min
is smaller on a slow machine. Timed from the run folders, the benches took
the following CPU, in seconds, in R8 and R9.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench, all runs
     - R8
     - R9
   * - wake
     - 1399
     - 1029
   * - runt
     - 1235
     - 840
   * - startup_medium
     - 865
     - 514
   * - frame
     - 778
     - 487
   * - pd_pulse_seq
     - 589
     - 443
   * - startup_nobias
     - 854
     - 428
   * - startup
     - 319
     - 255
   * - wake_trip
     - 312
     - 215
   * - pd_pulse
     - 269
     - 136
   * - pdcurrent_clk
     - 82
     - 25

The spec check took 639 s of wall against 952 s, and the planted faults
183 s against 209 s.

R10, the clean-clone ``.ci/run`` of commit df3e4c4 (R9's circuits and
benches, with documents and comments changed), passed in 13.9 min wall and
78.4 min of CPU, with the 0.4 us copy at 13.6 s before and 13.5 s after.

2. The BIASOK reset and the crossing rows
=========================================

The pd_biasok bench with its planted fault and the configuration
signoff/crossing_rows.toml came with the BIASOK reset, the class-AB switch
and the new BIASOK trip (design notes 1.53 to 1.55). R11, the clean-clone
``.ci/run`` of commit 65fa116, took 20.9 min wall and 123.3 min of CPU and
failed on two bench slips: the model bench's settle deck lacked the new
PD_SEQ pin, and the runt bench allowed 1.0 us for READY after a short pulse
that now also drops BIASOK. R12, the clean-clone ``.ci/run`` of commit
e60d7b9 with both mended, passed in 17.1 min wall and 99.96 min of CPU.
The table below gives the CPU of each bench, in seconds, in the two runs.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Bench, all runs
     - R11
     - R12
   * - wake
     - 1138
     - 870
   * - runt
     - 944
     - 773
   * - frame
     - 559
     - 479
   * - startup_medium
     - 576
     - 430
   * - pd_pulse_seq
     - 519
     - 422
   * - pd_biasok (new)
     - 532
     - 407
   * - startup_nobias
     - 476
     - 344
   * - startup
     - 300
     - 207
   * - wake_trip
     - 232
     - 197
   * - pd_pulse
     - 227
     - 151
   * - planted faults
     - 560
     - 479
   * - crossing_rows.toml (new)
     - 529
     - 490

pd_pulse_seq simulates pd_buf and wake_seq alone, which did not change,
and took 1.23 times as long in R11 as in R12, as did the other unchanged
benches (1.17 to 1.31), so the machine was that much slower during R11.
R12 is within the aim with no margin. The pd_biasok bench runs its clock
in bursts of four edges between the pulses during the count, and its gaps
follow the latest return of BIASOK. A clock shaped by a hyperbolic tangent,
without breakpoints, cut the 10 us ramp with IBIAS missing by 13 % at tt
but made pd_biasok 3 % slower (single runs outside CI, side by side with
the pulse source), and was not kept.

R13, the clean-clone ``.ci/run`` of commit 43e0336 (R12's circuits and
benches, with the records of ``make ibias``, ``make crossings``, ``make
plots`` and ``make frames`` retaken and documents changed), passed in
16.4 min wall and 86.1 min of CPU (84.6 min user and 1.6 min system), with
no other job on the machine. Its bench shares were not taken. The same
benches took 99.96 min in R12, and nearly the same 123.3 min in R11, so
the CPU of one tree moves by up to a quarter between runs on this machine,
and the aim of 100 min holds with a margin only on the faster of them.

R14, the clean-clone ``.ci/run`` of commit 553c25b, which adds one wake
run with the 2 us ramp to 12 uA at ff_1v95_85_rchigh to
signoff/crossing_rows.toml (about 1 min of CPU outside CI), passed in
14.6 min wall and 89.9 min of CPU (88.3 min user and 1.6 min system), with
no other job on the machine. Its bench shares were not taken.
