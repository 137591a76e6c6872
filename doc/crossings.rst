==================================
gulpadbuffer results at crossings
==================================

1. Crossings
============

The sign-off corners (tt, ss_cold, ff_hot) take process, supply and
temperature together. The crossings below take them apart, as the
specification's ranges allow, and pair the passives against the devices.
Each block's shortest bench ran once at every crossing on commit 942d894
(2026-12-24) with ``make crossings CROSSINGS_JOBS=3`` and the bench list of
mk/crossings.mk as committed with this record. The target runs ``signoff
sim crossings/crossings.toml`` and collects every printed figure in
build/crossings/summary.txt. The four drawn core cells (clamp_n, clamp_p,
pair_n, pair_p) were simulated as extracted by Magic and every other block
(bias, biasok, summing, classab, pd_buf and the sequencer's kit cells) as
its schematic. The offset and biasok_current benches ran on their nominal
samples only. The wake bench ran with IBIAS at 10 uA and, through its rows
of the IBIAS range, at 8 and 12 uA and with a reference that ramps from 0 to
10 uA over 2 us from the PD release. These runs include the PD latch in
pd_buf (design note 1.47), the BIASOK reset by PD_SEQ (design note 1.53),
the class-AB switch that opens in power-down (design note 1.54) and the
BIASOK current trip of design note 1.55. The target took 16.0 min of wall
time and 45.2 min of CPU time.

The crossings are defined in crossings/crossings.toml as follows.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - VDD (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_1v70_85
     - ss
     - 1.70
     - 85
     - high
   * - ss_1v95_0
     - ss
     - 1.95
     - 0
     - high
   * - ff_1v70_85
     - ff
     - 1.70
     - 85
     - low
   * - ff_1v95_0
     - ff
     - 1.95
     - 0
     - low
   * - sf_1v70_0, sf_1v95_85
     - sf
     - 1.70, 1.95
     - 0, 85
     - typical
   * - fs_1v70_0, fs_1v95_85
     - fs
     - 1.70, 1.95
     - 0, 85
     - typical
   * - ss_1v70_0_rclow
     - ss
     - 1.70
     - 0
     - low
   * - ff_1v95_85_rchigh
     - ff
     - 1.95
     - 85
     - high

2. Results
==========

Every bench ran to its end at every crossing, and every row of the
specification and of the project that these benches measure was met. The
worst figures were a pad leakage of 1.225 nA at sf_1v95_85 (kept in CI by
signoff/leak_sf.toml), a gate rise of 220.9 mV at ff_1v95_85_rchigh, a
rising settling time of 421 ns at sf_1v70_0, a phase margin of 72.3 degrees
at ff_1v70_85, a wake time of 1320.7 ns at ss_1v95_0 and sf_1v70_0 and a
powered-down current of 192.1 nA at fs_1v95_85 against 200 nA (kept in CI
by the row pd_current_fs of signoff/crossing_rows.toml). No block was
changed for a crossing. The leakage bench runs at 85 C at every crossing,
because its row is taken at that temperature.

The first table gives the pad and buffer benches (leak, cpad, gaterise,
settle, stability).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Leak (nA)
     - Cpad (fF)
     - Rise (mV)
     - Dip (mV)
     - Settle (ns)
     - Fall (ns)
     - PM (deg)
     - Overlap (mV)
     - Source (uA)
   * - ss_1v70_85
     - 0.138
     - 168.8
     - 177.6
     - 146.5
     - 367
     - 287
     - 77.7
     - 890
     - 9.70
   * - ss_1v95_0
     - 0.147
     - 166.2
     - 199.5
     - 158.3
     - 317
     - 303
     - 80.4
     - 920
     - 9.50
   * - ff_1v70_85
     - 0.512
     - 164.2
     - 164.8
     - 134.7
     - 242
     - 182
     - 72.3
     - 1130
     - 9.83
   * - ff_1v95_0
     - 0.553
     - 162.0
     - 185.2
     - 147.3
     - 218
     - 199
     - 74.9
     - 1170
     - 9.91
   * - sf_1v70_0
     - 1.131
     - 171.9
     - 169.8
     - 131.6
     - 421
     - 228
     - 75.5
     - 670
     - 9.01
   * - sf_1v95_85
     - 1.225
     - 163.8
     - 194.9
     - 161.4
     - 276
     - 218
     - 75.4
     - 1160
     - 9.78
   * - fs_1v70_0
     - 0.070
     - 166.4
     - 169.2
     - 136.7
     - 275
     - 267
     - 77.5
     - 900
     - 9.79
   * - fs_1v95_85
     - 0.074
     - 160.6
     - 198.2
     - 164.8
     - 259
     - 254
     - 77.8
     - 1390
     - 10.18
   * - ss_1v70_0_rclow
     - 0.138
     - 171.0
     - 145.0
     - 113.3
     - 357
     - 222
     - 73.8
     - 660
     - 8.96
   * - ff_1v95_85_rchigh
     - 0.553
     - 161.0
     - 220.9
     - 187.7
     - 288
     - 265
     - 79.3
     - 1390
     - 10.30

The second table gives the whole-circuit wake bench at 10 uA and the
nominal offset at the five input levels in mV.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wake (ns)
     - Error (%)
     - Edges
     - IDD (uA)
     - 0.1 V
     - 0.4 V
     - 0.9 V
     - 1.4 V
     - VDD-0.1
   * - ss_1v70_85
     - 1300.9
     - 0.0001
     - 47
     - 144.3
     - -0.33
     - -0.34
     - -0.07
     - -0.07
     - -0.16
   * - ss_1v95_0
     - 1320.7
     - 0.0001
     - 47
     - 157.0
     - -0.15
     - -0.18
     - -0.06
     - -0.07
     - -0.17
   * - ff_1v70_85
     - 1180.6
     - 0.0001
     - 47
     - 159.2
     - -1.75
     - -1.48
     - -0.58
     - -0.80
     - -1.44
   * - ff_1v95_0
     - 1200.4
     - 0.0000
     - 47
     - 168.3
     - -0.39
     - -0.41
     - -0.15
     - -0.18
     - -0.43
   * - sf_1v70_0
     - 1320.7
     - 0.0001
     - 47
     - 132.1
     - -0.24
     - -0.23
     - -0.10
     - -0.18
     - -0.26
   * - sf_1v95_85
     - 1240.5
     - 0.0000
     - 47
     - 162.4
     - -0.25
     - -0.18
     - -0.08
     - -0.10
     - -0.26
   * - fs_1v70_0
     - 1260.7
     - 0.0001
     - 47
     - 150.1
     - -0.72
     - -0.90
     - -0.22
     - -0.29
     - -0.50
   * - fs_1v95_85
     - 1200.6
     - 0.0004
     - 47
     - 179.5
     - -0.89
     - -1.82
     - -0.09
     - -0.37
     - -1.52
   * - ss_1v70_0_rclow
     - 1300.9
     - 0.0000
     - 47
     - 136.2
     - -0.26
     - -0.31
     - -0.09
     - -0.13
     - -0.22
   * - ff_1v95_85_rchigh
     - 1220.4
     - 0.0005
     - 47
     - 174.8
     - -1.46
     - -1.29
     - -0.54
     - -0.75
     - -1.74

The third table gives the wake bench at both ends of the IBIAS range and
with the 2 us reference ramp. The ramp row judges the READY error alone,
which is at most 0.0762 % at ff_1v95_85_rchigh against 0.1 %. With the
ramp READY came 2020.5 to 2380.9 ns after the release, over the 2000 ns of
wake_time, which no row judges in that case (design note 1.45). The wake
time at 8 uA is longest, 1420.7 ns, at ss_1v95_0.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wake, 8 uA (ns)
     - Error, 8 uA (%)
     - Wake, 12 uA (ns)
     - Error, 12 uA (%)
     - IDD, 12 uA (uA)
     - Wake, ramp (ns)
     - Error, ramp (%)
   * - ss_1v70_85
     - 1380.9
     - 0.0001
     - 1260.9
     - 0.0001
     - 166.3
     - 2180.9
     - 0.0323
   * - ss_1v95_0
     - 1420.7
     - 0.0001
     - 1280.7
     - 0.0001
     - 181.1
     - 2220.7
     - 0.0124
   * - ff_1v70_85
     - 1240.6
     - 0.0001
     - 1140.6
     - 0.0001
     - 183.7
     - 2040.6
     - 0.0551
   * - ff_1v95_0
     - 1260.4
     - 0.0001
     - 1160.4
     - 0.0000
     - 194.3
     - 2100.4
     - 0.0126
   * - sf_1v70_0
     - 1400.7
     - 0.0001
     - 1260.7
     - 0.0001
     - 153.3
     - 2220.7
     - 0.0121
   * - sf_1v95_85
     - 1300.5
     - 0.0000
     - 1200.5
     - 0.0000
     - 187.5
     - 2100.5
     - 0.0264
   * - fs_1v70_0
     - 1340.7
     - 0.0000
     - 1220.7
     - 0.0001
     - 173.0
     - 2160.7
     - 0.0189
   * - fs_1v95_85
     - 1260.6
     - 0.0004
     - 1160.6
     - 0.0004
     - 206.5
     - 2040.6
     - 0.0705
   * - ss_1v70_0_rclow
     - 1400.9
     - 0.0001
     - 1240.9
     - 0.0001
     - 157.8
     - 2380.9
     - 0.0009
   * - ff_1v95_85_rchigh
     - 1280.4
     - 0.0004
     - 1180.4
     - 0.0005
     - 201.0
     - 2020.5
     - 0.0762

The fourth table gives the powered-down supply current (pdcurrent bench, PD
high, CLK held low, pad at 0.9 V, IBIAS source set to 10 uA), the BIASOK
current trip on the nominal sample (biasok_current bench, IBIAS ramped until
BIASOK rises) and the time from the PD release to BIASOK in the wake bench
at 10 and 8 uA. The powered-down current is 56.1 nA at ff_1v70_85, 60.5 nA
at ff_1v95_85_rchigh and 192.1 nA at fs_1v95_85, the three crossings with
fast PMOS at 85 C, and 3 nA or less at every other crossing. The trip spans
3.09 uA at ff_1v95_85_rchigh to 6.44 uA at ss_1v70_0_rclow. Both ends over
30 mismatch samples are rows of signoff/crossing_rows.toml (design note
1.55).

.. list-table::
   :header-rows: 1

   * - Crossing
     - PD current (nA)
     - Trip (uA)
     - BIASOK, 10 uA (ns)
     - BIASOK, 8 uA (ns)
   * - ss_1v70_85
     - 1.99
     - 4.01
     - 369.3
     - 446.2
   * - ss_1v95_0
     - 0.77
     - 4.34
     - 397.1
     - 484.9
   * - ff_1v70_85
     - 56.1
     - 4.56
     - 248.9
     - 303.5
   * - ff_1v95_0
     - 1.12
     - 4.97
     - 273.4
     - 337.0
   * - sf_1v70_0
     - 0.52
     - 4.73
     - 391.0
     - 475.7
   * - sf_1v95_85
     - 2.99
     - 3.94
     - 310.7
     - 376.8
   * - fs_1v70_0
     - 2.14
     - 4.91
     - 330.3
     - 403.5
   * - fs_1v95_85
     - 192.1
     - 4.08
     - 266.4
     - 323.4
   * - ss_1v70_0_rclow
     - 0.50
     - 6.44
     - 371.8
     - 468.1
   * - ff_1v95_85_rchigh
     - 60.5
     - 3.09
     - 282.1
     - 339.8
