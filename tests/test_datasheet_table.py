# Datasheet table tests

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_table as table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROWS = [
    {"name": "current_calibrated", "about": "Calibrated current", "figure": "calibrate.iout_ua", "min": 9.7, "max": 10.3, "unit": "uA"},
    {"name": "drift", "about": "Drift", "figure": "drift.tc_ppm", "max": 350, "unit": "ppm/C"},
    {"name": "drift_typical", "figure": "drift.tc_ppm", "max": 120, "stretch": True},
    {"name": "startup", "about": "Start-up", "figure": "startup.settle_us", "max": 50, "unit": "us"},
]


class Table(unittest.TestCase):
    def setUp(self):
        print(f"\n{self.id()}", flush=True)
        self.values = table.read_values(CASES / "datasheet_values.csv")

    def test_min_typ_max(self):
        _, lines = table.table_lines(ROWS, self.values)
        by_name = {line[0]: line for line in lines}
        self.assertEqual(by_name["Calibrated current"][1:5], ["9.7 to 10.3", "9.88", "10.02", "10.1"])
        self.assertEqual(by_name["Calibrated current"][6], "tt, slow_cold, 4 samples")
        self.assertEqual(by_name["Drift"][1:5], ["at most 350", "46.6", "46.6", "96.8"])
        self.assertEqual(by_name["Drift"][6], "tt, slow_cold, fast_hot")

    def test_status(self):
        rows = [dict(ROWS[1], max=60)]
        _, lines = table.table_lines(ROWS[:2] + rows, self.values)
        self.assertEqual([line[-1] for line in lines], ["met", "met", "open"])

    def test_no_typ_without_tt(self):
        _, lines = table.table_lines(ROWS, self.values)
        self.assertEqual([line for line in lines if line[0] == "Start-up"][0][3], "")

    def test_stretch_rows_left_out(self):
        _, lines = table.table_lines(ROWS, self.values)
        self.assertEqual(len(lines), 3)

    def test_row_without_value_fails(self):
        rows = ROWS + [{"name": "line_sensitivity", "figure": "line.sens_pct_per_v", "max": 1}]
        with self.assertRaisesRegex(table.TableError, "line_sensitivity has no value"):
            table.table_lines(rows, self.values)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(table.TableError, "is missing"):
            table.read_values(CASES / "no_such_values.csv")

    def test_grid_lines_equal(self):
        header, lines = table.table_lines(ROWS, self.values)
        grid = table.grid(header, lines)
        self.assertEqual(len({len(line) for line in grid}), 1)


if __name__ == "__main__":
    unittest.main()
