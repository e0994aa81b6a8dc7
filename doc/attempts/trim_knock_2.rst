trim_knock and trim_knock_samples, attempt 2
============================================

Change
   As attempt 1, with a sense inverter that trips near 2 V, the channel threshold of the switch gates.

Run
   main bench at tt, schematic of the core.

Figures
   The dummies took their charge first. V_TOP rose by 7% and then dipped by 10% as the loop rang.

Outcome
   Not kept. The order of the charges was reversed, not cancelled.

The design failures, section Trim knock from the shifter skew, give the
context of every attempt on this row.
