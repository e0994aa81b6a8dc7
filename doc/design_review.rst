Design review
=============

The plan was reviewed before design work began, by reviewers who had only
the specification, the locked rows and the plan. The table keeps each
finding with its failing case, its severity, the fix and the run that
covers it. A second reading of the plan (findings 12 to 15) added four
cases, each checked here by the shortest simulation that shows it. The
first cut as built was then reviewed again with simulations (findings 16
to 21). Where a run does not exist yet, the table says so.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Trim direction reversed. At the wanted point T < 1, so the current
       rises with divider resistance, and shorting a segment for a set bit
       drives every sample to a rail.
     - blocking
     - A set bit opens its switch and inserts its segment. The segments sit
       between the LO and FB taps (see the design failures).
     - trim bench, row trim_monotonic (every step positive) at three
       corners. The calibrate bench covers the search.
   * - 2
     - MN_FB across the upper divider gives no stable point, and stacks its
       VGS on V_TOP beyond the headroom at 2.7 V, ss, -20 C.
     - blocking
     - MN_FB from V_TOP to vss in parallel with the string, its gate on a
       lower tap, with degenerated pair devices (finding 12).
     - loop bench at three corners: two crossings, gain_db, v_wanted.
   * - 3
     - Six bits may not give both the 1% step and the range.
     - blocking as first planned
     - Step, range and window measured at three corners. The largest step
       is 0.574% at tt, 0.567% at slow_cold and 0.559% at fast_hot, so the
       sensitivity moves by only 1% between the extremes. The range is -15.5
       to +15.3% of code 32 at slow_cold and -15.0 to +14.2% at fast_hot.
       Ten mismatch samples calibrate to codes 39 to 52 at slow_cold and 10
       to 24 at fast_hot, so six bits hold both.
     - trim bench at three corners (step_pct, min_step_pct,
       range_low_pct, range_high_pct).
   * - 4
     - Quantisation error one-sided over a full step.
     - serious
     - Half-step segment shorted during calibration, inserted after done.
     - calibrate bench. A run with the untrimmed current moved across two
       codes does not exist yet.
   * - 5
     - Drift budget left out the beta corner moving the calibrated overdrive
       off V_ZTC.
     - serious
     - Pair balance set in the full core. T could not reach 0.3 (finding
       12), so the bench decides.
     - drift bench at three corners.
   * - 6
     - Pair drain follows vdda without a cascode.
     - serious
     - MN_CAS on the pair drain, gate on a stacked NMOS bias fed by a
       mirror copy.
     - line bench at three corners.
   * - 7
     - Calibration can start before vdda and the core are good, and a plain
       shifter reads ready and pad high with vdda absent.
     - serious
     - core_ok needs the kick released and vdda about 1.1 V above V_TOP,
       and the level_down shifter reads low with vdda absent. sar_cal
       returns to reset when core_ok falls.
     - mode_slow_ramp, mode_early_reset and mode_vddd_first rows.
   * - 8
     - Asynchronous rst_n and core_ok let some flops leave reset an edge
       late.
     - serious
     - One synchronising flop each, decisions on edges 2 to 7.
     - main with release mid-period, and the logic_bench row: the logic
       bench releases rst_n at 20 phases over one period (steps of 0.05)
       at code 37 and at ten phases over the 64 codes, each ending in the
       same code after 7 edges.
   * - 9
     - Enabling the pad copy and comparator inside the first decision
       period disturbs the mirror gate.
     - serious
     - Pad and comparator enabled in the reset state, copies switched at
       their cascode gates.
     - main bench. A run probing V_TOP at the first edge and at done at
       slow_cold with 10 samples does not exist yet.
   * - 10
     - A loop bench with the start-up block present hides the lower
       crossing.
     - serious
     - The loop bench sweeps an open copy without the start-up block and
       finds the threshold with the start-up block alone.
     - loop bench (v_lower, v_wanted, v_kick) and rows kick_below_wanted
       and kick_above_lower.
   * - 11
     - A calibrate bench from a supply ramp costs too much CPU time.
     - serious for CI time
     - Calibration transient from the wanted point with no ramp.
     - calibrate bench time, printed in the CI log.
   * - 12
     - MN_FB at its own ZTC density cannot bring T below 1, and T = 0.3
       puts MN_FB in weak inversion, which breaks the drift limit.
     - blocking
     - rppd source resistors on MN_LO and MN_HI, MN_FB gate on a lower tap.
       T is 0.63 to 0.68, and 0.3 is out of reach (design failures).
     - loop bench t_dc and gain_db, drift bench, at three corners.
   * - 13
     - Calibration can start before the core has settled when rst_n is
       released early at slow_cold, and a wrong code is held.
     - serious
     - Decisions wait until synchronised core_ok has been high for a
       while, counted while rst_n is low, so a normal release still takes
       seven cycles. The ten-edge count of the first cut became a
       two-sample shift register (finding 19).
     - mode_early_reset row at tt and slow_cold.
   * - 14
     - A sample that never starts, or rests at the start-up threshold, can
       pass a settling figure defined only against its own final value.
     - serious
     - The startup bench finds the wanted point of the same sample at the
       same code by an operating point, measures settling against it, and
       fails the run if the final current is not within 1% of it or the
       kick still conducts. The loop bench limits the threshold's margin to
       both crossings.
     - startup row at slow_cold with 10 samples, rows kick_below_wanted
       and kick_above_lower.
   * - 15
     - With rst_n high through power-up, sar_cal can wake with done set and
       never calibrate, and initial values in the RTL would hide it.
     - serious
     - rst_n must be low until vddd is valid (README, Ports). The slow-ramp
       deck pulses rst_n low while vdda is still low. sar_cal has no
       initial values, and core_ok falling returns it to reset at any time.
     - mode_slow_ramp row, and the logic_reset row (unknown outputs of
       the logic bench after reset and after a wake with unknown core_ok
       samples).

