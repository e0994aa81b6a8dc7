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

The table below was run on 2026-12-26 from 02:24 (machine clock), on a
clean clone of commit a9f23e2, the design with the mirror gate hold
capacitor and the supply slew sense. Two changes came after this run.
The hold of the slew sense was changed (design failures, slew sense hold),
which moves the time at which core_ok rises after power-up. The main
run releases rst_n 52.5 us after its 10 us ramp, so core_ok still rises
long before the release: at ss_hot_low it rises 9.86 us after the ramp,
and the main run there gives code 40 in 7 cycles, as in the table (both
on the nominal sample, ``python3 scripts/crossings.py --bench startup
--bench main --corner ss_hot_low`` at commit b29d4d5; the other crossings
were not rerun). A release at the least time, 10 us after a 10 us ramp,
has no such margin at ss_hot_low: core_ok rises only 0.14 us before it on
the nominal sample, so on a part where it rises after the release,
calibration takes one cycle more (README, Ports). The main runs also had
the trim drivers on a filtered supply after done, which was taken out (design
failures, trim drivers on a filtered supply), so their figures were not
made on today's whole circuit. The other benches drive the trim switches
from vdda, as the design does now. 29 of its
35 runs met every row they hold. The six others miss loop_damping in every
loop run, which is out of reach at the sign-off corners too, and trim_knock
in the main run at ff_wcs_hot_high (5.43%), the dip whose mismatch samples
reach 6.75% at fast_hot in the CI run of commit 8a66d3d
(trim_knock_samples, out of reach).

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
     - -3.34
     - -3.44
     - -3.16
     - -3.47
     - -3.37
   * - Smallest distance from +1 (out of reach) (loop)
     - 0.325
     - 0.351
     - 0.322
     - 0.353
     - 0.329
   * - Start-up threshold above the lower crossing, mV (loop)
     - 190
     - 332
     - 85
     - 417
     - 158
   * - Start-up threshold below the wanted crossing, mV (loop)
     - 501
     - 249
     - 597
     - 224
     - 468
   * - Largest trim step, % (trim)
     - 0.933
     - 0.852
     - 0.878
     - 0.956
     - 0.819
   * - Smallest trim step, % (trim)
     - 0.494
     - 0.577
     - 0.462
     - 0.534
     - 0.532
   * - Current at code 0, uA (trim)
     - 7.51
     - 8.54
     - 8.65
     - 9.49
     - 6.70
   * - Current at code 63, uA (trim)
     - 11.44
     - 13.29
     - 12.94
     - 14.78
     - 10.12
   * - Start-up settling, us (startup)
     - 12.5
     - 11.5
     - 11.7
     - 11.4
     - 12.8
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
     - 10.01
     - 10.01
     - 9.98
     - 9.98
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
     - 32.8
     - 33.0
     - 32.7
     - 32.8
     - 33.0
   * - Dip of V_TOP after a trim edge, % (main)
     - 2.7
     - 4.2
     - 3.5
     - 2.9
     - 5.4
   * - Pad change before a decision, mV (main)
     - 0.38
     - 0.01
     - 0.02
     - 0.02
     - 0.31

The start-up bench's row is judged here on a row of the crossings' own
(settling within 50 us on the nominal sample), because the locked row is
judged on mismatch samples only.

Mended after earlier runs of this table
---------------------------------------

#. The pad moved 1.16 mV at ff_wcs_hot_high and 0.62 mV at ss_hot_low in
   the last 0.5 us before a decision, against 0.5 mV, in the run of
   2026-12-25 on the design before the trim switches were sized for an
   equal share of the step error and before the mirror gate hold
   capacitor. It now moves 0.31 and 0.38 mV.
#. The trim range did not reach 10 uA at ff MOS with wcs passives (code 63
   gave 9.51 uA) and had no margin at ss MOS with bcs passives. The trim
   units are now 1.45 times longer and the window 2 kOhm higher, and the
   two crossings end at codes 61 and 6 (design failures, trim range).
#. The loop bench found its operating point only through the transient
   fallback at the two cold crossings with bcs passives. It now takes
   supply-dependent guesses and up to 1000 Newton iterations.

Still open
----------

#. On the nominal sample ff_wcs_hot_high ends at code 61 and
   ss_bcs_cold_low at code 6. Mismatch samples at both crossings were
   seen to end the search at an end code with cal_err set, at code 63 at
   ff_wcs_hot_high, where some of them deliver less than the 9.7 uA
   limit, and at code 0 at ss_bcs_cold_low. The crossed passives lie outside the
   specification's corners (crossing_trim_margin in signoff/pending).
