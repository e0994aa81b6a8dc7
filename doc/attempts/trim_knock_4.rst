trim_knock and trim_knock_samples, attempt 4
============================================

Change
   Gate driver resistors of 150, 250 and 500 kOhm in place of 100 kOhm, for slower edges.

Run
   main bench at fast_hot (150 kOhm) and tt (250 and 500 kOhm), schematic of the core.

Figures
   Undershoot 11.4% (150 kOhm), 5.0% (250 kOhm) and 4.6% (500 kOhm). The pad moved 5.1 and 16.7 mV before the last decision at the two slower edges.

Outcome
   Not kept. Slower edges leave the pad unsettled at the decisions.

The design failures, section Trim knock from the shifter skew, give the
context of every attempt on this row.