First cut as built
------------------

These findings come from the landed netlists and benches, simulated on the
schematic. The fixes were then judged with ztc_core extracted from its
layout.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - Trim switch knock. The edge of the 384 um LSB switch took V_TOP from
       1.31 to 0.28 V at fast_hot, below the lower crossing and the
       start-up threshold for about 15 ns, and to 0.86 V at tt. One
       calibrate sample of another draw stopped with 'timestep too small'.
     - serious
     - Both phases of each shifter come from one latch node and drive the
       switch and its dummies through equal 100 kOhm rppd resistors. The
       trim units are 1.45 times longer and the switches 1.45 times
       narrower. The undershoot is still above 5% after five attempts
       (design failures), so the rows stay open. The co-simulation stop
       seen in one sample of a further draw ('time reversal') is removed
       by a 1 ns logic precision.
     - Rows trim_knock (main, three corners) and trim_knock_samples
       (calibrate, 10 samples). Calibrate with two more seeds, recorded in
       the design failures.
   * - 17
     - Loop damping. At fast_hot the return ratio peaked at 0.84 near
       400 kHz, 0.20 from +1, so every knock rang with a period of about
       4 us and the pad moved 2.95 mV in the last 0.5 us before a decision.
     - serious
     - The narrower switches load the FB tap less, which lowers the peak.
       The pad now moves 0.15 to 0.5 mV before a decision, at the bound at
       tt or fast_hot depending on the codes visited. The distance from
       +1 is bounded by 1 - T at DC (0.32 to 0.37), and three attempts to
       lower T failed (design failures), so both rows stay open.
     - Rows loop_damping (loop, three corners) and pad_settling (main,
       three corners).
   * - 18
     - The vdda sense followed V_TOP and the code. At slow_cold core_ok fell
       at 2.672 V at code 63, and on a slow supply ramp core_ok read high
       for 12 us near 1.3 V of vdda while V_TOP was below 0.1 V.
     - serious
     - The trip point is the mirror's VSG plus the gate drop of a long
       NMOS at a 0.2 uA copy, and the sense node is pulled down only with
       core current.
     - Row sense_margin (sense bench, codes 0 and 63, three corners) and
       row mode_slow_start (10 ms ramp, tt).
   * - 19
     - The qualification count cost cycles and had an open wake state.
       With a 100 us supply ramp calibration took 11 cycles at tt and 15 at
       slow_cold, and a count that woke at 11 to 15 waited 15 edges.
     - serious
     - A shift register of the last two synchronised core_ok samples, with
       no reset. The README gives the least time from the end of the supply
       ramp to the release of rst_n.
     - Rows mode_fast_ramp, mode_fast_ramp_done and mode_fast_ramp_cycles
       (100 us ramp, tt and slow_cold). The logic bench wakes two instances
       with core_ok high from the first edge and unknown registers.
   * - 20
     - The startup, loop and trim benches drove the switch gates from ideal
       sources in place of the level shifters, and the startup row depends
       on what the shifters do while vdda ramps.
     - serious
     - These benches feed the switch gates through level_up cells whose
       logic side is driven from vddd through 2 kOhm (a bench subcircuit
       of the nine shifters of the analog top).
     - startup, loop and trim benches.
   * - 21
     - The calibrate bench's operating point converged only by ngspice's
       transient fallback, and the loop bench rejected half of its
       mismatch samples because its open and closed copies draw mismatch
       apart.
     - minor
     - calibrate starts from a 10 us supply ramp and fails a run whose log
       shows the fallback. The loop bench judges the closed copy on its
       own point (current, kick, a return ratio below one at DC) and the
       open copy on its own sweep.
     - calibrate bench, loop bench with mismatch samples.

