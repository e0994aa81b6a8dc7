loop_damping, attempt 1
=======================

Change
   Speed-up capacitor of 7.4 pF in place of 4 pF.

Run
   loop bench and a DC and AC harness of the closed copy at tt, schematic of the core.

Figures
   The peak of the return ratio fell from 0.80 to 0.70 and the distance from +1 rose from 0.23 to 0.32, which is the DC value 1 - T. The main bench's undershoot rose from 7.2 to 8.0%.

Outcome
   Not kept. The distance cannot exceed 1 - T at DC, so a capacitor cannot reach 0.5.

The design failures, section Loop damping out of reach at this loop gain,
give the context of every attempt on this row.
