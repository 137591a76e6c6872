==================================
gulpadbuffer over the IBIAS range
==================================

1. IBIAS range
==============

Every bias line of the macro is mirrored from IBIAS, so the slew rate, the
bandwidth and the charging of the filtered bias lines all follow it. The
datasheet gives IBIAS a range of 8 to 12 uA. BIASOK rises only once a copy
of the PMOS line carries its current, and its current trip lies near 4 to
5 uA (design notes 1.39 and 1.40). Below the trip READY must stay low.

The benches ran on commit a7c5300 with ``make ibias IBIAS_JOBS=3`` and
the bench lists of mk/ibias.mk as committed with this record. The target
runs ``signoff sim signoff/gulpadbuffer.toml`` on each bench at tt, ss_cold
and ff_hot on the nominal sample (``--samples 0``) and collects every
printed figure in build/ibias/summary.txt. The four drawn
core cells (clamp_n, clamp_p, pair_n, pair_p) were simulated as extracted by
Magic, and bias with biasok, summing, classab, pd_buf and the sequencer's
kit cells as their schematics. IBIAS comes from VDD through the PMOS mirror
of bench/ibias_source.spice. The active current at 12 uA comes from one more
run on the same tree, ``signoff sim signoff/gulpadbuffer.toml wake --corner
tt --samples 0 --at ibias=12u``, with the same netlists. The PD latch in
pd_buf (design note 1.47) and the shorter wake window came after that
commit and are not in these runs, so the pd_current figures below predate
the latch's leakage.

2. Rows at 8 and 12 uA
======================

Every row of the specification that these benches measure was met at both
ends of the range at every corner. Two rows of the project's own were
missed at 8 uA at ss_cold. The rising slew rate was 3.80 V/us and the
falling slew rate 3.75 V/us, against at least 4 V/us (design note 1.44). In
CI both rows run at 10 uA only.

The first table gives the rows of the specification. The frame_typical row
is taken at tt and the pd_current row at ff_hot, and the other corners of
pd_current are given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 11 11 10 10

   * - Row
     - Limit
     - tt, 8 uA
     - tt, 12 uA
     - ss_cold, 8 uA
     - ss_cold, 12 uA
     - ff_hot, 8 uA
     - ff_hot, 12 uA
   * - pad_leakage (85 C)
     - at most 2 nA
     - 0.268
     - 0.268
     - 0.138
     - 0.138
     - 0.553
     - 0.553
   * - pad_cap
     - at most 500 fF
     - 166.7
     - 165.8
     - 172.6
     - 171.3
     - 160.7
     - 159.8
   * - gate_rise
     - at most 300 mV
     - 180.6
     - 180.6
     - 174.4
     - 174.4
     - 187.9
     - 188.0
   * - settling
     - at most 1000 ns
     - 341.9
     - 240.4
     - 552.3
     - 378.6
     - 275.2
     - 190.0
   * - phase_margin
     - at least 55 deg
     - 76.4
     - 77.2
     - 78.4
     - 79.1
     - 73.3
     - 73.8
   * - startup
     - at most 10 mV
     - 0.117
     - 0.110
     - 0.089
     - 0.069
     - 0.380
     - 0.476
   * - frame_typical
     - at most 5 mV
     - 0.337
     - 0.371
     -
     -
     -
     -
   * - frame_corners
     - at most 5 mV
     - 0.337
     - 0.371
     - 0.255
     - 0.201
     - 1.174
     - 1.549
   * - pd_current (stretch)
     - at most 200 nA
     - 1.15
     - 1.15
     - 0.51
     - 0.51
     - 159.6
     - 159.6

The second table gives the rows of the project's own.