Review of the extracted design
------------------------------

A further review read the landed netlists, benches and model of the design
with ztc_core drawn and extracted, simulated single cases on the extracted
core at one corner, and read the plan beyond the specification against that
design. That review numbered its findings 18 to 28 in a
sequence of its own, which this table keeps. Findings 21, 25, 26 and 28
belong to the steered output unit, the second range and the drawn leaf
blocks, and are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 18
     - A supply dip after done started a new search on the recovery ramp.
       With vdda from 3.3 to 2.0 V in 1 us, 20 us low and 60 us back, the
       search ended at code 32 (10.19 uA) against 29 (9.98 uA) before the
       dip, +2.1%, with done high.
     - serious
     - After done, the code, done and the enables hold through a fall of
       core_ok. Only a release of rst_n starts a calibration.
     - Rows dip_after_done_code, dip_after_done_done and
       dip_after_done_recovery (mode_dip_after_done, tt and slow_cold).
       Logic bench cases for a fall after done.
   * - 19
     - A dip during calibration restarted the search on the ramp, where
       the pad copy reads about 2.6% low, about six codes high. A fall
       just before the last decision let done be set on a collapsing pad.
     - serious
     - A fall of core_ok after the first decision and before done abandons
       the search, returns the reset code and sets cal_err until the next
       release of rst_n. A low core_ok sample at the edge of the last
       decision, seen at the edge after done, sets cal_err.
     - Rows dip_search_alarm, dip_search_done and dip_search_no_search
       (mode_dip_search, tt). Logic bench cases for falls before the first
       decision, after it, between the third and fourth and before the
       sixth, and at the edge of the last decision.
   * - 20
     - No sign of a failed calibration. An open pad (1 GOhm) ended at code
       0 (8.00 uA) and a shorted pad (10 Ohm) at code 63 (12.39 uA), both
       with done high.
     - serious
     - cal_err is set with done when the held code is 0 or 63, and is
       cleared by rst_n.
     - Rows pad_open_alarm, pad_open_done, pad_short_alarm and
       pad_short_done (tt). Rows alarm_quiet (calibrate, 10 samples at
       three corners) and alarm_quiet_main (main, three corners) show that
       a good pad never raises it. Logic bench cases at codes 0 and 63;
       the cosim bench checks the cal_err bit at code 63.
   * - 22
     - The trim knock is switch channel charge, not loop gain, and its
       figure counted an upward code step as undershoot.
     - serious for the figure, minor for accuracy
     - The figure is the dip below the lower of the settled levels before
       and after each edge. One more recorded attempt at the switch charge
       (design failures, trim knock). The rows stay open as out of reach
       with their records.
     - Tests of the dip measure (an upward step reads 0, a known dip, both
       orders of unequal edges, garbled records fail). Rows trim_knock and
       trim_knock_samples (main, calibrate).
   * - 23
     - The 0.5 damping row is out of reach. With the pair and MN_FB near
       their ZTC points T cannot fall below about 0.58. The real hazard is
       T approaching 1, where the wanted and lower crossings merge.
     - serious for the plan
     - loop_damping carries its three records as out of reach. A new row
       asks 1 - T at DC of at least 0.2.
     - Row loop_margin (loop bench, three corners, 10 mismatch samples).
   * - 24
     - The model row compared the model with the sweep that its
       temperature terms were fitted on, and the model sourced 10 uA with
       vdda at 0 V and into iout at 5 V.
     - serious
     - The fit leaves out the held code's temperature sweep. The model
       gains the output's headroom and carries no current below the
       supply at which core_ok rises.
     - Row model_agreement (model bench, three corners), the planted long
       trim unit still caught by it, and the unit test of the compiled
       model at vdda of 0 V and with iout near vdda.
   * - 27
     - CPU time of the new modes. Range runs of their own and the pad and
       dip decks at three corners would cost about 65 CPU minutes.
     - moderate
     - The pad decks run at tt only, the dip during the search at tt, and
       the dip after done at tt and slow_cold.
     - Wall and CPU time of the clean-clone CI run (README, Getting
       started).

