==================================
gulpadbuffer results at crossings
==================================

1. Crossings
============

The sign-off corners (tt, ss_cold, ff_hot) take process, supply and
temperature together. The crossings below take them apart, as the
specification's ranges allow, and pair the passives against the devices.
Each block's shortest bench ran once at every crossing on the tree of
2026-12-23 with ``make crossings CROSSINGS_JOBS=6``, which runs ``signoff sim
crossings/crossings.toml`` and collects every printed figure in
build/crossings/summary.txt. The four drawn core cells (clamp_n, clamp_p,
pair_n, pair_p) were simulated as extracted and every other block as its
schematic. The offset bench ran on its nominal sample only.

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
leakage of 1.22 nA at sf_1v95_85 (kept in CI by signoff/leak_sf.toml), a
gate rise of 220.9 mV at ff_1v95_85_rchigh, a rising settling time of
418 ns at sf_1v70_0, a phase margin of 73.0 degrees at ff_1v70_85 and a
wake time of 1100.9 ns at ss_1v70_85. No block was changed for a crossing.
The leakage bench runs at 85 C at every crossing, because its row is taken
at that temperature.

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
     - 459
     - 78.2
     - 890
     - 9.70
   * - ss_1v95_0
     - 0.147
     - 166.2
     - 199.5
     - 158.4
     - 317
     - 472
     - 80.7
     - 920
     - 9.50
   * - ff_1v70_85
     - 0.512
     - 164.2
     - 164.8
     - 134.8
     - 243
     - 341
     - 73.0
     - 1130
     - 9.83
   * - ff_1v95_0
     - 0.553
     - 162.0
     - 185.2
     - 147.3
     - 218
     - 335
     - 75.3
     - 1160
     - 9.91
   * - sf_1v70_0
     - 1.131
     - 171.9
     - 169.8
     - 131.6
     - 418
     - 399
     - 75.9
     - 670
     - 9.02
   * - sf_1v95_85
     - 1.225
     - 163.8
     - 194.9
     - 161.4
     - 276
     - 378
     - 75.8
     - 1160
     - 9.78
   * - fs_1v70_0
     - 0.070
     - 166.4
     - 169.2
     - 136.9
     - 275
     - 417
     - 78.0
     - 900
     - 9.79
   * - fs_1v95_85
     - 0.074
     - 160.6
     - 198.2
     - 164.8
     - 261
     - 423
     - 78.3
     - 1390
     - 10.16
   * - ss_1v70_0_rclow
     - 0.138
     - 171.0
     - 145.0
     - 113.5
     - 356
     - 368
     - 74.4
     - 660
     - 8.96
   * - ff_1v95_85_rchigh
     - 0.553
     - 161.0
     - 220.9
     - 187.7
     - 289
     - 441
     - 79.7
     - 1390
     - 10.30

The second table gives the whole-circuit wake bench and the nominal offset
at the five input levels in mV.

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
     - 1100.9
     - 0.0030
     - 47
     - 100.7
     - -0.40
     - -0.38
     - -0.07
     - -0.01
     - 0.67
   * - ss_1v95_0
     - 1100.7
     - 0.0034
     - 47
     - 111.5
     - -0.14
     - -0.16
     - -0.05
     - -0.06
     - 0.40
   * - ff_1v70_85
     - 1080.6
     - 0.0002
     - 47
     - 112.5
     - -2.09
     - -1.67
     - -0.61
     - -0.77
     - -1.11
   * - ff_1v95_0
     - 1080.5
     - 0.0000
     - 47
     - 119.5
     - -0.37
     - -0.39
     - -0.13
     - -0.16
     - -0.28
   * - sf_1v70_0
     - 1080.7
     - 0.0075
     - 47
     - 109.8
     - -0.20
     - -0.19
     - -0.08
     - -0.10
     - -0.17
   * - sf_1v95_85
     - 1080.5
     - 0.0008
     - 47
     - 115.2
     - -0.25
     - -0.17
     - -0.07
     - -0.09
     - -0.00
   * - fs_1v70_0
     - 1100.7
     - 0.0001
     - 47
     - 105.2
     - -0.80
     - -0.97
     - -0.23
     - -0.25
     - -0.27
   * - fs_1v95_85
     - 1100.6
     - 0.0006
     - 47
     - 129.5
     - -1.69
     - -2.49
     - -0.21
     - -0.43
     - -1.03
   * - ss_1v70_0_rclow
     - 1080.9
     - 0.0009
     - 47
     - 94.5
     - -0.23
     - -0.27
     - -0.08
     - 0.07
     - 0.10
   * - ff_1v95_85_rchigh
     - 1100.5
     - 0.0009
     - 47
     - 125.2
     - -1.81
     - -1.49
     - -0.59
     - -0.76
     - -1.35

