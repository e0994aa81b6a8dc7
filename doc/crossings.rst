Corner crossings
================

The sign-off corners pair slow MOS with cold, low supply and high-value
passives, and fast MOS with the opposite. The specification's ranges allow
other combinations, so each block's shortest bench is also run once at
five crossings, outside CI. You start the run with `make crossings`
(scripts/crossings.py). It writes a configuration of its own under
build/crossings/, which includes signoff/mektrimbias.toml and adds the
crossing corners and the block benches, and runs `signoff sim` once for
each bench and crossing on the nominal sample, with ztc_core extracted as
in the sign-off and the other blocks as schematics. vddd is 1.08 V at
every crossing, the weakest drive for level_up.

The table below was run on 2026-12-25 from 11:28 (machine clock), on the
design as committed with this document. 26 of its 35 runs met every row
they hold. The nine others miss only rows that stand open in
signoff/pending at the sign-off corners too: loop_damping in every loop
run, trim_knock in four main runs, and pad_settling at ss_hot_low and
ff_wcs_hot_high.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Crossing
     - Process and conditions
   * - ss_hot_low
     - ss MOS, wcs resistors and capacitors, 85 C, vdda 2.7 V
   * - ff_cold_low
     - ff MOS, bcs resistors and capacitors, -20 C, vdda 2.7 V
   * - ff_hot_low
     - ff MOS, bcs resistors and capacitors, 85 C, vdda 2.7 V
   * - ss_bcs_cold_low
     - ss MOS, bcs resistors and capacitors, -20 C, vdda 2.7 V
   * - ff_wcs_hot_high
     - ff MOS, wcs resistors and capacitors, 85 C, vdda 3.6 V

.. list-table::
   :header-rows: 1
   :widths: 34 13 13 13 13 14

   * - Figure (bench)
     - ss_hot_low
     - ff_cold_low
     - ff_hot_low
     - ss_bcs_cold_low
     - ff_wcs_hot_high
   * - Largest loop gain, dB (loop)
     - -2.44
     - -2.28
     - -2.02
     - -2.34
     - -2.41
   * - Smallest distance from +1 (open) (loop)
     - 0.272
     - 0.263
     - 0.245
     - 0.267
     - 0.271
   * - Start-up threshold above the lower crossing, mV (loop)
     - 190
     - 332
     - 85
     - 416
     - 157
   * - Start-up threshold below the wanted crossing, mV (loop)
     - 499
     - 248
     - 596
     - 222
     - 468
   * - Largest trim step, % (trim)
     - 0.826
     - 0.856
     - 0.818
     - 0.866
     - 0.803
   * - Smallest trim step, % (trim)
     - 0.550
     - 0.592
     - 0.498
     - 0.591
     - 0.529
   * - Current at code 0, uA (trim)
     - 7.50
     - 8.54
     - 8.64
     - 9.48
     - 6.70
   * - Current at code 63, uA (trim)
     - 11.44
     - 13.29
     - 12.94
     - 14.78
     - 10.12
   * - Start-up settling, us (startup)
     - 14.0
     - 13.0
     - 13.6
     - 12.8
     - 15.1
   * - Comparator offset, nominal, mV (comparator)
     - 0.095
     - -0.055
     - 0.024
     - 0.005
     - -0.154
   * - Comparator delay at 1 mV, rising, us (comparator)
     - 0.53
     - 0.46
     - 0.51
     - 0.46
     - 0.57
   * - level_up delay, ns (level_up)
     - 9.1
     - 6.8
     - 6.7
     - 8.1
     - 8.0
   * - level_down delay, ns (level_down)
     - 4.7
     - 4.4
     - 4.1
     - 5.0
     - 4.5
   * - Delivered current, uA (main)
     - 10.00
     - 10.01
     - 9.98
     - 9.97
     - 10.01
   * - Calibrated code (main)
     - 40
     - 20
     - 19
     - 6
     - 61
   * - Calibration cycles (main)
     - 7
     - 7
     - 7
     - 7
     - 7
   * - Supply current, uA (main)
     - 32.4
     - 32.5
     - 32.3
     - 32.4
     - 32.6
   * - Undershoot of V_TOP after a trim edge (open), % (main)
     - 6.4
     - 8.7
     - 6.0
     - 4.6
     - 10.4
   * - Pad change before a decision (open), mV (main)
     - 0.62
     - 0.34
     - 0.48
     - 0.18
     - 1.16

The start-up bench's row is judged here on a row of the crossings' own
(settling within 50 us on the nominal sample), because the locked row is
judged on mismatch samples only.

Mended after earlier runs of this table
---------------------------------------

#. The trim range did not reach 10 uA at ff MOS with wcs passives (code 63
   gave 9.51 uA) and had no margin at ss MOS with bcs passives. The trim
   units are now 1.45 times longer and the window 2 kOhm higher, and the
   two crossings end at codes 61 and 6 (design failures, trim range).
#. The loop bench found its operating point only through the transient
   fallback at the two cold crossings with bcs passives. It now takes
   supply-dependent guesses and up to 1000 Newton iterations.

Still open
----------

#. The pad moves 1.16 mV at ff_wcs_hot_high and 0.62 mV at ss_hot_low in
   the last 0.5 us before a decision, against 0.5 mV (crossing_pad_settling
   in signoff/pending).
#. ff_wcs_hot_high ends at code 61 and ss_bcs_cold_low at code 6, so a
   mismatch sample at those crossings can run out of range. No mismatch
   run was made at the crossings (crossing_trim_margin in signoff/pending).
