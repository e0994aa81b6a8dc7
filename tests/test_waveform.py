# Transient waveform figure tests

import unittest

import numpy as np

from measure import (
    MeasureError,
    NotSettled,
    calibration_cycles,
    code_from_bits,
    highest_while_low,
    last_rise,
    ramp_end,
    rising_crossings,
    settle_time,
    swing_before,
    undershoot_pct,
    time_true,
    window_mean,
)

PERIOD = 5e-6
EDGE = 10e-9
VDDD = 1.2


def clock(t, first_edge):
    # trapezoid clock with 10 ns edges, rising at first_edge + k * PERIOD
    phase = np.mod(t - first_edge + EDGE / 2, PERIOD)
    rising = np.clip(phase / EDGE, 0, 1)
    falling = np.clip((phase - PERIOD / 2) / EDGE, 0, 1)
    return VDDD * (rising - falling) * (t >= first_edge - EDGE / 2)


def step(t, at, edge=EDGE):
    return VDDD * np.clip((t - at) / edge + 0.5, 0, 1)


class WindowMean(unittest.TestCase):
    def test_ramp(self):
        t = np.linspace(0, 10, 11)
        self.assertAlmostEqual(window_mean(t, 3 * t, 2.0, 6.0), 12.0, places=12)

    def test_edges_between_samples(self):
        t = np.linspace(0, 10, 11)
        self.assertAlmostEqual(window_mean(t, t, 2.5, 7.5), 5.0, places=12)

    def test_uneven_samples_are_time_weighted(self):
        # dense samples on the low half must not pull the mean down
        t = np.concatenate((np.linspace(0, 1, 1001), [2.0]))
        self.assertAlmostEqual(window_mean(t, t, 0.0, 2.0), 1.0, places=12)

    def test_sine_over_whole_periods(self):
        t = np.linspace(0, 3e-6, 3001)
        y = 10e-6 + 2e-6 * np.sin(2 * np.pi * 1e6 * t)
        self.assertAlmostEqual(window_mean(t, y, 1e-6, 3e-6) / 10e-6, 1.0, places=6)

    def test_bad_windows(self):
        t = np.linspace(0, 10, 11)
        cases = {
            "not after its start": (t, t, 6.0, 2.0),
            "leaves the record": (t, t, -1.0, 5.0),
            "holds 1 samples": (t, t, 4.5, 5.5),
            "runs backwards": (t[::-1], t, 2.0, 6.0),
            "lengths differ": (t, t[:-1], 2.0, 6.0),
            "NaN": (t, np.where(t > 4, np.nan, t), 2.0, 6.0),
            "t_from is not a number": (t, t, "start", 6.0),
        }
        for pattern, (times, values, start, end) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    window_mean(times, values, start, end)


class SettleTime(unittest.TestCase):
    tau = 2e-6
    t = np.linspace(0, 40e-6, 40001)

    def test_rising_exponential(self):
        y = 10e-6 * (1 - np.exp(-self.t / self.tau))
        expected = self.tau * np.log(100)
        self.assertAlmostEqual(settle_time(self.t, y, 10e-6) / expected, 1.0, places=4)

    def test_falling_onto_reference(self):
        y = 10e-6 * (1 + 0.5 * np.exp(-self.t / self.tau))
        expected = self.tau * np.log(50)
        self.assertAlmostEqual(settle_time(self.t, y, 10e-6) / expected, 1.0, places=4)

    def test_tolerance_scales(self):
        y = 10e-6 * (1 - np.exp(-self.t / self.tau))
        expected = self.tau * np.log(1000)
        self.assertAlmostEqual(settle_time(self.t, y, 10e-6, tol=0.001) / expected, 1.0, places=4)

    def test_last_excursion_in_both_orders(self):
        # a large and a small glitch, the result follows the later one
        base = np.full(self.t.shape, 10e-6)
        for early, late in ((0.2, 0.03), (0.03, 0.2)):
            with self.subTest(early=early, late=late):
                y = base.copy()
                y[(self.t > 5e-6) & (self.t < 6e-6)] *= 1 + early
                y[(self.t > 20e-6) & (self.t < 21e-6)] *= 1 - late
                self.assertAlmostEqual(settle_time(self.t, y, 10e-6) * 1e6, 21.0, places=2)

    def test_only_from_start_time(self):
        y = np.full(self.t.shape, 10e-6)
        y[self.t < 3e-6] = 0.0
        self.assertEqual(settle_time(self.t, y, 10e-6, t_start=5e-6), 5e-6)
        self.assertAlmostEqual(settle_time(self.t, y, 10e-6) * 1e6, 3.0, places=2)

    def test_ends_outside_band(self):
        y = 10e-6 * (1 - np.exp(-self.t / self.tau))
        with self.assertRaises(NotSettled) as caught:
            settle_time(self.t, y, 11e-6)
        self.assertIn("outside", str(caught.exception))
        self.assertAlmostEqual(caught.exception.reference, 11e-6)

    def test_bad_arguments(self):
        y = np.ones_like(self.t)
        cases = {
            "tol must be positive": dict(reference=1.0, tol=0.0),
            "reference is zero": dict(reference=0.0),
            "after the end": dict(reference=1.0, t_start=1.0),
            "reference is not a number": dict(reference=None),
        }
        for pattern, keywords in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    settle_time(self.t, y, **keywords)


