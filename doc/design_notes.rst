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
so the pad leakage at ff_hot and 85 C came out at 0.75 nA against 0.27 nA
with 10 um fingers. Both clamps now use four fingers of 10 um.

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

With a maximum step of 20 ns the 1.05 ms startup transient took more than
15 minutes of CPU at tt. The step is held short by the clock edges anyway
while the clock runs, so the limit was raised to 1 us, which the slow
supply ramp (1.8 mV per us) allows.

1.7 Frame measure at the last time point
----------------------------------------

The frame bench read the final output exactly at the stop time, which
ngspice reports as out of interval. The last reading is now taken 10 ns
before the end, like every other step.
