loop_damping, attempt 2
=======================

Change
   Source resistors of MN_LO and MN_HI 1.5 times longer, to lower the pair's relative slope and with it T.

Run
   DC harness of the closed copy at tt, schematic of the core.

Figures
   The operating point fell to 5.2 uA at a V_TOP of 1.19 V.

Outcome
   Not kept. A degenerated device's relative slope tends to Vg/(Vg - Vgs), which stays above 4 near the ZTC gate voltage, so degeneration cannot bring T below 0.5 at 2.7 V of headroom.

The design failures, section Loop damping out of reach at this loop gain,
give the context of every attempt on this row.
