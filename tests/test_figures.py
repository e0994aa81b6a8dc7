# Drift, line and trim figure tests

import csv
import unittest
from pathlib import Path

import numpy as np

from measure import (
    MeasureError,
    box_tc_ppm,
    deviation_pct,
    line_sensitivity_pct_per_v,
    trim_steps,
)

FIXTURES = Path(__file__).resolve().parent / "fixtures"
TEMPS = np.array([-20.0, -5.0, 10.0, 27.0, 40.0, 55.0, 70.0, 85.0])


def read_table5():
    with open(FIXTURES / "ztc_table5.csv", newline="") as handle:
        rows = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(rows))
    return {key: np.array([float(row[key]) for row in table]) for key in table[0]}


class Table5(unittest.TestCase):
    """Output current of the seed paper's cascoded circuit against 27 C.

    Table 5 of "Operation and Stability Analysis of Temperature-Insensitive
    MOS Reference Current Source Circuit", section 5.
    """

    @classmethod
    def setUpClass(cls):
        cls.table = read_table5()

    def test_box_method(self):
        # spread 1.23080 - 1.21908 uA over 1.21908 uA and 110 C
        tc = box_tc_ppm(self.table["temp_c"], self.table["current_ua"])
        self.assertAlmostEqual(tc, 87.398, places=2)

    def test_error_column(self):
        # the paper gives the magnitude to three decimals, every point lies above 27 C's
        deviation = deviation_pct(self.table["temp_c"], self.table["current_ua"])
        np.testing.assert_allclose(deviation, self.table["error_pct"], atol=6e-4)
        self.assertTrue(np.all(deviation >= 0))

    def test_order_of_rows(self):
        reverse = slice(None, None, -1)
        tc = box_tc_ppm(self.table["temp_c"][reverse], self.table["current_ua"][reverse])
        self.assertAlmostEqual(tc, 87.398, places=2)


class BoxMethod(unittest.TestCase):
    def test_linear_drift(self):
        current = 10.0 * (1 + 100e-6 * (TEMPS - 27.0))
        self.assertAlmostEqual(box_tc_ppm(TEMPS, current), 100.0, places=9)

    def test_falling_drift_is_positive(self):
        current = 10.0 * (1 - 250e-6 * (TEMPS - 27.0))
        self.assertAlmostEqual(box_tc_ppm(TEMPS, current), 250.0, places=9)

    def test_referred_to_nominal_not_mean(self):
        # parabola with its minimum at 27 C, spread 2 over 105 C, 27 C value 8
        current = 8.0 + 2.0 * ((TEMPS - 27.0) / 58.0) ** 2
        expected = (current.max() - current.min()) / 8.0 / 105.0 * 1e6
        self.assertAlmostEqual(box_tc_ppm(TEMPS, current), expected, places=9)

    def test_nominal_between_samples(self):
        temps = [-20.0, 0.0, 40.0, 85.0]
        current = [9.0, 10.0, 12.0, 11.0]
        nominal = 10.0 + 2.0 * 27.0 / 40.0
        expected = 3.0 / nominal / 105.0 * 1e6
        self.assertAlmostEqual(box_tc_ppm(temps, current), expected, places=9)

    def test_other_nominal(self):
        current = [9.0, 10.0, 12.0, 11.0]
        expected = 3.0 / 12.0 / 105.0 * 1e6
        self.assertAlmostEqual(box_tc_ppm([-20, 0, 40, 85], current, t_nominal=40), expected)

    def test_extremes_in_both_orders(self):
        high_first = [10.0, 10.4, 10.1, 9.9, 10.0]
        low_first = [10.0, 9.9, 10.1, 10.4, 10.0]
        temps = [-20.0, 10.0, 27.0, 55.0, 85.0]
        for values in (high_first, low_first):
            with self.subTest(values=values):
                expected = 0.5 / 10.1 / 105.0 * 1e6
                self.assertAlmostEqual(box_tc_ppm(temps, values), expected, places=9)

    def test_shuffled_points(self):
        order = np.array([5, 2, 7, 0, 3, 6, 1, 4])
        current = 10.0 * (1 + 100e-6 * (TEMPS - 27.0))
        self.assertAlmostEqual(box_tc_ppm(TEMPS[order], current[order]), 100.0, places=9)

    def test_bad_inputs(self):
        cases = {
            "at least 3": ([-20.0, 85.0], [1.0, 1.0]),
            "outside the sweep": ([30.0, 50.0, 85.0], [1.0, 1.1, 1.2]),
            "repeated point": ([-20.0, 27.0, 27.0, 85.0], [1.0, 1.0, 1.1, 1.2]),
            "NaN": ([-20.0, 27.0, 85.0], [1.0, float("nan"), 1.2]),
            "lengths differ": ([-20.0, 0.0, 27.0, 85.0], [1.0, 1.1, 1.2]),
            "not numeric": ([-20.0, 27.0, 85.0], ["1.0", "garbled", "1.2"]),
            "none may be zero": ([-20.0, 27.0, 85.0], [1.0, 0.0, 1.2]),
            "one sign": ([-20.0, 27.0, 85.0], [-1.0, 1.0, 1.2]),
            "one-dimensional": ([[-20.0, 27.0, 85.0]], [[1.0, 1.1, 1.2]]),
        }
        for pattern, (temps, values) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    box_tc_ppm(temps, values)

    def test_nominal_not_a_number(self):
        with self.assertRaisesRegex(MeasureError, "t_nominal is not a number"):
            box_tc_ppm([-20, 27, 85], [1, 1, 1], t_nominal="room")


