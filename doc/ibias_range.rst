==================================
gulpadbuffer over the IBIAS range
==================================

1. IBIAS range
==============

Every bias line of the macro is mirrored from IBIAS, so the slew rate, the
bandwidth and the charging of the filtered bias lines all follow it. The
datasheet gives IBIAS a range of 8 to 12 uA. BIASOK rises only once a copy
of the PMOS line carries its current, and its current trip lies near 4 to
5 uA at the sign-off corners (design notes 1.39, 1.40 and 1.55). Below the
trip READY must stay low.

The benches ran on commit 942d894 (2026-12-24) with ``make ibias
IBIAS_JOBS=3`` and
the bench lists of mk/ibias.mk as committed with this record. The target
runs ``signoff sim signoff/gulpadbuffer.toml`` on each bench at tt, ss_cold
and ff_hot on the nominal sample (``--samples 0``) and collects every
printed figure in build/ibias/summary.txt. The four drawn
core cells (clamp_n, clamp_p, pair_n, pair_p) were simulated as extracted by
Magic, and bias with biasok, summing, classab, pd_buf and the sequencer's
kit cells as their schematics. IBIAS comes from VDD through the PMOS mirror
of bench/ibias_source.spice. The active current at 12 uA comes from one more
run on the same tree, ``signoff sim signoff/gulpadbuffer.toml wake --corner
tt --samples 0 --at ibias=12u``, with the same netlists. These runs include
the PD latch in pd_buf (design note 1.47), the BIASOK reset by PD_SEQ
(design note 1.53), the class-AB switch that opens in power-down (design
note 1.54) and the BIASOK current trip of design note 1.55. The target took
30.7 min of wall time and 88.6 min of CPU time.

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
     - 180.7
     - 180.6
     - 174.4
     - 174.4
     - 188.0
     - 188.0
   * - settling
     - at most 1000 ns
     - 342.2
     - 240.7
     - 553.0
     - 379.1
     - 275.4
     - 190.2
   * - phase_margin
     - at least 55 deg
     - 76.3
     - 77.1
     - 78.3
     - 79.0
     - 73.2
     - 73.6
   * - startup
     - at most 10 mV
     - 0.117
     - 0.110
     - 0.089
     - 0.069
     - 0.379
     - 0.475
   * - frame_typical
     - at most 5 mV
     - 0.337
     - 0.370
     -
     -
     -
     -
   * - frame_corners
     - at most 5 mV
     - 0.337
     - 0.370
     - 0.254
     - 0.200
     - 1.167
     - 1.549
   * - pd_current (stretch)
     - at most 200 nA
     - 0.81
     - 0.81
     - 0.50
     - 0.50
     - 60.5
     - 60.5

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
     - 145.1
     - 137.6
     - 137.5
     - 154.8
     - 154.5
   * - settling_fall
     - at most 1000 ns
     - 298.2
     - 208.1
     - 383.6
     - 266.2
     - 233.9
     - 156.2
   * - settling_full_rise
     - at most 1000 ns
     - 596.7
     - 409.9
     - 719.0
     - 482.8
     - 446.5
     - 314.9
   * - settling_full_fall
     - at most 1000 ns
     - 480.3
     - 330.2
     - 556.3
     - 380.3
     - 436.2
     - 303.0
   * - slew_rise
     - at least 4 V/us
     - 4.93
     - 7.33
     - 3.80, missed
     - 5.49
     - 5.66
     - 8.55
   * - slew_fall
     - at least 4 V/us
     - 4.53
     - 6.85
     - 3.75, missed
     - 5.67
     - 5.40
     - 8.04
   * - startup_medium
     - at most 10 mV
     - 0.117
     - 0.110
     - 0.089
     - 0.069
     - 0.379
     - 0.475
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
     - 1.421
     - 1.421
     - 1.494
     - 1.494
     - 1.331
     - 1.331

At 12 uA the powered-down current at ff_hot (pd_current) is 60.5 nA, the
same as at 8 uA, because IBIAS is cut from its reference diode while PD is
high. With CLK running it is 61.9 to 62.0 nA there (pd_current_clock,
printed without a limit). The active current at tt (idd_active) is
176.3 uA at 12 uA against at most 250 uA. In the same run READY rose
1220.6 ns after the release, and the bench printed a READY error of 0 %.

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
8, 10 and 12 uA. The run lasts 2.1 us after the release, and 1.2 us more
with the 2 us ramp. READY never rose while OUT was more than 0.1 % from its
final value, in any run.

