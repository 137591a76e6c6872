==========================================
pair_p input capacitance, attempt 3
==========================================

Change
  The pair_p fingers cut to half and to a quarter of their width, in a copy
  of the tree, with the well on VDD.

Figure
  39.8 fF at half width and 20.3 fF at a quarter, both at 1.2 V and
  ss_cold, schematic (``signoff sim signoff/pair_p.toml cin --corner
  ss_cold --schematic``). The row asks for at most 20 fF.

Why it missed
  Even the quarter width misses before extraction adds its share, because
  the gate overlap to the fixed drains is not bootstrapped at any width. A
  quarter of the area doubles the pair's offset sigma, which already sets
  the 3-sigma offset near 0.1 V. The pair stays at 80/0.5 um a side.
  Design note 1.24.
