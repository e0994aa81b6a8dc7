# Mode-change bench tests: the core_ok rise after the supply ramp

import tempfile
import unittest
from pathlib import Path

import numpy as np

from tests.bench_script import run_script, write_table

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "mode_change.py"
TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
NAMES = ["v(done)", *TRIM, "v(vdda)", "v(vddd)", "i(viout)", "v(core_ok)"]
VDDD = 1.2


def rows(core_ok_rise):
    """A 100 us ramp to 3.3 V, done from 150 us, code 29, core_ok rising at core_ok_rise."""
    table = []
    for t in np.linspace(0, 180e-6, 1801):
        vdda = 3.3 * min(t / 100e-6, 1.0)
        done = VDDD if t >= 150e-6 else 0.0
        bits = [VDDD * int(bit) for bit in f"{29:06b}"]
        ok = VDDD if core_ok_rise is not None and t >= core_ok_rise else 0.0
        table.append([t, done, *bits, vdda, VDDD, 9.98e-6, ok])
    return table


class CoreOkRise(unittest.TestCase):
    def run_on(self, core_ok_rise):
        with tempfile.TemporaryDirectory() as folder:
            write_table(Path(folder) / "mode.txt", NAMES, rows(core_ok_rise))
            return run_script(SCRIPT, "--core-ok", folder)

    def test_rise_after_the_ramp(self):
        code, figures, stderr = self.run_on(105e-6)
        self.assertEqual(code, 0, stderr)
        self.assertAlmostEqual(figures["core_ok_rise_us"], 5.0, delta=0.15)
        self.assertEqual(figures["code"], 29)

    def test_core_ok_never_rises(self):
        code, figures, stderr = self.run_on(None)
        self.assertNotEqual(code, 0)
        self.assertNotIn("core_ok_rise_us", figures)
        self.assertIn("below the threshold", stderr)


if __name__ == "__main__":
    unittest.main()
