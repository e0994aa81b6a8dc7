# Range alarm figure of the main and calibrate benches

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

STEP = 50e-9
SAMPLES_PER_PERIOD = 100
VDDD = 1.2
CODE = 29


def record(stop, release, finish, cal_err_level, with_cal_err=True):
    """Columns of a calibration run as wrdata writes them, with ideal logic levels.

    clk rises between the first two samples of each 5 us period, and done
    rises two samples after the clock edge at finish.
    """
    count = int(round(stop / STEP)) + 1
    index = np.arange(count)
    time = index * STEP
    after_done = index >= int(round(finish / STEP)) + 2
    columns = {
        "time": time,
        "v(clk)": np.where((index % SAMPLES_PER_PERIOD >= 1) & (index % SAMPLES_PER_PERIOD < 50), VDDD, 0.0),
        "v(rst_n)": np.where(time >= release, VDDD, 0.0),
        "v(done)": np.where(after_done, VDDD, 0.0),
    }
    for bit in range(5, -1, -1):
        held = VDDD * ((CODE >> bit) & 1)
        reset = VDDD * (bit == 5)
        columns[f"v(trim{bit})"] = np.where(after_done, held, reset)
    columns.update({
        "v(pad)": np.full(count, 1.0),
        "v(vref)": np.full(count, 1.0),
        "v(vddd)": np.full(count, VDDD),
        "i(viout)": np.full(count, 10e-6),
        "i(va)": np.full(count, -32e-6),
        "v(xdut.top)": np.full(count, 1.1),
    })
    if with_cal_err:
        columns["v(cal_err)"] = np.where(after_done, cal_err_level, 0.0)
    return columns


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, fmt="%.9e", header=" ".join(names), comments="")


class CalErrFigure(unittest.TestCase):
    BENCHES = {
        "main.py": ("main.txt", 120e-6, 62.5e-6, 95e-6),
        "calibrate.py": ("calibrate.txt", 80e-6, 20e-6, 55e-6),
    }

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        (self.folder / "run.log").write_text("ngspice run\n")

    def run_bench(self, bench, cal_err_level, with_cal_err=True):
        name, stop, release, finish = self.BENCHES[bench]
        write_record(self.folder / name, record(stop, release, finish, cal_err_level, with_cal_err))
        print(f"running {bench} on a record with cal_err at {cal_err_level} V", flush=True)
        return subprocess.run(
            [sys.executable, str(BENCHES / bench), str(self.folder)],
            cwd=ROOT, capture_output=True, text=True, timeout=120,
        )

    def test_high_and_low(self):
        for bench in self.BENCHES:
            for level, expected in ((VDDD, 1), (0.7, 1), (0.5, 0), (0.0, 0)):
                with self.subTest(bench=bench, level=level):
                    result = self.run_bench(bench, level)
                    self.assertEqual(result.returncode, 0, result.stderr)
                    self.assertIn(f"code = {CODE}\n", result.stdout)
                    self.assertIn(f"cal_err = {expected}\n", result.stdout)

    def test_pulse_before_the_end(self):
        # an alarm raised during the search counts even when the record ends low
        for bench, (name, stop, release, finish) in self.BENCHES.items():
            with self.subTest(bench=bench):
                columns = record(stop, release, finish, 0.0)
                pulse = (columns["time"] > release + 10e-6) & (columns["time"] < release + 11e-6)
                columns["v(cal_err)"] = np.where(pulse, VDDD, 0.0)
                write_record(self.folder / name, columns)
                result = subprocess.run(
                    [sys.executable, str(BENCHES / bench), str(self.folder)],
                    cwd=ROOT, capture_output=True, text=True, timeout=120,
                )
                self.assertEqual(result.returncode, 0, result.stderr)
                self.assertIn("cal_err = 1\n", result.stdout)

    def test_missing_column(self):
        for bench in self.BENCHES:
            with self.subTest(bench=bench):
                result = self.run_bench(bench, VDDD, with_cal_err=False)
                self.assertNotEqual(result.returncode, 0, result.stdout)
                self.assertRegex(result.stderr, r"no vector 'v\(cal_err\)'")
                self.assertNotRegex(result.stdout, r"\w+ = ")


if __name__ == "__main__":
    unittest.main()
