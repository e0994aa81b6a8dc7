trim_knock and trim_knock_samples, attempt 3
============================================

Change
   5 pF from V_TOP to vss to absorb the switch charge.

Run
   main bench at tt, schematic of the core.

Figures
   Undershoot 2.5%, but the pad moved 2.9 mV in the last 0.5 us before a decision, against 0.5 mV.

Outcome
   Not kept. The capacitor slows the closed loop by 1/(1 - T), so the pad no longer settles between decisions.

The design failures, section Trim knock from the shifter skew, give the
context of every attempt on this row.
