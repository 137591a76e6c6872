==========================================
pair_p input capacitance, attempt 2
==========================================

Change
  The pair_p n-well tied to TAIL in place of VDD, on the schematic, so that
  the body follows the sources and the body effect goes.

Figure
  6 to 27 fF on the schematic (``cin`` bench). The row asks for
  at most 20 fF.

Why it missed
  The worst corner stays over 20 fF before extraction adds its wiring and
  junctions. The well then needs its own port on the cell and a well that
  moves with the input, and at ss_cold the pair turns off sooner near the
  top of the range, which narrows the overlap of both pairs. The change
  was not kept. Design note 1.21.