Fourth review: supply steps, the dip before the first decision and the model
------------------------------------------------------------------------------

The fourth review read the landed design with its held code, abandoned
search, cal_err and model fit, simulated single cases on the extracted core
at tt, and tried the project from a fresh clone. It also read the plan of
the new modes. Findings 34 and 35 belong to power-down and code load, and
finding 38 to the output unit, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - vdda falls from 3.3 to 2.7 V in 2 us, ending 0.4 us before the third
       decision, and the search ends at code 23 against 29 with done set
       and cal_err clear. A 100 mV step after done moves iout by 3.4%.
     - wrong current delivered
     - The path is the trim gates, held at vdda by their shifters
       (design failures, fast supply path of the core). A supply slew
       sense abandons a search on a slew above about 20 mV/us, and a 6 pF
       capacitor holds the mirror gate to vdda. The held step still moves
       iout by 2.40%, open in signoff/pending.
     - mode_step_search (tt, slow_cold), rows step_search_error and
       step_search_goal. mode_step_held (tt), row step_held_peak. The
       supply_rejection bench.
   * - 30
     - A fall of core_ok between the release and the first decision is
       not abandoned, and the search runs on the recovery ramp.
     - breaks the alarm's contract
     - A flop set at the first qualified edge after a release arms the
       abandon.
     - mode_dip_release (tt), rows dip_release_alarm, dip_release_done
       and dip_release_no_search. The logic bench's cases of a fall at the
       first qualified edge and before the first decision.
   * - 31
     - The model gives no current below the core_ok supply, where the
       transistors still deliver.
     - misleading model
     - The linear supply term stays over 2.7 to 3.6 V, and a second term
       covers the supply down to the collapse.
     - Row model_supply (model bench, three corners), the error below
       2.7 V printed beside it, and the known answers below 2.7 V in
       tests/test_model_check.py.
   * - 32
     - At the sixth decision both trim[0] and the range alarm take the
       asynchronous cmp_hi.
     - minor
     - The range alarm is decoded from the held code and done.
     - The logic bench's searches ending at 0, 1, 62 and 63, and
       tests/test_sar_cal_fanout.py (cmp_hi reaches the trim flops only).
       mode_pad_open and mode_pad_short.
   * - 33
     - sar_cal has no power-on reset, so a vddd brownout with rst_n high
       can leave a wrong state.
     - minor
     - The README's Ports section states that rst_n is held low while
       vddd is below 1.08 V.
     - None, a stated condition of use.
   * - 36
     - A supply-step detector cannot tell an in-range step from the end of
       a power-up ramp, and decisions on a 33 mV/us ramp ended codes high.
     - wrong current delivered
     - The slew error of the search lies in the trim gate drive (design
       failures). The slew sense acts only through core_ok, so it never
       raises cal_err before the search is armed. On a power-up ramp it
       holds core_ok low for some microseconds after the ramp ends, and the
       least release time of rst_n is 10 us after vdda stops rising.
     - mode_slew_search (tt, slow_cold), rows slew_search_error and
       slew_search_goal. mode_fast_ramp released at the least time (tt,
       slow_cold), row mode_fast_ramp_cycles. mode_early_reset.
   * - 37
     - In a fresh clone `make tt` failed before `make extraction` and `make
       test` before `make model`, there was no model card, and several
       figures were stale.
     - moderate
     - `make tt` draws and extracts the core and `make test` builds the
       model first. Model cards are committed with `make model-cards`, and
       the README names the run of its figures.
     - `make help` then `make tt` in a fresh clone. The clean-clone CI run
       (README, Getting started).
   * - 39
     - At ss MOS, wcs passives, 85 C, 2.7 V core_ok can rise after a
       release 10 us after a 10 us ramp; calibration takes 9 cycles.
     - misleading
     - The 8-cycle promise is bound to the sign-off corners.
     - Crossings startup run, ss_hot_low.
   * - 34
     - Power-down would leave core_ok high.
     - wrong current delivered
     - Not built yet.
     - None yet.
   * - 35
     - A loaded code of 0 or 63 would give no alarm.
     - wrong current delivered
     - Not built yet.
     - None yet.
   * - 38
     - The half step is 0.463 of a step.
     - minor
     - Not built yet, with the output unit.
     - None yet.