.. list-table::
   :header-rows: 1
   :widths: 22 14 11 11 11 11 10 10

   * - Row
     - Limit
     - tt, 8 uA
     - tt, 12 uA
     - ss_cold, 8 uA
     - ss_cold, 12 uA
     - ff_hot, 8 uA
     - ff_hot, 12 uA
   * - gate_dip
     - at most 300 mV
     - 145.4
     - 145.3
     - 137.7
     - 137.7
     - 154.8
     - 154.6
   * - settling_fall
     - at most 1000 ns
     - 298.9
     - 208.6
     - 384.1
     - 266.6
     - 234.9
     - 157.2
   * - settling_full_rise
     - at most 1000 ns
     - 595.9
     - 409.4
     - 718.2
     - 482.3
     - 446.0
     - 314.6
   * - settling_full_fall
     - at most 1000 ns
     - 480.6
     - 330.5
     - 556.7
     - 380.5
     - 436.4
     - 303.2
   * - slew_rise
     - at least 4 V/us
     - 4.93
     - 7.33
     - 3.80, missed
     - 5.49
     - 5.66
     - 8.56
   * - slew_fall
     - at least 4 V/us
     - 4.53
     - 6.85
     - 3.75, missed
     - 5.67
     - 5.41
     - 8.05
   * - startup_medium
     - at most 10 mV
     - 0.117
     - 0.110
     - 0.089
     - 0.069
     - 0.380
     - 0.476
   * - ready_valid
     - 0 ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ready_valid_medium
     - 0 ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - biasok_valid
     - 0 ns
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - biasok_supply
     - at most 1.65 V
     - 1.420
     - 1.421
     - 1.493
     - 1.494
     - 1.332
     - 1.331

At 12 uA the powered-down current at ff_hot (pd_current) is 159.6 nA, the
same as at 8 uA, because IBIAS is cut from its reference diode while PD is
high. The active current at tt (idd_active) is 177.4 uA at 12 uA against
at most 250 uA. In the same run READY rose 1200.6 ns after the release,
and the bench printed a READY error of 0 %.

On the nominal sample the offset lies between -1.52 and -0.07 mV at the
five input levels, both currents and every corner, with the largest at VDD
minus 0.1 V at ff_hot and 12 uA (offset bench).

The following rows were not run at 8 and 12 uA by this record.

* wake_time and wake_ready_error run in CI at both ends of the range
  through the rows wake_time_ibias_range and wake_ready_error_ibias_range.
  wake_count and idd_active run there at 10 uA only, and idd_active at
  12 uA is given above.
* model_agreement and the bandwidth rows come from the model bench, which
  fits its parameters from block runs at the nominal 10 uA, so they were
  not rerun. At tt the stability bench's highest loop crossover moves from
  8.98 MHz at 8 uA to 13.43 MHz at 12 uA, in proportion to IBIAS. The
  bandwidth rows (4 to 6 MHz for each pair alone, at most 12 MHz with both)
  are therefore not known to hold at the ends of the range.
* esd_channel_current holds the supply at 0 V with no IBIAS, and the logic
  and flow rows do not see IBIAS.
* The mismatch rows (the offset rows, quiescent_spread, overlap_spread,
  overlap_gap and the four biasok threshold and trip rows) were left out by
  ``--samples 0``. The runt, pd_pulse, startup_nobias and wake_trip benches
  are not part of the target.

3. Wake-up outside the range
============================

The wake bench (pad at 1.4 V, 50 MHz clock) ran over steady IBIAS levels of
0, 3, 4, 5, 6 and 20 uA, each also with a reference that ramps from 0 to that
level over 2 us from the PD release, and over ramps of 0.5, 1 and 1.5 us to
8, 10 and 12 uA. READY never rose while OUT was more than 0.1 % from its
final value, in any run.

At 0, 3 and 4 uA READY stayed below 0.02 mV at every corner. The bench
then prints only ready_invalid_ns, ready_peak and settled_ns, and signoff
reports the other wake rows as not measured, which is the expected outcome
below the trip. At 0 uA at tt and ss_cold the bench printed nothing, because
OUT stays near 0 V without bias and the settling measurement found no
crossing (design note 1.46). READY's peak and invalid time for those runs
were read from the measurements in their run.log. The bench times BIASOK
only when READY rises. In every run where both rose, READY followed BIASOK
by 921 to 941 ns, so where READY stayed low BIASOK did not rise within
1.45 us of the release (3.45 us with the 2 us ramp).