class RampEnd(unittest.TestCase):
    def test_end_of_a_ramp(self):
        t = np.linspace(0, 20e-6, 2001)
        v = np.minimum(t / 10e-6, 1.0) * 3.3
        self.assertAlmostEqual(ramp_end(t, v) * 1e6, 10.0, delta=0.002)

    def test_after_a_dip(self):
        t = [0.0, 10.0, 20.0, 21.0, 30.0, 40.0]
        v = [0.0, 3.3, 3.3, 2.0, 3.3, 3.3]
        self.assertAlmostEqual(ramp_end(t, v), 30.0 - 9.0 * 3.3e-4 / 1.3, places=6)


class LastRise(unittest.TestCase):
    def test_last_of_several_rises(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
        y = [0.0, 1.0, 0.0, 0.0, 1.0, 1.0]
        self.assertAlmostEqual(last_rise(t, y, 0.5), 3.5)

    def test_ends_low(self):
        with self.assertRaisesRegex(MeasureError, "below the threshold"):
            last_rise([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5)

    def test_high_throughout(self):
        with self.assertRaisesRegex(MeasureError, "never rises"):
            last_rise([0.0, 1.0], [1.0, 1.0], 0.5)


class RisingCrossings(unittest.TestCase):
    def test_sine_rises_only(self):
        t = np.linspace(0, 3e-6, 30001)
        y = np.sin(2 * np.pi * 1e6 * t)
        crossings = rising_crossings(t, y, 0.5)
        expected = (np.arcsin(0.5) / (2 * np.pi) + np.arange(3)) * 1e-6
        np.testing.assert_allclose(crossings, expected, atol=1e-11)

    def test_interpolated_between_samples(self):
        crossings = rising_crossings([0.0, 1.0, 2.0], [0.0, 0.0, 2.0], 0.5)
        np.testing.assert_allclose(crossings, [1.25])

    def test_none_for_a_falling_signal(self):
        self.assertEqual(rising_crossings([0.0, 1.0], [1.0, 0.0], 0.5).size, 0)


class CalibrationCycles(unittest.TestCase):
    t = np.linspace(0, 60e-6, 600001)

    def waveforms(self, done_at):
        clk = clock(self.t, 5e-6)
        rst_n = step(self.t, 13.75e-6)
        done = step(self.t, done_at, edge=0.2e-9)
        return clk, rst_n, done

    def test_seven_edges(self):
        # release between edges, done just after the seventh rising edge at 45 us
        clk, rst_n, done = self.waveforms(45e-6 + 3e-9)
        self.assertEqual(calibration_cycles(self.t, clk, rst_n, done, VDDD / 2), 7)

    def test_done_just_ahead_of_its_edge(self):
        clk, rst_n, done = self.waveforms(45e-6 - 0.5e-9)
        self.assertEqual(calibration_cycles(self.t, clk, rst_n, done, VDDD / 2), 7)
        self.assertEqual(calibration_cycles(self.t, clk, rst_n, done, VDDD / 2, slack=0.0), 6)

    def test_later_done_counts_more(self):
        clk, rst_n, done = self.waveforms(50e-6 + 3e-9)
        self.assertEqual(calibration_cycles(self.t, clk, rst_n, done, VDDD / 2), 8)

    def test_falling_clock_edges_not_counted(self):
        # the falling edges of clk lie at 17.5 to 42.5 us, six of them
        clk, rst_n, done = self.waveforms(45e-6 + 3e-9)
        inverted = VDDD - clk
        self.assertEqual(calibration_cycles(self.t, inverted, rst_n, done, VDDD / 2), 6)

    def test_missing_events(self):
        clk, rst_n, done = self.waveforms(45e-6 + 3e-9)
        low = np.zeros_like(self.t)
        cases = {
            "rst_n never rises": (clk, low, done),
            "done never rises": (clk, rst_n, low),
            "before rst_n": (clk, step(self.t, 50e-6), done),
            "lengths differ": (clk[:-1], rst_n, done),
        }
        for pattern, (clock_wave, reset_wave, done_wave) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    calibration_cycles(self.t, clock_wave, reset_wave, done_wave, VDDD / 2)

    def test_negative_slack(self):
        clk, rst_n, done = self.waveforms(45e-6 + 3e-9)
        with self.assertRaisesRegex(MeasureError, "slack must not be negative"):
            calibration_cycles(self.t, clk, rst_n, done, VDDD / 2, slack=-1e-9)


class CodeFromBits(unittest.TestCase):
    def test_msb_first(self):
        self.assertEqual(code_from_bits([1.2, 0, 0, 0, 0, 0], 0.6), 32)
        self.assertEqual(code_from_bits([0, 0, 0, 0, 0, 1.2], 0.6), 1)
        self.assertEqual(code_from_bits([1.1, 0.1, 1.19, 0.0, 1.2, 1.2], 0.6), 0b101011)

    def test_level_on_threshold(self):
        with self.assertRaisesRegex(MeasureError, "exactly on the threshold"):
            code_from_bits([1.2, 0.6, 0.0], 0.6)

    def test_garbled_level(self):
        with self.assertRaisesRegex(MeasureError, "not numeric"):
            code_from_bits([1.2, "high", 0.0], 0.6)


class HighestWhileLow(unittest.TestCase):
    # supply from 3.0 V down to 2.0 V and back over 2 ms, 0.5 us samples
    t = np.linspace(0, 2e-3, 4001)
    supply = 3.0 - np.minimum(t, 2e-3 - t) * 1e3

    def flag(self, trip_down, trip_up):
        # a flag that falls below trip_down on the way down and rises above trip_up on the way up
        falling = self.t <= 1e-3
        high = np.where(falling, self.supply > trip_down, self.supply > trip_up)
        return VDDD * high

    def test_trip_points(self):
        self.assertAlmostEqual(highest_while_low(self.t, self.supply, self.flag(2.5, 2.5), VDDD / 2), 2.5, places=3)
        self.assertAlmostEqual(highest_while_low(self.t, self.supply, self.flag(2.2, 2.2), VDDD / 2), 2.2, places=3)

    def test_worse_direction_in_both_orders(self):
        for down, up in ((2.40, 2.45), (2.45, 2.40)):
            with self.subTest(down=down, up=up):
                self.assertAlmostEqual(highest_while_low(self.t, self.supply, self.flag(down, up), VDDD / 2),
                                       2.45, places=3)

    def test_edge_between_samples(self):
        # the flag crosses 0.6 four tenths of the way from the second to the third sample
        value = highest_while_low([0.0, 1.0, 2.0, 3.0], [3.0, 2.9, 2.6, 2.5], [1.2, 1.0, 0.0, 0.0], 0.6)
        self.assertAlmostEqual(value, 2.78, places=12)

    def test_only_from_start_time(self):
        # the flag starts low at power-up, which t_from leaves out
        flag = self.flag(2.5, 2.5)
        flag[self.t < 50e-6] = 0.0
        self.assertAlmostEqual(highest_while_low(self.t, self.supply, flag, VDDD / 2), 3.0, places=3)
        self.assertAlmostEqual(highest_while_low(self.t, self.supply, flag, VDDD / 2, t_from=100e-6), 2.5, places=3)

    def test_low_at_the_start_is_judged(self):
        flag = self.flag(2.5, 2.5)
        flag[self.t < 200e-6] = 0.0
        self.assertAlmostEqual(highest_while_low(self.t, self.supply, flag, VDDD / 2, t_from=100e-6), 2.9, places=3)

    def test_bad_inputs(self):
        flag = self.flag(2.5, 2.5)
        cases = {
            "never reads below": (self.supply, np.full(self.t.shape, VDDD), None),
            "lengths differ": (self.supply[:-1], flag, None),
            "NaN": (np.where(self.t > 1e-3, np.nan, self.supply), flag, None),
            "outside the record": (self.supply, flag, 3e-3),
            "not numeric": (self.supply, ["high"] * self.t.size, None),
        }
        for pattern, (level, flag_wave, start) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    highest_while_low(self.t, level, flag_wave, VDDD / 2, t_from=start)


class TimeTrue(unittest.TestCase):
    def test_known_duration(self):
        t = np.linspace(0, 10e-6, 10001)
        condition = (t > 2e-6) & (t < 5e-6)
        self.assertAlmostEqual(time_true(t, condition) * 1e6, 3.0, places=2)

    def test_two_stretches_add(self):
        t = np.linspace(0, 10e-6, 10001)
        condition = ((t > 1e-6) & (t < 2e-6)) | ((t > 6e-6) & (t < 9e-6))
        self.assertAlmostEqual(time_true(t, condition) * 1e6, 4.0, places=2)

    def test_uneven_samples(self):
        self.assertAlmostEqual(time_true([0.0, 1.0, 3.0, 4.0], np.array([False, True, True, False])), 3.0)

    def test_never_true(self):
        t = np.linspace(0, 1.0, 11)
        self.assertEqual(time_true(t, np.zeros(t.shape, dtype=bool)), 0.0)

    def test_bad_inputs(self):
        t = np.linspace(0, 1.0, 11)
        cases = {
            "booleans": (t, t * 1.0),
            "lengths differ": (t, np.ones(10, dtype=bool)),
            "runs backwards": (t[::-1], np.ones(11, dtype=bool)),
        }
        for pattern, (times, condition) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    time_true(times, condition)



class Undershoot(unittest.TestCase):
    t = np.linspace(0, 10e-6, 10001)

    def trace(self, edges, steps, dips, level=1.4):
        # each edge steps the level and adds a dip that recovers with 0.2 us
        y = np.full_like(self.t, level)
        for edge, step_size, depth in zip(edges, steps, dips):
            after = self.t >= edge
            y[after] += step_size
            y[after] -= depth * np.exp(-(self.t[after] - edge) / 0.2e-6)
        return y

    def test_step_up_without_dip(self):
        y = self.trace([2e-6], [0.1], [0.0])
        self.assertEqual(undershoot_pct(self.t, y, [2e-6], [5e-6]), 0.0)

    def test_step_down_without_dip(self):
        y = self.trace([2e-6], [-0.1], [0.0])
        self.assertEqual(undershoot_pct(self.t, y, [2e-6], [5e-6]), 0.0)

    def test_slow_step_up_reads_zero(self):
        # a step up that is still rising when the window opens is no dip
        y = 1.4 + 0.1 * (1 - np.exp(-np.clip(self.t - 2e-6, 0, None) / 0.5e-6))
        self.assertEqual(undershoot_pct(self.t, y, [2e-6], [8e-6]), 0.0)

    def test_known_dip(self):
        y = self.trace([1e-6], [0.0], [0.14])
        self.assertAlmostEqual(undershoot_pct(self.t, y, [1e-6], [5e-6]), 10.0, places=3)

    def test_dip_below_the_lower_level(self):
        # up 0.1 V with a 0.25 V knock, judged from 1.4 V, the level before
        y = self.trace([2e-6], [0.1], [0.25])
        expected = (1.4 - (1.5 - 0.25)) / 1.4 * 100
        self.assertAlmostEqual(undershoot_pct(self.t, y, [2e-6], [5e-6]), expected, places=3)

    def test_dip_after_a_step_down(self):
        # down 0.1 V with a 0.2 V knock, judged from 1.3 V, the level after
        y = self.trace([2e-6], [-0.1], [0.2])
        expected = 0.2 / 1.3 * 100
        self.assertAlmostEqual(undershoot_pct(self.t, y, [2e-6], [5e-6]), expected, places=3)

    def test_worst_in_both_orders(self):
        edges = [1e-6, 5e-6]
        ends = [5e-6, 9.9e-6]
        for dips in ((0.07, 0.21), (0.21, 0.07)):
            with self.subTest(dips=dips):
                y = self.trace(edges, [0.0, 0.0], dips)
                self.assertAlmostEqual(undershoot_pct(self.t, y, edges, ends), 15.0, places=2)

    def test_unequal_steps_in_both_orders(self):
        # a small dip on a step up and a large one on a step down, then swapped
        edges = [1e-6, 5e-6]
        ends = [5e-6, 9.9e-6]
        cases = {
            "small first": (self.trace(edges, [0.1, -0.1], [0.12, 0.2]), [0.02 / 1.4, 0.2 / 1.4]),
            "large first": (self.trace(edges, [-0.1, 0.1], [0.2, 0.12]), [0.2 / 1.3, 0.02 / 1.3]),
        }
        for name, (y, dips) in cases.items():
            with self.subTest(case=name):
                for index, dip in enumerate(dips):
                    single = undershoot_pct(self.t, y, edges[index:index + 1], ends[index:index + 1])
                    self.assertAlmostEqual(single, dip * 100, places=3)
                self.assertAlmostEqual(undershoot_pct(self.t, y, edges, ends), max(dips) * 100, places=3)

    def test_overshoot_is_not_a_dip(self):
        y = self.trace([1e-6], [0.0], [-0.2])
        self.assertEqual(undershoot_pct(self.t, y, [1e-6], [5e-6]), 0.0)

    def test_bad_records(self):
        y = self.trace([1e-6], [0.0], [0.1])
        coarse = np.linspace(0, 10e-6, 6)
        cases = {
            "needs at least 1": (self.t, y, [], []),
            "not after its start": (self.t, y, [5e-6], [1e-6]),
            "leaves the record": (self.t, y, [1e-6], [12e-6]),
            "no settled level before": (self.t, y, [0.01e-6], [5e-6]),
            "lengths differ": (self.t, y, [1e-6, 2e-6], [5e-6]),
            "shorter than the settling": (self.t, y, [1e-6], [1.01e-6]),
            "holds 0 samples": (coarse, np.full(6, 1.4), [2.2e-6], [3.8e-6]),
            "NaN": (self.t, np.where(self.t > 3e-6, np.nan, y), [1e-6], [5e-6]),
            "needs at least 2": (self.t[:1], y[:1], [1e-6], [5e-6]),
            "vector lengths differ": (self.t, y[:-1], [1e-6], [5e-6]),
            "not numeric": (self.t, ["high"] * self.t.size, [1e-6], [5e-6]),
        }
        for pattern, (times, values, starts, ends) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    undershoot_pct(times, values, starts, ends)

    def test_negative_level_fails(self):
        with self.assertRaisesRegex(MeasureError, "no relative size"):
            undershoot_pct(self.t, -np.ones_like(self.t), [1e-6], [5e-6])

    def test_settling_offset_must_be_positive(self):
        y = self.trace([1e-6], [0.0], [0.1])
        with self.assertRaisesRegex(MeasureError, "before must be positive"):
            undershoot_pct(self.t, y, [1e-6], [5e-6], before=0.0)


class SwingBefore(unittest.TestCase):
    t = np.linspace(0, 20e-6, 20001)

    def test_settling_tail(self):
        # 3 mV tail decaying with 1 us: over the 0.5 us before 5 us it moves 3 mV * (e^-3.5 - e^-4)
        y = 1.0 - 3e-3 * np.exp(-(self.t - 1e-6) / 1e-6) * (self.t >= 1e-6)
        expected = 3e-3 * (np.exp(-3.5) - np.exp(-4.0))
        self.assertAlmostEqual(swing_before(self.t, y, [5e-6], 0.5e-6) / expected, 1.0, places=3)

    def test_worst_in_both_orders(self):
        ramp = np.interp(self.t, [0, 4.5e-6, 5e-6, 9.5e-6, 10e-6], [0, 0, 2e-3, 2e-3, 2.5e-3])
        flipped = np.interp(self.t, [0, 4.5e-6, 5e-6, 9.5e-6, 10e-6], [0, 0, 0.5e-3, 0.5e-3, 2.5e-3])
        for y in (ramp, flipped):
            with self.subTest():
                self.assertAlmostEqual(swing_before(self.t, y, [5e-6, 10e-6], 0.5e-6), 2e-3, places=9)

    def test_bad_inputs(self):
        y = np.zeros_like(self.t)
        with self.assertRaisesRegex(MeasureError, "span must be positive"):
            swing_before(self.t, y, [5e-6], 0.0)
        with self.assertRaisesRegex(MeasureError, "leaves the record"):
            swing_before(self.t, y, [0.2e-6], 0.5e-6)


if __name__ == "__main__":
    unittest.main()
