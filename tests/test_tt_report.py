# Typical-corner summary tests

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "tt_report.py"

CONFIG = """\
[[spec]]
name = "trim_knock"
figure = "main.top_undershoot_pct"
max = 5
out_of_reach = ["one", "two", "three"]

[[spec]]
name = "pad_settling"
figure = "main.pad_settle_mv"
max = 0.5
"""
PENDING = "mektrimbias:spec:pad_settling   open after three attempts\n"
FIGURES = "main tt: iout_ua=9.981, cal_cycles=7, code=29, top_undershoot_pct=10.2, pad_settle_mv=0.55\n"
GATE_MET = "row function_typical, met on the schematic: 9.98 uA (at least 9.7, at most 10.3) at tt\n"
GATE_MISSED = "row function_typical, missed on the schematic: 8.00 uA (at least 9.7, at most 10.3) at tt\n"
KNOCK = "row trim_knock, missed on the schematic: 10.2 % (at most 5) at tt\n"
PAD = "row pad_settling, missed on the schematic: 0.55 mV (at most 0.5) at tt\n"
SUPPLY = "row supply_current, missed on the schematic: 70 uA (at most 60) at tt\n"


def summarise(log):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / "mektrimbias.toml").write_text(CONFIG)
        (folder / "pending").write_text(PENDING)
        (folder / "tt.log").write_text(log)
        result = subprocess.run(
            [sys.executable, str(SCRIPT), str(folder / "tt.log"),
             "--config", str(folder / "mektrimbias.toml"), "--pending", str(folder / "pending")],
            capture_output=True, text=True, check=False,
        )
    return result.returncode, result.stdout


class Summary(unittest.TestCase):
    def test_open_rows_do_not_fail(self):
        status, output = summarise(FIGURES + GATE_MET + KNOCK + PAD)
        self.assertEqual(status, 0)
        self.assertIn("delivered current at tt: 9.981 uA", output)
        self.assertRegex(output, r"trim_knock\s+out of reach")
        self.assertRegex(output, r"pad_settling\s+open")

    def test_gate_missed_fails(self):
        status, output = summarise(FIGURES + GATE_MISSED + KNOCK)
        self.assertEqual(status, 1)

    def test_unlisted_miss_is_printed(self):
        status, output = summarise(FIGURES + GATE_MET + SUPPLY)
        self.assertEqual(status, 0)
        self.assertRegex(output, r"supply_current\s+MISSED")

    def test_run_without_figures_fails(self):
        status, output = summarise("ngspice stopped\n")
        self.assertEqual(status, 1)

    def test_run_without_the_gate_row_fails(self):
        status, output = summarise(FIGURES + KNOCK)
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
