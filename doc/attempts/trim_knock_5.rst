trim_knock and trim_knock_samples, attempt 5
============================================

Change
   Trim units 1.45 times longer with switches 1.45 times narrower, for less channel charge at the same share of each segment.

Run
   main bench at tt, slow_cold and fast_hot, schematic of the core; later the same design extracted.

Figures
   Undershoot 6.9, 7.5 and 12.8% on the schematic; 10.0, 4.3 and 8.7% extracted, and 4.2 to 10.9% over the calibrate samples.

Outcome
   Kept until attempt 6, with both rows open.

The design failures, section Trim knock from the shifter skew, give the
context of every attempt on this row.
