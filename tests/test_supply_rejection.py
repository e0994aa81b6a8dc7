# Supply rejection bench tests

import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests.bench_script import run_script

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "supply_rejection.py"
IOUT = 10e-6
LOG = "supply_rejection: wanted point\nNo. of Data Rows : 1\nsupply_rejection: ac\n"


def write(folder, response, iout=IOUT, kick=1e-9, log=LOG, start=1.0):
    """A run folder with the operating point, the log and an ac sweep of 20 points a decade."""
    folder = Path(folder)
    (folder / "supply_op.txt").write_text(f"iout top kick vdda\n{iout:.6e} 1.3961 {kick:.6e} 3.3\n")
    (folder / "run.log").write_text(log)
    frequency = start * 10 ** (np.arange(0, 7 * 20 + 1) / 20)
    values = [response(point) for point in frequency]
    lines = [f"{'frequency':>16} {'i(VIOUT)':>16} {'i(VIOUT)':>16}"]
    lines += [f"{point: .10e} {value.real: .10e} {value.imag: .10e}" for point, value in zip(frequency, values)]
    (folder / "supply_ac.txt").write_text("\n".join(lines) + "\n")


def run(folder):
    return run_script(SCRIPT, folder)


def falling_with_zero(point):
    """-0.1 %/V at DC with a zero at 1 kHz."""
    return -1e-3 * IOUT * (1 + 1j * point / 1e3)


class Rejection(unittest.TestCase):
    def test_spot_frequencies(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, falling_with_zero)
            status, figures, error = run(folder)
        self.assertEqual(status, 0, error)
        self.assertAlmostEqual(figures["dc_pct_per_v"], 0.1, places=4)
        self.assertAlmostEqual(figures["rejection_1k_pct_per_v"], 0.1 * np.sqrt(2), places=3)
        self.assertAlmostEqual(figures["rejection_100k_pct_per_v"], 10.0, delta=0.01)
        self.assertAlmostEqual(figures["rejection_1meg_pct_per_v"], 100.0, delta=0.1)

    def test_fallback_point_fails(self):
        log = "supply_rejection: wanted point\nTransient op started\nsupply_rejection: ac\n"
        with tempfile.TemporaryDirectory() as folder:
            write(folder, falling_with_zero, log=log)
            status, figures, error = run(folder)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_dead_core_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, falling_with_zero, iout=1e-9, kick=3.3)
            status, figures, error = run(folder)
        self.assertNotEqual(status, 0)
        self.assertEqual(figures, {})

    def test_sweep_that_starts_high_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, falling_with_zero, start=10.0)
            status, figures, error = run(folder)
        self.assertNotEqual(status, 0)

    def test_response_not_flat_at_dc_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write(folder, lambda point: -1e-3 * IOUT * (1 + 1j * point / 3.0))
            status, figures, error = run(folder)
        self.assertNotEqual(status, 0)
        self.assertIn("not flat", error)


if __name__ == "__main__":
    unittest.main()