class Deviation(unittest.TestCase):
    def test_sign_and_order(self):
        temps = [85.0, -20.0, 27.0]
        deviation = deviation_pct(temps, [10.2, 9.9, 10.0])
        np.testing.assert_allclose(deviation, [2.0, -1.0, 0.0], atol=1e-12)

    def test_missing_nominal(self):
        with self.assertRaisesRegex(MeasureError, "outside the sweep"):
            deviation_pct([40.0, 85.0], [1.0, 1.1])


class LineSensitivity(unittest.TestCase):
    volts = np.linspace(2.7, 3.6, 10)

    def test_linear_line(self):
        current = 10.0 * (1 + 0.005 * (self.volts - 3.15))
        self.assertAlmostEqual(line_sensitivity_pct_per_v(self.volts, current), 0.5, places=9)

    def test_falling_line_is_positive(self):
        current = 10.0 * (1 - 0.02 * (self.volts - 3.15))
        self.assertAlmostEqual(line_sensitivity_pct_per_v(self.volts, current), 2.0, places=9)

    def test_referred_to_middle_supply(self):
        # middle of 2.7 and 3.6 V is 3.15 V, halfway between the 3.1 and 3.2 V samples
        volts = [2.7, 3.1, 3.2, 3.6]
        current = [10.0, 10.2, 10.4, 10.9]
        expected = 0.9 / 10.3 / 0.9 * 100.0
        self.assertAlmostEqual(line_sensitivity_pct_per_v(volts, current), expected, places=9)

    def test_extremes_in_both_orders(self):
        volts = [2.7, 3.0, 3.15, 3.3, 3.6]
        for values in ([10.0, 10.3, 10.0, 9.95, 10.0], [10.0, 9.95, 10.0, 10.3, 10.0]):
            with self.subTest(values=values):
                expected = 0.35 / 10.0 / 0.9 * 100.0
                self.assertAlmostEqual(line_sensitivity_pct_per_v(volts, values), expected, places=9)

    def test_descending_sweep(self):
        current = 10.0 * (1 + 0.005 * (self.volts - 3.15))
        result = line_sensitivity_pct_per_v(self.volts[::-1], current[::-1])
        self.assertAlmostEqual(result, 0.5, places=9)

    def test_bad_inputs(self):
        cases = {
            "at least 2": ([3.3], [10.0]),
            "lengths differ": ([2.7, 3.15, 3.6], [10.0, 10.1]),
            "repeated point": ([2.7, 2.7, 3.6], [10.0, 10.0, 10.1]),
            "infinite": ([2.7, 3.6], [10.0, float("inf")]),
            "one sign": ([2.7, 3.15, 3.6], [-1.0, 1.0, 1.0]),
        }
        for pattern, (volts, values) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    line_sensitivity_pct_per_v(volts, values)


class TrimSteps(unittest.TestCase):
    codes = np.arange(64)

    def test_geometric_trim(self):
        current = 10.0 * 1.008 ** (self.codes - 32)
        result = trim_steps(self.codes, current)
        self.assertAlmostEqual(result["step_pct"], 0.8, places=9)
        self.assertAlmostEqual(result["min_step_pct"], 0.8, places=9)
        self.assertAlmostEqual(result["range_low_pct"], (1.008 ** -32 - 1) * 100, places=9)
        self.assertAlmostEqual(result["range_high_pct"], (1.008 ** 31 - 1) * 100, places=9)

    def test_step_referred_to_lower_code(self):
        current = np.where(self.codes < 40, 10.0, 10.5)
        result = trim_steps(self.codes, current)
        self.assertAlmostEqual(result["step_pct"], 5.0, places=9)
        self.assertAlmostEqual(result["min_step_pct"], 0.0, places=9)

    def test_worst_steps_in_both_orders(self):
        # a large step and a reversed one, each at a low and at a high code
        for large, reversed_code in ((5, 50), (50, 5)):
            with self.subTest(large=large, reversed_code=reversed_code):
                ratios = np.full(63, 1.005)
                ratios[large - 1] = 1.012
                ratios[reversed_code - 1] = 0.997
                current = 10.0 * np.concatenate(([1.0], np.cumprod(ratios)))
                result = trim_steps(self.codes, current)
                self.assertAlmostEqual(result["step_pct"], 1.2, places=9)
                self.assertAlmostEqual(result["min_step_pct"], -0.3, places=9)

    def test_codes_in_any_order(self):
        order = np.random.default_rng(7).permutation(64)
        current = 10.0 * 1.008 ** (self.codes - 32)
        result = trim_steps(self.codes[order], current[order])
        self.assertAlmostEqual(result["step_pct"], 0.8, places=9)
        self.assertAlmostEqual(result["range_high_pct"], (1.008 ** 31 - 1) * 100, places=9)

    def test_falling_trim_reads_negative(self):
        current = 10.0 * 0.99 ** self.codes
        result = trim_steps(self.codes, current)
        self.assertAlmostEqual(result["step_pct"], -1.0, places=9)
        self.assertLess(result["range_high_pct"], 0)

    def test_bad_inputs(self):
        current = np.full(64, 10.0)
        short = np.arange(63)
        repeated = self.codes.copy()
        repeated[10] = 11
        outside = self.codes.copy()
        outside[63] = 64
        fractional = self.codes.astype(float)
        fractional[3] = 3.5
        negative = current.copy()
        negative[20] = -10.0
        cases = {
            "63 given": (short, current[:63]),
            "missing \\[10\\]": (repeated, current),
            "outside \\[64\\]": (outside, current),
            "whole numbers": (fractional, current),
            "positive": (self.codes, negative),
            "lengths differ": (self.codes, current[:40]),
        }
        for pattern, (codes, currents) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    trim_steps(codes, currents)


if __name__ == "__main__":
    unittest.main()
