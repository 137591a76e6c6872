================================
gulpadbuffer untrimmed offset
================================

1. Offset over the input range
==============================

The buffer is untrimmed, so its offset is the error that every frame level
carries. The offset bench reads OUT against PAD at five input levels in one
sample: 0.1 V and 0.4 V, where only the PMOS pair conducts at tt, 0.9 V and
1.4 V, where both pairs conduct, and VDD minus 0.1 V, where only the NMOS pair
conducts. The 0.9 V figure (``offset_mV``) keeps the locked rows. The other
four are stretch rows of the project's own.

The table below gives the result of ``signoff sim`` on the offset bench at tt
with 30 fixed-seed mismatch samples, schematic, after the summing stage of
section 3.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 12 36

   * - Input
     - Mean (mV)
     - Mean +- 3 sigma (mV)
     - Sigma (mV)
     - Largest contributors
   * - 0.1 V
     - -1.12
     - -13.67 to 11.43
     - 4.18
     - pair_p, summing XM5/XM6, summing XM11/XM12
   * - 0.4 V
     - -1.04
     - -12.95 to 10.86
     - 3.97
     - pair_p, summing XM5/XM6, summing XM11/XM12
   * - 0.9 V
     - -0.38
     - -10.19 to 9.43
     - 3.27
     - pair_n, summing XM5/XM6, pair_p
   * - 1.4 V
     - -0.27
     - -11.24 to 10.70
     - 3.66
     - pair_n, summing XM5/XM6, pair_p
   * - VDD - 0.1 V
     - 0.23
     - -16.32 to 16.77
     - 5.52
     - pair_n, summing XM5/XM6

Before the change of section 3 the same run gave a sigma of 4.79, 4.52,
3.50, 3.84 and 5.68 mV at the five levels. Note that 30 samples estimate a
sigma to within about 13 %.

2. Contributors
===============

Each device's share was found with mismatch off, at tt, by stepping a 1 mV
source in series with its gate, one device at a time, and weighting the
change of offset by the kit's threshold mismatch for its type and area.
The shares add in quadrature. The script that did this lives outside the
repository. Its total agrees with the 30-sample runs within their
spread (2.86 mV against 3.27 mV at 0.9 V).

The table below lists the share of each group in mV of sigma, at tt,
schematic. A summing group is both of its four-unit sides added in
quadrature (for example XM5 and XM6 together).

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13

   * - Group
     - 0.1 V
     - 0.4 V
     - 0.9 V
     - 1.4 V
     - VDD - 0.1 V
   * - pair_n
     - 0.0
     - 0.35
     - 1.75
     - 2.12
     - 3.42
   * - pair_p
     - 2.42
     - 2.18
     - 1.20
     - 0.94
     - 0.03
   * - summing XM5, XM6
     - 3.14
     - 2.93
     - 1.77
     - 2.01
     - 3.14
   * - summing XM11, XM12
     - 1.71
     - 1.55
     - 0.70
     - 0.68
     - 0.68
   * - every other device
     - 0.44
     - 0.40
     - 0.18
     - 0.21
     - 0.34
   * - total
     - 4.34
     - 4.00
     - 2.86
     - 3.15
     - 4.71

The top sources of the summing stage count as much as the pairs at every
level. The bottom mirror is amplified where only the PMOS pair conducts,
because its whole current then flows through the output branch.

3. Summing stage
================

The bottom mirror (XM11, XM12) moved from units of 5/1 to 5/2, and the
NMOS cascodes (XM9, XM10) from 10/0.5 to 20/0.5 a side, so that the longer
mirror keeps 100 mV of saturation margin at 15 uA. The mirror's share at
0.1 V fell from 2.84 to 1.71 mV. The top sources (XM5, XM6) stay 5/1.

Three limits were met on the way, each in a run of its own.

* Top sources at 13/2 halved their share, but their gate area loads the
  filtered VBP line. After fast charge the line settled so slowly that the
  folded stage starved and OUT was 0.28 % from its final value when READY
  rose (wake bench, ss_cold), against 0.1 % at most.
* A mirror of 4/4 units took 7 deg of phase margin at ff_hot through the
  gate capacitance on Y1.
* A mirror of 2.5/2.5 units raised Y1 by 60 to 90 mV. The floating source
  of the class-AB control holds X1 about 1 V above Y1, so at fs, 1.95 V,
  85 C the top source XM5 ran in triode and the systematic offset reached
  -4.9 mV at 0.4 V.

With the adopted sizes the phase margin is 77.4, 79.3 and 74.3 deg at tt,
ss_cold and ff_hot, settling at ss_cold takes 446.5 ns (rising) and
488.7 ns (falling), the READY error at ss_cold is 0.013 %, and both pairs
overlap over 635 mV or more at ss_cold in every sample (section 6).

4. Systematic offset at the crossings
=====================================