At 0, 3 and 4 uA READY stayed below 0.2 mV at every corner. The bench then
prints only ready_invalid_ns, ready_peak and settled_ns, and signoff
reports the other wake rows as not measured, which is the expected outcome
below the trip. The bench times BIASOK only when READY rises. In every run
where both rose, READY followed BIASOK by 922.9 to 937.1 ns, so where READY
stayed low BIASOK did not rise within 1.16 us of the release (2.36 us with
the 2 us ramp).

The table below gives the steady levels. Times count from the PD release,
Settled is the last exit of OUT from the 0.1 % band, and Error is OUT's
error when READY rises. Without IBIAS OUT does not follow the pad and ends
the run at 6 mV at tt, 4 mV at ss_cold and 0.38 V at ff_hot. The band is
0.1 % of that final value, 4 to 6 uV at tt and ss_cold and 0.38 mV at
ff_hot, so Settled at 0 uA is the last move across that band, not a
settling time.

======= ========== =============== ========== ============ ============ ========= =========
Corner  IBIAS (uA) BIASOK (ns)     READY peak Invalid (ns) Settled (ns) Wake (ns) Error (%)
======= ========== =============== ========== ============ ============ ========= =========
tt      0          none by 1.16 us 0.194 mV   0            2078         -         -
tt      3          none by 1.16 us 0.194 mV   0            1380         -         -
tt      4          none by 1.16 us 0.194 mV   0            1071         -         -
tt      5          676.2           1.80 V     0            889          1600.6    0.0001
tt      6          532.5           1.80 V     0            762          1460.6    0.0001
tt      20         186.7           1.80 V     0            312          1120.6    0.0000
ss_cold 0          none by 1.16 us 0.186 mV   0            1049         -         -
ss_cold 3          none by 1.16 us 0.186 mV   0            2035         -         -
ss_cold 4          none by 1.16 us 0.186 mV   0            1685         -         -
ss_cold 5          887.8           1.70 V     0            1381         1820.9    0.0006
ss_cold 6          697.5           1.70 V     0            1176         1620.9    0.0003
ss_cold 20         257.5           1.70 V     0            464          1180.9    0.0001
ff_hot  0          none by 1.16 us 0.199 mV   0            2033         -         -
ff_hot  3          none by 1.16 us 0.198 mV   0            974          -         -
ff_hot  4          none by 1.16 us 0.199 mV   0            764          -         -
ff_hot  5          488.3           1.95 V     0            636          1420.4    0.0001
ff_hot  6          385.7           1.95 V     0            549          1320.4    0.0001
ff_hot  20         136.8           1.95 V     0            222          1060.4    0.0001
======= ========== =============== ========== ============ ============ ========= =========

The table below gives the same levels reached by a 2 us ramp from the
release. At 0 uA the ramp stays at zero, so those runs repeat the steady
case over a longer run.

======= ========== =============== ========== ============ ============ ========= =========
Corner  IBIAS (uA) BIASOK (ns)     READY peak Invalid (ns) Settled (ns) Wake (ns) Error (%)
======= ========== =============== ========== ============ ============ ========= =========
tt      0          none by 2.36 us 0.194 mV   0            3278         -         -
tt      3          none by 2.36 us 0.194 mV   0            2465         -         -
tt      4          none by 2.36 us 0.194 mV   0            2128         -         -
tt      5          1990.3          1.80 V     0            1897         2920.6    0.0001
tt      6          1697.7          1.80 V     0            1743         2620.6    0.0004
tt      20         835.7           1.80 V     0            1005         1760.6    0.0425
ss_cold 0          none by 2.36 us 0.186 mV   0            2249         -         -
ss_cold 3          none by 2.36 us 0.186 mV   0            3183         -         -
ss_cold 4          none by 2.36 us 0.186 mV   0            2744         -         -
ss_cold 5          2070.2          1.70 V     0            2425         3000.9    0.0000
ss_cold 6          1803.8          1.70 V     0            2204         2740.9    0.0002
ss_cold 20         949.9           1.70 V     0            1259         1880.9    0.0461
ff_hot  0          none by 2.36 us 0.199 mV   0            3204         -         -
ff_hot  3          none by 2.36 us 0.199 mV   0            2050         -         -
ff_hot  4          none by 2.36 us 0.199 mV   0            1788         -         -
ff_hot  5          1928.4          1.95 V     0            1612         2860.4    0.0001
ff_hot  6          1637.2          1.95 V     0            1481         2560.4    0.0018
ff_hot  20         737.3           1.95 V     0            853          1660.4    0.0655
======= ========== =============== ========== ============ ============ ========= =========

