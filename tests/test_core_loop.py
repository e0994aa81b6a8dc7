# Core loop bench tests

import contextlib
import importlib.util
import io
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("core_loop", ROOT / "benches" / "core_loop.py")
core_loop = importlib.util.module_from_spec(specification)
specification.loader.exec_module(core_loop)

LOG = """\
core_loop: start
Note: Starting dynamic gmin stepping
core_loop: wanted point
No. of Data Rows : 1
core_loop: done
"""


def held_tap(freq):
    # 0.75 at DC, held at 0.7 above 1 MHz
    return 0.75 - 0.05 * (1j * freq / 1e6) / (1 + 1j * freq / 1e6)


def write_run(folder, ratio, iout=10e-6, kick=0.0, started=10e-6, log=LOG, op=None, tap=held_tap):
    """A run folder as the deck leaves it, with the return ratio and the FB tap given over 10 Hz to 1 GHz."""
    folder = Path(folder)
    (folder / "run.log").write_text(log)
    times = np.linspace(0, 100e-6, 11)
    rows = ["time start_iout start_kick"] + [f"{t:.6e} {started:.6e} 0" for t in times]
    (folder / "core_loop_start.txt").write_text("\n".join(rows) + "\n")
    (folder / "core_loop_op.txt").write_text(op or f"top iout kick\n1.4 {iout:.6e} {kick:.6e}\n")
    freq = np.logspace(1, 9, 161)
    values = ratio(freq)
    rows = ["frequency ratio ratio"] + [f"{f:.6e} {v.real:.6e} {v.imag:.6e}" for f, v in zip(freq, values)]
    (folder / "core_loop_ac.txt").write_text("\n".join(rows) + "\n")
    if tap is not None:
        values = tap(freq)
        rows = ["frequency tap tap"] + [f"{f:.6e} {v.real:.6e} {v.imag:.6e}" for f, v in zip(freq, values)]
        (folder / "core_loop_tap.txt").write_text("\n".join(rows) + "\n")


def figures(folder):
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        core_loop.main([str(folder)])
    found = {}
    for line in output.getvalue().splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def single_pole(gain, pole):
    # the deck's injected ratio is the return ratio with its sign turned
    return lambda freq: -gain / (1 + 1j * freq / pole)


class Figures(unittest.TestCase):
    def test_gain_below_unity(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, single_pole(0.5, 1e5))
            found = figures(folder)
        self.assertAlmostEqual(found["gain_db"], 20 * np.log10(0.5), places=3)
        self.assertEqual(found["pm_deg"], 180)
        self.assertAlmostEqual(found["t_dc"], 0.5, places=4)

    def test_tap_held(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, single_pole(0.5, 1e5))
            found = figures(folder)
        expected = abs(held_tap(np.array([3e6]))[0]) / 0.75
        self.assertAlmostEqual(found["tap_ratio_hf"], expected, delta=0.002)

    def test_tap_lost(self):
        # FB behind a 1 MHz pole, as with the speed-up capacitor returned to vss
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, single_pole(0.5, 1e5), tap=lambda freq: 0.75 / (1 + 1j * freq / 1e6))
            found = figures(folder)
        self.assertAlmostEqual(found["tap_ratio_hf"], 1 / np.sqrt(10), delta=0.005)

    def test_missing_tap(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, single_pole(0.5, 1e5), tap=None)
            with self.assertRaises((MeasureError, FileNotFoundError, OSError)):
                figures(folder)

    def test_gain_above_unity(self):
        # two poles at 1 kHz and a DC gain of 4 cross unity where the phase lags by 2 atan(sqrt(3))
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, lambda freq: -4 / (1 + 1j * freq / 1e3) ** 2)
            found = figures(folder)
        self.assertAlmostEqual(found["gain_db"], 20 * np.log10(4), delta=0.01)
        self.assertAlmostEqual(found["pm_deg"], 180 - 2 * 60, delta=0.5)

    def test_turned_sign_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, lambda freq: 4 / (1 + 1j * freq / 1e3) ** 2)
            with self.assertRaises(MeasureError):
                figures(folder)


class OperatingPoint(unittest.TestCase):
    def run_with(self, **changes):
        with tempfile.TemporaryDirectory() as folder:
            write_run(folder, single_pole(0.5, 1e5), **changes)
            return figures(folder)

    def test_zero_current_point(self):
        with self.assertRaisesRegex(MeasureError, "below"):
            self.run_with(iout=1e-12, started=1e-12)

    def test_kick_left_on(self):
        with self.assertRaisesRegex(MeasureError, "kick"):
            self.run_with(kick=3.3)

    def test_other_point_than_started(self):
        with self.assertRaisesRegex(MeasureError, "started core"):
            self.run_with(iout=10e-6, started=5e-6)
        with self.assertRaisesRegex(MeasureError, "started core"):
            self.run_with(iout=5.5e-6, started=11e-6)

    def test_transient_fallback(self):
        log = LOG.replace("No. of Data Rows : 1", "Note: Transient op started\nNo. of Data Rows : 1")
        with self.assertRaisesRegex(MeasureError, "transient fallback"):
            self.run_with(log=log)

    def test_fallback_of_the_start_is_not_counted(self):
        log = "Note: Transient op started\n" + LOG
        self.assertIn("gain_db", self.run_with(log=log))

    def test_missing_marker(self):
        with self.assertRaisesRegex(MeasureError, "does not show"):
            self.run_with(log=LOG.replace("core_loop: done\n", ""))

    def test_garbled_operating_point(self):
        for text in ("top iout kick\n1.4 garbled 0\n", "top iout\n1.4 1e-5\n", ""):
            with self.subTest(text=text):
                with self.assertRaises(MeasureError):
                    self.run_with(op=text or "\n")


if __name__ == "__main__":
    unittest.main()