The table below gives the steady levels. Times count from the PD release,
Settled is the last exit of OUT from the 0.1 % band, and Error is OUT's
error when READY rises.

======= ========== =============== ========== ============ ============ ========= =========
Corner  IBIAS (uA) BIASOK (ns)     READY peak Invalid (ns) Settled (ns) Wake (ns) Error (%)
======= ========== =============== ========== ============ ============ ========= =========
tt      0          none by 1.45 us 0.014 mV   0            -            -         -
tt      3          none by 1.45 us 0.014 mV   0            1376         -         -
tt      4          none by 1.45 us 0.013 mV   0            1068         -         -
tt      5          672.8           1.80 V     0            888          1600.6    0.0001
tt      6          517.9           1.80 V     0            760          1440.6    0.0001
tt      20         178.5           1.80 V     0            312          1100.6    0.0000
ss_cold 0          none by 1.45 us 0.014 mV   0            -            -         -
ss_cold 3          none by 1.45 us 0.008 mV   0            2159         -         -
ss_cold 4          none by 1.45 us 0.008 mV   0            1685         -         -
ss_cold 5          937.2           1.70 V     0            1378         1860.9    0.0003
ss_cold 6          690.4           1.70 V     0            1174         1620.9    0.0003
ss_cold 20         247.9           1.70 V     0            464          1180.9    0.0001
ff_hot  0          none by 1.45 us 0.018 mV   0            -            -         -
ff_hot  3          none by 1.45 us 0.018 mV   0            970          -         -
ff_hot  4          none by 1.45 us 0.018 mV   0            762          -         -
ff_hot  5          454.6           1.95 V     0            634          1380.5    0.0001
ff_hot  6          362.5           1.95 V     0            547          1300.5    0.0001
ff_hot  20         127.9           1.95 V     0            221          1060.5    0.0002
======= ========== =============== ========== ============ ============ ========= =========

The table below gives the same levels reached by a 2 us ramp from the
release. At 0 uA the ramp stays at zero, so those runs repeat the steady
case.

======= ========== =============== ========== ============ ============ ========= =========
Corner  IBIAS (uA) BIASOK (ns)     READY peak Invalid (ns) Settled (ns) Wake (ns) Error (%)
======= ========== =============== ========== ============ ============ ========= =========
tt      0          none by 3.45 us 0.014 mV   0            -            -         -
tt      3          none by 3.45 us 0.014 mV   0            2461         -         -
tt      4          none by 3.45 us 0.014 mV   0            2125         -         -
tt      5          2039.7          1.80 V     0            1895         2960.6    0.0001
tt      6          1730.0          1.80 V     0            1741         2660.6    0.0001
tt      20         822.6           1.80 V     0            1004         1760.6    0.0423
ss_cold 0          none by 3.45 us 0.014 mV   0            -            -         -
ss_cold 3          none by 3.45 us 0.014 mV   0            3271         -         -
ss_cold 4          none by 3.45 us 0.013 mV   0            2742         -         -
ss_cold 5          2166.7          1.70 V     0            2426         3100.9    0.0002
ss_cold 6          1842.1          1.70 V     0            2202         2780.9    0.0005
ss_cold 20         938.6           1.70 V     0            1258         1860.9    0.0458
ff_hot  0          none by 3.45 us 0.018 mV   0            -            -         -
ff_hot  3          none by 3.45 us 0.018 mV   0            2045         -         -
ff_hot  4          none by 3.45 us 0.018 mV   0            1785         -         -
ff_hot  5          1886.6          1.95 V     0            1609         2820.5    0.0001
ff_hot  6          1599.3          1.95 V     0            1479         2520.5    0.0024
ff_hot  20         717.8           1.95 V     0            851          1640.5    0.0667
======= ========== =============== ========== ============ ============ ========= =========

