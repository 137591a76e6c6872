==================================
gulpadbuffer results at crossings
==================================

1. Crossings
============

The sign-off corners (tt, ss_cold, ff_hot) take process, supply and
temperature together. The crossings below take them apart, as the
specification's ranges allow, and pair the passives against the devices.
Each block's shortest bench ran once at every crossing on commit a7c5300
with ``make crossings CROSSINGS_JOBS=3``, which runs ``signoff sim
crossings/crossings.toml`` and collects every printed figure in
build/crossings/summary.txt. The four drawn core cells (clamp_n, clamp_p,
pair_n, pair_p) were simulated as extracted and every other block as its
schematic. The offset bench ran on its nominal sample only. The wake bench
ran with IBIAS at 10 uA and, through its rows of the IBIAS range, at 8 and
12 uA and with a reference that ramps from 0 to 10 uA over 2 us from the PD
release. The PD latch in pd_buf (design note 1.47) came after that commit
and is not in these runs.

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
specification and of the project was met. The worst figures were a pad
leakage of 1.225 nA at sf_1v95_85 (kept in CI by signoff/leak_sf.toml), a
gate rise of 220.9 mV at ff_1v95_85_rchigh, a rising settling time of
420 ns at sf_1v70_0, a phase margin of 72.4 degrees at ff_1v70_85 and a
wake time of 1320.7 ns at ss_1v95_0 and sf_1v70_0. No block was changed
for a crossing. The leakage bench runs at 85 C at every crossing, because
its row is taken at that temperature.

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
     - 146.7
     - 366
     - 288
     - 77.8
     - 890
     - 9.70
   * - ss_1v95_0
     - 0.147
     - 166.2
     - 199.5
     - 158.4
     - 317
     - 303
     - 80.4
     - 920
     - 9.50
   * - ff_1v70_85
     - 0.512
     - 164.2
     - 164.8
     - 134.8
     - 242
     - 183
     - 72.4
     - 1130
     - 9.83
   * - ff_1v95_0
     - 0.553
     - 162.0
     - 185.2
     - 147.3
     - 218
     - 199
     - 75.0
     - 1160
     - 9.91
   * - sf_1v70_0
     - 1.131
     - 171.9
     - 169.8
     - 131.6
     - 420
     - 230
     - 75.5
     - 670
     - 9.01
   * - sf_1v95_85
     - 1.225
     - 163.8
     - 194.9
     - 161.4
     - 276
     - 219
     - 75.5
     - 1160
     - 9.78
   * - fs_1v70_0
     - 0.070
     - 166.4
     - 169.2
     - 136.9
     - 275
     - 268
     - 77.6
     - 900
     - 9.79
   * - fs_1v95_85
     - 0.074
     - 160.6
     - 198.2
     - 164.8
     - 259
     - 254
     - 77.9
     - 1390
     - 10.18
   * - ss_1v70_0_rclow
     - 0.138
     - 171.0
     - 145.0
     - 113.5
     - 356
     - 223
     - 73.9
     - 660
     - 8.96
   * - ff_1v95_85_rchigh
     - 0.553
     - 161.0
     - 220.8
     - 187.7
     - 288
     - 265
     - 79.4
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
     - 1280.9
     - 0.0001
     - 47
     - 145.0
     - -0.33
     - -0.34
     - -0.07
     - -0.07
     - -0.16
   * - ss_1v95_0
     - 1320.7
     - 0.0001
     - 47
     - 157.5
     - -0.15
     - -0.18
     - -0.06
     - -0.07
     - -0.17
   * - ff_1v70_85
     - 1160.6
     - 0.0001
     - 47
     - 159.5
     - -1.76
     - -1.48
     - -0.58
     - -0.80
     - -1.44
   * - ff_1v95_0
     - 1200.4
     - 0.0000
     - 47
     - 169.3
     - -0.39
     - -0.41
     - -0.15
     - -0.18
     - -0.43
   * - sf_1v70_0
     - 1320.7
     - 0.0001
     - 47
     - 132.4
     - -0.24
     - -0.23
     - -0.10
     - -0.18
     - -0.26
   * - sf_1v95_85
     - 1220.5
     - 0.0000
     - 47
     - 163.7
     - -0.25
     - -0.18
     - -0.08
     - -0.10
     - -0.26
   * - fs_1v70_0
     - 1240.7
     - 0.0000
     - 47
     - 150.5
     - -0.72
     - -0.90
     - -0.22
     - -0.29
     - -0.50
   * - fs_1v95_85
     - 1180.5
     - 0.0004
     - 47
     - 180.2
     - -0.91
     - -1.83
     - -0.09
     - -0.37
     - -1.52
   * - ss_1v70_0_rclow
     - 1300.9
     - 0.0000
     - 47
     - 136.6
     - -0.26
     - -0.31
     - -0.09
     - -0.13
     - -0.22
   * - ff_1v95_85_rchigh
     - 1200.5
     - 0.0004
     - 47
     - 176.0
     - -1.47
     - -1.29
     - -0.54
     - -0.75
     - -1.74

The third table gives the wake bench at both ends of the IBIAS range and
with the 2 us reference ramp. The ramp row judges the READY error alone,
which is at most 0.0808 % at ff_1v95_85_rchigh against 0.1 %. With the
ramp READY came 2000.5 to 2440.9 ns after the release, over the 2000 ns of
wake_time, which no row judges in that case (design note 1.45).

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
     - 1360.9
     - 0.0001
     - 1240.9
     - 0.0001
     - 167.8
     - 2160.8
     - 0.0352
   * - ss_1v95_0
     - 1400.7
     - 0.0001
     - 1260.7
     - 0.0001
     - 181.9
     - 2200.7
     - 0.0136
   * - ff_1v70_85
     - 1220.6
     - 0.0001
     - 1140.6
     - 0.0001
     - 184.4
     - 2020.6
     - 0.0587
   * - ff_1v95_0
     - 1260.4
     - 0.0001
     - 1160.4
     - 0.0000
     - 195.2
     - 2100.4
     - 0.0124
   * - sf_1v70_0
     - 1400.7
     - 0.0001
     - 1260.7
     - 0.0001
     - 153.7
     - 2220.7
     - 0.0115
   * - sf_1v95_85
     - 1280.5
     - 0.0001
     - 1180.5
     - 0.0000
     - 189.0
     - 2060.5
     - 0.0339
   * - fs_1v70_0
     - 1320.7
     - 0.0000
     - 1200.7
     - 0.0001
     - 174.0
     - 2160.7
     - 0.0187
   * - fs_1v95_85
     - 1240.6
     - 0.0004
     - 1140.6
     - 0.0004
     - 207.7
     - 2020.6
     - 0.0752
   * - ss_1v70_0_rclow
     - 1400.9
     - 0.0001
     - 1240.9
     - 0.0001
     - 158.1
     - 2440.9
     - 0.0014
   * - ff_1v95_85_rchigh
     - 1260.5
     - 0.0004
     - 1160.5
     - 0.0005
     - 202.7
     - 2000.5
     - 0.0808
