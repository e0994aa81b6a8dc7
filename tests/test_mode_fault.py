# Supply dip and pad fault bench tests

import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests.bench_script import run_script, write_table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "mode_fault.py"
NAMES = ["v(clk)", "v(done)", "v(cal_err)"] + [f"v(trim{bit})" for bit in range(5, -1, -1)]
NAMES += ["v(vdda)", "v(vddd)", "i(VIOUT)"]
VDDD = 1.2
STEP = 0.1e-6


def bits(code):
    return [VDDD if code >> bit & 1 else 0.0 for bit in range(5, -1, -1)]


def record(stop, vdda, code, done, cal_err, iout):
    """Columns of a mode run, each a function of time."""
    time = np.arange(0.0, stop + STEP / 2, STEP)
    rows = []
    for t in time:
        clock = VDDD if (t % 5e-6) < 2.5e-6 else 0.0
        rows.append([t, clock, VDDD * done(t), VDDD * cal_err(t), *bits(code(t)), vdda(t), VDDD, iout(t)])
    return rows


def write(folder, rows):
    write_table(Path(folder) / "mode.txt", NAMES, rows)


def run(folder, mode):
    return run_script(SCRIPT, mode, folder)


def dip(start, floor=2.0, top=3.3):
    """vdda up in 10 us, down to floor in 1 us at start, 20 us low, 60 us back."""
    return lambda t: float(np.interp(t, [0, 10e-6, start, start + 1e-6, start + 21e-6, start + 81e-6],
                                     [0, top, top, floor, floor, top]))


class DipAfterDone(unittest.TestCase):
    def test_held_code_and_recovery(self):
        # iout collapses in the dip and is back 12 us after vdda passes 2.7 V
        vdda = dip(120e-6)
        back = 141e-6 + 60e-6 * 0.7 / 1.3

        def iout(t):
            return 10e-6 if t < 121e-6 or t > back + 12e-6 else 5e-6

        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(270e-6, vdda, lambda t: 29, lambda t: t > 95e-6, lambda t: 0, iout))
            status, figures, error = run(folder, "--dip-after-done")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["code_change"], 0)
        self.assertEqual(figures["done"], 1)
        self.assertEqual(figures["cal_err"], 0)
        self.assertAlmostEqual(figures["recover_us"], 12.0, delta=0.2)

    def test_new_search_moves_the_code(self):
        vdda = dip(120e-6)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(270e-6, vdda, lambda t: 29 if t < 150e-6 else 32,
                                 lambda t: t > 95e-6, lambda t: 0, lambda t: 10e-6))
            status, figures, error = run(folder, "--dip-after-done")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["code_change"], 3)

    def test_search_back_to_the_same_code_counts(self):
        # a search on the ramp that ends where it started still moved the code
        vdda = dip(120e-6)

        def code(t):
            return 32 if 150e-6 < t < 180e-6 else 29

        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(270e-6, vdda, code, lambda t: t > 95e-6, lambda t: 0, lambda t: 10e-6))
            status, figures, error = run(folder, "--dip-after-done")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["code_change"], 3)

    def test_done_dropped_in_the_dip_counts(self):
        vdda = dip(120e-6)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(270e-6, vdda, lambda t: 29, lambda t: t > 95e-6 and not 130e-6 < t < 150e-6,
                                 lambda t: 0, lambda t: 10e-6))
            status, figures, error = run(folder, "--dip-after-done")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["done"], 0)

    def test_current_never_back_fails(self):
        vdda = dip(120e-6)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(270e-6, vdda, lambda t: 29, lambda t: t > 95e-6, lambda t: 0,
                                 lambda t: 10e-6 if t < 121e-6 else 9.5e-6))
            status, figures, error = run(folder, "--dip-after-done")
        self.assertNotEqual(status, 0)
        self.assertNotIn("recover_us", figures)

    def test_no_dip_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(270e-6, lambda t: min(3.3, t / 10e-6 * 3.3), lambda t: 29,
                                 lambda t: t > 95e-6, lambda t: 0, lambda t: 10e-6))
            status, figures, error = run(folder, "--dip-after-done")
        self.assertNotEqual(status, 0)
        self.assertIn("never dips", error)