Between the trip and the range (5 and 6 uA) READY rose after OUT had
settled, with the error at 0.0024 % at most. The wake time then exceeds
2000 ns with the 2 us ramp (2520.5 to 3100.9 ns), and stays within it for a
steady current. At 20 uA the error with the 2 us ramp reaches 0.0667 % at
ff_hot. READY then rises 0.14 to 0.36 us before the reference reaches 20 uA,
and OUT still moves with the rising bias. The
active current at 20 uA is 267.1 uA at tt, above the 250 uA of idd_active.

The table below gives the shorter ramps to the ends and the middle of the
range.

======= ========== ========= =========== ========== ============ ============ ========= =========
Corner  IBIAS (uA) Ramp (us) BIASOK (ns) READY peak Invalid (ns) Settled (ns) Wake (ns) Error (%)
======= ========== ========= =========== ========== ============ ============ ========= =========
tt      8          0.5       671.3       1.80 V     0            890          1600.6    0.0000
tt      8          1         920.1       1.80 V     0            1138         1860.6    0.0000
tt      8          1.5       1143.5      1.80 V     0            1336         2080.6    0.0002
tt      10         0.5       593.4       1.80 V     0            791          1520.6    0.0000
tt      10         1         822.6       1.80 V     0            1006         1760.6    0.0003
tt      10         1.5       1011.5      1.80 V     0            1215         1940.6    0.0014
tt      12         0.5       542.5       1.80 V     0            716          1480.6    0.0000
tt      12         1         752.4       1.80 V     0            928          1680.6    0.0001
tt      12         1.5       920.1       1.80 V     0            1112         1860.6    0.0031
ss_cold 8          0.5       796.2       1.70 V     0            1201         1720.9    0.0000
ss_cold 8          1         1045.9      1.70 V     0            1447         1980.9    0.0000
ss_cold 8          1.5       1285.5      1.70 V     0            1688         2220.9    0.0004
ss_cold 10         0.5       696.9       1.70 V     0            1041         1620.9    0.0000
ss_cold 10         1         938.6       1.70 V     0            1285         1860.9    0.0002
ss_cold 10         1.5       1145.3      1.70 V     0            1510         2080.9    0.0008
ss_cold 12         0.5       632.8       1.70 V     0            934          1560.9    0.0001
ss_cold 12         1         860.9       1.70 V     0            1175         1800.9    0.0006
ss_cold 12         1.5       1045.8      1.70 V     0            1391         1980.9    0.0021
ff_hot  8          0.5       571.3       1.95 V     0            734          1500.5    0.0001
ff_hot  8          1         805.6       1.95 V     0            945          1740.5    0.0004
ff_hot  8          1.5       1015.6      1.95 V     0            1136         1940.5    0.0059
ff_hot  10         0.5       512.5       1.95 V     0            656          1440.4    0.0001
ff_hot  10         1         717.8       1.95 V     0            854          1640.5    0.0027
ff_hot  10         1.5       889.7       1.95 V     0            1026         1820.5    0.0130
ff_hot  12         0.5       470.6       1.95 V     0            602          1400.4    0.0001
ff_hot  12         1         655.3       1.95 V     0            786          1580.5    0.0051
ff_hot  12         1.5       805.6       1.95 V     0            944          1740.5    0.0213
======= ========== ========= =========== ========== ============ ============ ========= =========

The READY error stays at 0.0213 % or less. Three runs with the 1.5 us
ramp missed the 2000 ns of wake_time, as signoff printed them: 2080.6 ns at
tt and 2220.9 ns at ss_cold with the ramp to 8 uA, and 2080.9 ns at ss_cold
with the ramp to 10 uA (design note 1.45). The wake_time rows of CI take a
steady IBIAS.
