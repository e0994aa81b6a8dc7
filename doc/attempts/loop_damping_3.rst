loop_damping, attempt 3
=======================

Change
   MN_FB two and three times wider, at a lower density with a steeper slope.

Run
   DC harness of the closed copy at tt, schematic of the core.

Figures
   The wanted point was lost: the kick held the core at 24.6 uA, or it settled at 2.65 uA.

Outcome
   Not kept. With the pair and MN_FB near their ZTC points T cannot fall below about 0.58.

The design failures, section Loop damping out of reach at this loop gain,
give the context of every attempt on this row.