class DipSearch(unittest.TestCase):
    def test_abandoned_search(self):
        vdda = dip(81e-6)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(200e-6, vdda, lambda t: 0b110000 if 80e-6 < t < 90e-6 else 0b100000,
                                 lambda t: 0, lambda t: t > 90e-6, lambda t: 10e-6))
            status, figures, error = run(folder, "--dip-search")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["cal_err"], 1)
        self.assertEqual(figures["done"], 0)
        self.assertEqual(figures["decisions_on_ramp"], 0)

    def test_search_on_the_ramp_counts(self):
        # three code changes and done, all after the ramp starts at 102 us
        vdda = dip(81e-6)

        def code(t):
            return 0b100000 if t < 120e-6 else 0b110000 if t < 125e-6 else 0b111000 if t < 130e-6 else 0b111100

        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(200e-6, vdda, code, lambda t: t > 135e-6, lambda t: 0, lambda t: 10e-6))
            status, figures, error = run(folder, "--dip-search")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["decisions_on_ramp"], 4)
        self.assertEqual(figures["done"], 1)


class DipRelease(unittest.TestCase):
    # rst_n is released at 62.5 us and the dip starts at 63 us, before the
    # first decision at 70 us, so the ramp starts at 84 us

    def test_abandoned_at_the_first_decision(self):
        vdda = dip(63e-6)
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(200e-6, vdda, lambda t: 0b100000, lambda t: 0, lambda t: t > 70e-6,
                                 lambda t: 10e-6))
            status, figures, error = run(folder, "--dip-search")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["cal_err"], 1)
        self.assertEqual(figures["done"], 0)
        self.assertEqual(figures["decisions_on_ramp"], 0)

    def test_search_on_the_ramp_counts(self):
        # The fourth review's case: the fall was not abandoned, and six
        # decisions on the recovery ramp ended at code 30 with done set
        vdda = dip(63e-6)
        steps = [(110e-6, 0b010000), (115e-6, 0b011000), (120e-6, 0b011100),
                 (125e-6, 0b011110), (130e-6, 0b011111), (135e-6, 0b011110)]

        def code(t):
            value = 0b100000
            for start, step in steps:
                if t > start:
                    value = step
            return value

        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(200e-6, vdda, code, lambda t: t > 135e-6, lambda t: 0, lambda t: 10e-6))
            status, figures, error = run(folder, "--dip-search")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["cal_err"], 0)
        self.assertEqual(figures["done"], 1)
        self.assertEqual(figures["code"], 30)
        self.assertEqual(figures["decisions_on_ramp"], 6)


class Pad(unittest.TestCase):
    def test_end_of_range(self):
        supply = lambda t: min(3.3, t / 10e-6 * 3.3)  # noqa: E731
        with tempfile.TemporaryDirectory() as folder:
            write(folder, record(120e-6, supply, lambda t: 63, lambda t: t > 95e-6,
                                 lambda t: t > 95e-6, lambda t: 12.4e-6))
            status, figures, error = run(folder, "--pad")
        self.assertEqual(status, 0, error)
        self.assertEqual(figures["code"], 63)
        self.assertEqual(figures["cal_err"], 1)
        self.assertEqual(figures["done"], 1)

    def test_missing_column_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rows = record(120e-6, lambda t: 3.3, lambda t: 0, lambda t: 1, lambda t: 1, lambda t: 8e-6)
            lines = [" ".join(f"{name:>16}" for name in ["time", *NAMES[:2], *NAMES[3:]])]
            lines += [" ".join(f"{value: .8e}" for value in row[:3] + row[4:]) for row in rows]
            (Path(folder) / "mode.txt").write_text("\n".join(lines) + "\n")
            status, figures, error = run(folder, "--pad")
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_mode_required(self):
        with tempfile.TemporaryDirectory() as folder:
            status, figures, error = run(folder, "--nothing")
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