The offset bench was run once on its nominal sample at each corner and at
each crossing of ``crossings/crossings.toml``. The table below gives the
worst levels, schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Corner
     - 0.1 V
     - 0.4 V
     - 0.9 V
     - 1.4 V
     - VDD - 0.1 V
   * - tt
     - -0.32
     - -0.33
     - -0.10
     - -0.12
     - -0.12
   * - ff_hot
     - -1.62
     - -1.33
     - -0.46
     - -0.58
     - -0.95
   * - ff, 1.7 V, 85 C
     - -2.09
     - -1.67
     - -0.61
     - -0.77
     - -1.11
   * - fs, 1.95 V, 85 C
     - -1.69
     - -2.49
     - -0.21
     - -0.43
     - -1.03

The first summing stage gave -1.19, -1.67 and -0.65 mV at 0.1 V at the same
three hot corners, and -1.54 mV at 0.4 V at fs, 1.95 V, 85 C. The hot error
comes from the mirror branch, where X1 sits within 0.23 to 0.31 V of VDD at
fs, 1.95 V, 85 C. XM7 is then in triode at every level, and XM5 at 0.1 V.

5. Pair area and pad capacitance
================================

The frame error of 5 mV holds on a part only if 3 sigma plus the systematic
error stays under 5 mV at every level. With the systematic error of tt
(0.33 mV at most) sigma must stay under 1.55 mV, and with that of the hot
crossings (2.5 mV) under 0.83 mV.

No pair area meets this with the present summing stage. Its top sources
alone give a sigma of 3.1 mV at 0.1 V and at VDD minus 0.1 V. With pairs
large enough for 1 mV each (pair_n at 60 um2 a side, twelve times the
present 5 um2, and pair_p at 240 um2 a side, six times the present 40 um2)
the pairs' higher gm lowers the share of the top sources to 2.5 mV, and the
sensitivity run gives a total sigma of 3.09 mV at 0.1 V and 2.74 mV at
VDD minus 0.1 V. To reach 1.55 mV at 0.1 V the top sources need a further
cut from 2.56 to about 0.8 mV, either ten times their area at the present
gm/Id or a source line of their own at a lower gm/Id, and the mirror a cut
from 1.39 to about 0.8 mV.

Those pairs also cost pad capacitance. The input capacitance of the buffer,
with its gate-source capacitance bootstrapped by the unity-gain loop, was
taken from the input current at 100 kHz at tt, schematic. It is 71 to 95 fF
with the present pairs and 493 to 615 fF with the pairs above, over the
levels 0.1, 0.4, 0.9, 1.4 and 1.7 V. Longer devices of the same area
(pair_n 17.3/1.73 and pair_p 49/1.22 a finger) gave 451 to 569 fF. The pad
measures 157 to 169 fF today (cpad bench, schematic), so these pairs would
take it to about 600 to 700 fF, over the 500 fF of the specification. Each um2
added to a side brings 1.6 to 2.0 fF of input capacitance. Within the
pad limit, with 20 % kept in hand, about 230 fF and so about 120 um2 a side
can be added in all, which brings the pairs' share to about 1.4 mV each.
The untrimmed offset therefore cannot meet 5 mV at every level on every
part, and the offset is listed as a stretch figure.

6. Mismatch rows
================

Three short benches hold mismatch-sensitive figures in rows of the
project's own, each with 30 fixed-seed samples. Every figure is taken from
undrawn blocks or from testbench sources, because extraction renumbers the
devices of the drawn pairs and clamps.

.. list-table::
   :header-rows: 1
   :widths: 18 30 14 38

   * - Bench
     - Figure
     - Corner
     - Result, schematic
   * - biasok_threshold
     - Supply at which BIASOK rises on a 400 us ramp, every sample at most 1.65 V
     - ss_cold
     - 1.479 to 1.647 V, sigma 42 mV
   * - quiescent
     - Buffer supply current at 0.9 V, sigma over mean at most 0.1
     - tt
     - 95.5 to 109.3 uA, sigma over mean 0.041
   * - overlap
     - Input range where both pairs conduct, every sample at least 250 mV
     - ss_cold
     - 635 to 649 mV
   * - overlap
     - Input range where neither pair conducts, every sample 0
     - ss_cold
     - 0 mV

The quiescent row judges the spread rather than a maximum on each sample.
The buffer draws about 100 uA against the 250 uA of the specification, so a
maximum would never bind. The spread comes from the translinear loop of the
class-AB control (output stage 40 to 56 uA, sigma 4.5 uA), and a sigma of
10 % of the buffer current would be a quarter of the output stage's
current, at which 3 sigma parts lose most of the output pole. A pair
conducts while its tail source carries half of its own full current. The
250 mV bound is the overlap that the architecture requires in mid-range.

The BIASOK threshold is the tightest of the three. Its nominal value at
ss_cold is 1.545 V, but the 30 samples average 1.552 V with a sigma of
42 mV, so parts at 3 sigma reach about 1.68 V.
