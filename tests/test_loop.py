# Loop gain and phase margin tests

import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import MeasureError, loop_margins, self_bias_margins

FREQ = np.logspace(0, 9, 1801)


def poles(gain, *corners_hz):
    ratio = np.full(FREQ.shape, gain, dtype=complex)
    for corner in corners_hz:
        ratio /= 1 + 1j * FREQ / corner
    return ratio


def exact_margin(gain, *corners_hz):
    # bisect |T| = 1 on log f, then add up the pole lags
    def magnitude(frequency):
        return gain / np.prod([np.hypot(1, frequency / corner) for corner in corners_hz])

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossing = np.sqrt(low * high)
    lag = sum(np.degrees(np.arctan(crossing / corner)) for corner in corners_hz)
    return crossing, 180.0 - lag


def piecewise(points, frequencies):
    # log|T| and phase linear in log f between the given decades
    decades = np.log10([point[0] for point in points])
    gains = np.log([point[1] for point in points])
    phases = np.radians([point[2] for point in points])
    log_freq = np.log10(frequencies)
    magnitude = np.exp(np.interp(log_freq, decades, gains))
    return magnitude * np.exp(1j * np.interp(log_freq, decades, phases))


class KnownLoops(unittest.TestCase):
    def test_single_pole(self):
        result = loop_margins(FREQ, poles(100.0, 1e3))
        crossing, margin = exact_margin(100.0, 1e3)
        self.assertAlmostEqual(result["gain_db"], 40.0, places=3)
        self.assertAlmostEqual(result["pm_deg"], margin, places=2)
        self.assertAlmostEqual(margin, 90.573, places=3)
        self.assertEqual(len(result["crossings_hz"]), 1)
        self.assertAlmostEqual(result["crossings_hz"][0] / crossing, 1.0, places=3)

    def test_two_poles(self):
        result = loop_margins(FREQ, poles(1000.0, 1e3, 2e5))
        crossing, margin = exact_margin(1000.0, 1e3, 2e5)
        self.assertAlmostEqual(result["gain_db"], 60.0, places=3)
        self.assertAlmostEqual(result["pm_deg"], margin, delta=0.05)
        self.assertAlmostEqual(result["crossings_hz"][0] / crossing, 1.0, places=3)

    def test_gain_doubled(self):
        # a factor of 2 in T is 6 dB and moves the margin by several degrees
        base = loop_margins(FREQ, poles(1000.0, 1e3, 2e5))
        doubled = loop_margins(FREQ, poles(2000.0, 1e3, 2e5))
        self.assertAlmostEqual(doubled["gain_db"] - base["gain_db"], 20 * np.log10(2), places=3)
        self.assertLess(doubled["pm_deg"], base["pm_deg"] - 5.0)

    def test_lag_beyond_180_is_negative(self):
        result = loop_margins(FREQ, poles(100.0, 1e3, 1e3, 1e3))
        _, margin = exact_margin(100.0, 1e3, 1e3, 1e3)
        self.assertAlmostEqual(margin, -52.673, places=2)
        self.assertAlmostEqual(result["pm_deg"], margin, delta=0.05)

    def test_lag_beyond_270(self):
        result = loop_margins(FREQ, poles(1e4, 1e2, 1e2, 1e2, 1e2))
        _, margin = exact_margin(1e4, 1e2, 1e2, 1e2, 1e2)
        self.assertLess(margin, -90.0)
        self.assertAlmostEqual(result["pm_deg"], margin, delta=0.05)

    def test_below_unity_everywhere(self):
        result = loop_margins(FREQ, poles(0.3, 1e4, 1e6))
        self.assertEqual(result["pm_deg"], 180.0)
        self.assertEqual(result["crossings_hz"], ())
        self.assertAlmostEqual(result["gain_db"], 20 * np.log10(0.3), places=6)

    def test_positive_feedback_below_unity(self):
        # the self-bias loop at its wanted point, returned voltage in phase with the forced one
        result = loop_margins(FREQ, -poles(0.3, 1e4))
        self.assertEqual(result["pm_deg"], 180.0)
        self.assertAlmostEqual(result["gain_db"], 20 * np.log10(0.3), places=6)


