trim_knock and trim_knock_samples, attempt 1
============================================

Change
   The falling output of each level_up waits until its other output passes an NMOS threshold, so the switch and its dummies move closer together.

Run
   main bench at tt, schematic of the core.

Figures
   Undershoot of V_TOP 6.9%, against 5%.

Outcome
   Not kept. The switch still released its charge above its channel threshold before the dummies formed theirs.

The design failures, section Trim knock from the shifter skew, give the
context of every attempt on this row.