Between the trip and the range (5 and 6 uA) READY rose after OUT had
settled, with the error at 0.0018 % at most. The wake time then exceeds
2000 ns with the 2 us ramp (2560.4 to 3000.9 ns), and stays within it for a
steady current. At 20 uA the error with the 2 us ramp reaches 0.0655 % at
ff_hot. READY then rises 0.12 to 0.34 us before the reference reaches
20 uA, and OUT still moves with the rising bias. The active current at
20 uA is 264.1 uA at tt, above the 250 uA of idd_active.

The table below gives the shorter ramps to the ends and the middle of the
range.

======= ========== ========= =========== ========== ============ ============ ========= =========
Corner  IBIAS (uA) Ramp (us) BIASOK (ns) READY peak Invalid (ns) Settled (ns) Wake (ns) Error (%)
======= ========== ========= =========== ========== ============ ============ ========= =========
tt      8          0.5       684.7       1.80 V     0            895          1620.6    0.0000
tt      8          1         933.6       1.80 V     0            1138         1860.6    0.0000
tt      8          1.5       1155.1      1.80 V     0            1337         2080.6    0.0004
tt      10         0.5       605.2       1.80 V     0            787          1540.6    0.0000
tt      10         1         835.7       1.80 V     0            1007         1760.6    0.0002
tt      10         1.5       1024.8      1.80 V     0            1208         1960.6    0.0013
tt      12         0.5       553.2       1.80 V     0            717          1480.6    0.0000
tt      12         1         765.0       1.80 V     0            929          1700.6    0.0001
tt      12         1.5       933.6       1.80 V     0            1113         1860.6    0.0034
ss_cold 8          0.5       808.0       1.70 V     0            1203         1740.9    0.0000
ss_cold 8          1         1056.9      1.70 V     0            1448         1980.9    0.0000
ss_cold 8          1.5       1293.4      1.70 V     0            1690         2220.9    0.0002
ss_cold 10         0.5       708.5       1.70 V     0            1042         1640.9    0.0000
ss_cold 10         1         949.9       1.70 V     0            1286         1880.9    0.0001
ss_cold 10         1.5       1155.5      1.70 V     0            1511         2080.9    0.0012
ss_cold 12         0.5       644.0       1.70 V     0            935          1580.9    0.0000
ss_cold 12         1         872.2       1.70 V     0            1176         1800.9    0.0005
ss_cold 12         1.5       1056.8      1.70 V     0            1392         1980.9    0.0027
ff_hot  8          0.5       588.0       1.95 V     0            735          1520.5    0.0001
ff_hot  8          1         827.6       1.95 V     0            947          1760.5    0.0002
ff_hot  8          1.5       1044.3      1.95 V     0            1138         1980.4    0.0047
ff_hot  10         0.5       526.8       1.95 V     0            656          1460.4    0.0001
ff_hot  10         1         737.2       1.95 V     0            856          1660.5    0.0021
ff_hot  10         1.5       914.4       1.95 V     0            1027         1840.4    0.0117
ff_hot  12         0.5       483.8       1.95 V     0            603          1420.4    0.0001
ff_hot  12         1         673.1       1.95 V     0            788          1600.4    0.0044
ff_hot  12         1.5       827.6       1.95 V     0            945          1760.4    0.0192
======= ========== ========= =========== ========== ============ ============ ========= =========

The READY error stays at 0.0192 % or less. Three runs with the 1.5 us
ramp missed the 2000 ns of wake_time, as signoff printed them: 2080.6 ns at
tt and 2220.9 ns at ss_cold with the ramp to 8 uA, and 2080.9 ns at ss_cold
with the ramp to 10 uA (design note 1.45). The wake_time rows of CI take a
steady IBIAS.