class Crossings(unittest.TestCase):
    decades = np.logspace(0, 8, 81)

    def test_worst_of_three_crossings_in_both_orders(self):
        # down at 10 Hz, up at 1 kHz, down at 100 kHz, placed exactly by log-linear data
        for first, last in ((-110.0, -140.0), (-140.0, -110.0)):
            with self.subTest(first=first, last=last):
                points = [
                    (1.0, 10.0, 0.0), (10.0, 1.0, first), (100.0, 0.1, first),
                    (1e3, 1.0, -60.0), (1e4, 10.0, last), (1e6, 0.1, last), (1e8, 1e-3, last),
                ]
                result = loop_margins(self.decades, piecewise(points, self.decades))
                np.testing.assert_allclose(result["crossings_hz"], [10.0, 1e3, 1e5], rtol=1e-6)
                self.assertAlmostEqual(result["pm_deg"], 40.0, places=6)

    def test_phase_interpolated_at_crossing(self):
        points = [(1.0, 100.0, 0.0), (1e4, 0.01, -120.0), (1e8, 1e-4, -120.0)]
        frequencies = np.logspace(0, 8, 9)
        result = loop_margins(frequencies, piecewise(points, frequencies))
        self.assertAlmostEqual(result["crossings_hz"][0], 100.0, places=6)
        self.assertAlmostEqual(result["pm_deg"], 120.0, places=6)


class BadInputs(unittest.TestCase):
    def test_crossing_beyond_sweep(self):
        frequencies = np.logspace(0, 4, 41)
        with self.assertRaisesRegex(MeasureError, "beyond the sweep"):
            loop_margins(frequencies, 1e6 / (1 + 1j * frequencies / 1e3))

    def test_wrong_sign_above_unity(self):
        with self.assertRaisesRegex(MeasureError, "wrong sign"):
            loop_margins(FREQ, -poles(100.0, 1e3))

    def test_axis_and_values(self):
        ratio = poles(10.0, 1e3)
        cases = {
            "rise strictly": (FREQ[::-1], ratio),
            "positive": (np.concatenate(([0.0], FREQ[1:])), ratio),
            "lengths differ": (FREQ, ratio[:-1]),
            "NaN": (FREQ, np.where(FREQ > 1e5, np.nan, ratio)),
            "is zero": (FREQ, np.where(FREQ > 1e5, 0.0, ratio)),
            "at least 2": (FREQ[:1], ratio[:1]),
            "not numeric": (FREQ[:3], ["1", "garbled", "0.5"]),
        }
        for pattern, (frequencies, values) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    loop_margins(frequencies, values)


if __name__ == "__main__":
    unittest.main()


class ReturnDistance(unittest.TestCase):
    def test_positive_loop_flat(self):
        # a positive loop of 0.66 at every frequency stays 0.34 from +1
        result = loop_margins(FREQ, -poles(0.66, 1e7))
        self.assertAlmostEqual(result["min_distance"], 0.34, places=3)

    def test_peak_of_a_positive_loop(self):
        # 0.6 at DC rising to 0.9 in phase near 300 kHz lies 0.1 from +1 there
        ratio = piecewise([(1, 0.6, 0), (1e5, 0.6, 0), (3e5, 0.9, 0), (1e6, 0.5, -60), (1e9, 1e-3, -170)], FREQ)
        result = loop_margins(FREQ, -ratio)
        self.assertAlmostEqual(result["min_distance"], 0.1, delta=0.003)

    def test_negative_loop(self):
        # negative feedback of 0.5 lies 1.5 from the critical point at DC and nears 1 as it rolls off
        result = loop_margins(FREQ, poles(0.5, 1e7))
        self.assertAlmostEqual(result["min_distance"], 1.0, places=3)
        self.assertAlmostEqual(abs(1 + poles(0.5, 1e7)[0]), 1.5, places=6)

    def test_sign_matters(self):
        flat = poles(0.4, 1e7)
        self.assertAlmostEqual(loop_margins(FREQ, flat)["min_distance"], 1.0, places=3)
        self.assertAlmostEqual(loop_margins(FREQ, -flat)["min_distance"], 0.6, places=3)


class SelfBiasFile(unittest.TestCase):
    def write(self, folder, ratio):
        path = Path(folder) / "ac.txt"
        lines = ["frequency ratio ratio"] + [f"{f:.9e} {r.real:.9e} {r.imag:.9e}" for f, r in zip(FREQ, ratio)]
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_sign_turned_for_a_positive_loop(self):
        # a positive loop of 0.66: below unity, 0.34 from +1, no crossing
        with tempfile.TemporaryDirectory() as folder:
            result = self_bias_margins(self.write(folder, poles(0.66, 1e7)))
        self.assertAlmostEqual(result["t_dc"], 0.66, places=6)
        self.assertAlmostEqual(result["ratio_dc"].real, 0.66, places=6)
        self.assertAlmostEqual(result["min_distance"], 0.34, places=3)
        self.assertEqual(result["pm_deg"], 180.0)

    def test_missing_ratio_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "ac.txt"
            path.write_text("frequency gain gain\n1 0.5 0\n10 0.5 0\n")
            with self.assertRaises(MeasureError):
                self_bias_margins(path)
