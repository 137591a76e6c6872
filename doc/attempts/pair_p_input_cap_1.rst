==========================================
pair_p input capacitance, attempt 1
==========================================

Change
  pair_p drawn as built, 80/0.5 um a side in pfet_01v8_lvt, common centroid,
  with its n-well on VDD.

Figure
  69.5 fF at ff_hot to 84.1 fF at ss_cold, worst level 1.2 V, extracted
  (``cin`` bench of signoff/pair_p.toml). The schematic gives 71 fF at tt.
  The row asks for at most 20 fF.

Why it missed
  With INN following INP, the gate-source capacitance is bootstrapped only
  as far as the tail follows the gates. The well on VDD gives the body
  effect that stops the tail from following fully, so about a quarter of
  the gate capacitance stays, and the gate overlap to the drains, which sit
  at the fixed cascode sources of the summing stage, is not bootstrapped at
  all. Design note 1.21.
