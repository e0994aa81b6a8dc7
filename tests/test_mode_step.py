# Supply step and slew bench tests

import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests.bench_script import run_script, write_table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "mode_step.py"
NAMES = ["v(clk)", "v(rst_n)", "v(done)", "v(cal_err)"] + [f"v(trim{bit})" for bit in range(5, -1, -1)]
NAMES += ["v(vdda)", "v(vddd)", "i(VIOUT)", "v(pad)"]
VDDD = 1.2
STEP = 0.05e-6
RELEASE = 62.5e-6
DONE = 95e-6


def bits(code):
    return [VDDD if code >> bit & 1 else 0.0 for bit in range(5, -1, -1)]


def record(stop, vdda, code, done, cal_err, iout):
    """Columns of a mode run, each a function of time."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    rows = []
    for t in time:
        clock = VDDD if (t % 5e-6) < 2.5e-6 else 0.0
        release = VDDD if t > RELEASE else 0.0
        rows.append([t, clock, release, VDDD * done(t), VDDD * cal_err(t), *bits(code(t)),
                     vdda(t), VDDD, iout(t), 1.0])
    return rows


def write(folder, rows):
    write_table(Path(folder) / "mode.txt", NAMES, rows)


def run(folder, mode):
    return run_script(SCRIPT, mode, folder)


def supply(times, levels):
    return lambda t: float(np.interp(t, times, levels))


def step_down(top=3.3):
    """Up in 10 us, down by 0.6 V in 2 us ending at 79.6 us, back over 60 us from 100 us."""
    return supply([0, 10e-6, 77.6e-6, 79.6e-6, 100e-6, 160e-6], [0, top, top, top - 0.6, top - 0.6, top])


def searching(t):
    """Trial codes of a search that ends at 23."""
    if t < 70e-6:
        return 32
    if t < 75e-6:
        return 16
    if t < 80e-6:
        return 24
    if t < 85e-6:
        return 20
    if t < 90e-6:
        return 22
    return 23


class Search(unittest.TestCase):
    def test_error_of_a_low_code(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(190e-6, step_down(), searching, lambda t: t > DONE, lambda t: 0,
                                 lambda t: 9.5645e-6))
            status, figures, error = run(folder, "--search")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["code"], 23)
        self.assertEqual(figures["done"], 1)
        self.assertEqual(figures["cal_err"], 0)
        self.assertAlmostEqual(figures["unflagged_error_pct"], 4.355, places=3)

    def test_high_current_counts_as_positive(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(190e-6, step_down(), searching, lambda t: t > DONE, lambda t: 0,
                                 lambda t: 10.12e-6))
            status, figures, error = run(folder, "--search")
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["unflagged_error_pct"], 1.2, places=3)

    def test_alarm_clears_the_error(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(190e-6, step_down(), lambda t: 63, lambda t: t > DONE, lambda t: t > DONE,
                                 lambda t: 12.4e-6))
            status, figures, error = run(folder, "--search")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["cal_err"], 1)
        self.assertEqual(figures["unflagged_error_pct"], 0)

    def test_abandoned_search_without_done(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(190e-6, step_down(), lambda t: 32, lambda t: 0, lambda t: t > 82e-6,
                                 lambda t: 10e-6))
            status, figures, error = run(folder, "--search")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["done"], 0)
        self.assertEqual(figures["unflagged_error_pct"], 0)

    def test_steady_supply_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(190e-6, supply([0, 10e-6], [0, 3.3]), searching, lambda t: t > DONE,
                                 lambda t: 0, lambda t: 10e-6))
            status, figures, error = run(folder, "--search")
        self.assertNotEqual(status, 0)
        self.assertNotIn("unflagged_error_pct", figures)

    def test_supply_still_moving_at_the_end_fails(self):
        vdda = supply([0, 10e-6, 77.6e-6, 79.6e-6, 100e-6, 190e-6], [0, 3.3, 3.3, 2.7, 2.7, 3.3])
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(190e-6, vdda, searching, lambda t: t > DONE, lambda t: 0, lambda t: 10e-6))
            status, figures, error = run(folder, "--search")
        self.assertNotEqual(status, 0)
        self.assertIn("still moving", error)


class Held(unittest.TestCase):
    def held_step(self, iout):
        vdda = supply([0, 10e-6, 111e-6, 111.1e-6, 131e-6, 131.1e-6], [0, 3.3, 3.3, 3.2, 3.2, 3.3])
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(155e-6, vdda, lambda t: 29, lambda t: t > DONE, lambda t: 0, iout))
            return run(folder, "--held")

    def test_peak_and_settling(self):
        # a 2% kick at 111.1 us that decays in 1 us, inside 0.1% 3 us later
        def iout(t):
            if t < 111.1e-6 - 1e-9:
                return 10e-6
            return 10e-6 * (1 - 0.02 * np.exp(-(t - 111.1e-6) / 1e-6))

        status, figures, error = self.held_step(iout)
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["peak_pct"], 2.0, places=3)
        # settling counts from 0.1 us ahead of the mid-point of the fall
        self.assertAlmostEqual(figures["settle_fall_us"], 3.15, delta=0.06)
        self.assertEqual(figures["settle_rise_us"], 0)

    def test_move_after_the_rise_counts(self):
        def iout(t):
            return 10.3e-6 if 131.05e-6 < t < 135e-6 else 10e-6

        status, figures, error = self.held_step(iout)
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["peak_pct"], 3.0, places=3)

    def test_current_still_moving_fails(self):
        def iout(t):
            return 10e-6 if t < 111.05e-6 else 10e-6 + 1e-6 * (t - 111.05e-6) / 20e-6

        status, figures, error = self.held_step(iout)
        self.assertNotEqual(status, 0)

    def test_no_step_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(155e-6, supply([0, 10e-6], [0, 3.3]), lambda t: 29, lambda t: t > DONE,
                                 lambda t: 0, lambda t: 10e-6))
            status, figures, error = run(folder, "--held")
        self.assertNotEqual(status, 0)
        self.assertNotIn("peak_pct", figures)


if __name__ == "__main__":
    unittest.main()
