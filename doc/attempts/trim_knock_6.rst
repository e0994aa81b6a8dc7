trim_knock and trim_knock_samples, attempt 6
============================================

Change
   Switches of bits 0 to 3 sized for an equal share of the step error (one width of 26.5 um each, a tenth of the former LSB switch), the units of those bits lengthened so the weights stay binary, and the speed-up capacitor cut from 4 to 2.5 pF to match the lighter FB tap.

Run
   signoff sim signoff/mektrimbias.toml main calibrate, extracted core, dip measured below the lower of the settled levels around each edge.

Figures
   main: 4.97, 1.63 and 4.80% at tt, slow_cold and fast_hot, pad change 0.021, 0.133 and 0.024 mV. calibrate, 10 samples a corner: 2.68 to 5.63%, 1.63 to 2.92% and 2.78 to 6.77%.

Outcome
   Kept. trim_knock and pad_settling are met; trim_knock_samples still misses in 13 of 30 samples, at tt and fast_hot.

The design failures, section Trim knock from the shifter skew, give the
context of every attempt on this row.
