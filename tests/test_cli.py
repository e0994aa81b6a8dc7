# Command-line helper tests

import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from measure import read_wrdata, window_mean

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SCRIPT = """\
from measure import read_wrdata, window_mean
from measure.cli import figure, run


def main(arguments):
    if arguments[0] == "open":
        open(arguments[1]).close()
        return 0
    if arguments[0] == "status":
        return int(arguments[1])
    data = read_wrdata(arguments[0], ["v(out)"])
    figure("out_mean_v", window_mean(data["time"], data["v(out)"], 2e-6, 6e-6))


run(main)
"""


class CommandLine(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)
        self.script = self.folder / "post.py"
        self.script.write_text(SCRIPT)

    def run_script(self, *arguments):
        environment = dict(os.environ, PYTHONPATH=str(ROOT))
        return subprocess.run(
            [sys.executable, str(self.script), *map(str, arguments)],
            cwd=self.folder, env=environment, capture_output=True, text=True, timeout=60,
        )

    def test_good_file_prints_figure(self):
        result = self.run_script(CASES / "tran_rc.txt")
        self.assertEqual(result.returncode, 0, result.stderr)
        data = read_wrdata(CASES / "tran_rc.txt")
        expected = window_mean(data["time"], data["v(out)"], 2e-6, 6e-6)
        name, _, value = result.stdout.strip().partition(" = ")
        self.assertEqual(name, "out_mean_v")
        self.assertAlmostEqual(float(value) / expected, 1.0, places=5)
        self.assertEqual(result.stderr, "")

    def test_missing_file(self):
        result = self.run_script(self.folder / "absent.txt")
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, r"^error: .*absent\.txt: no such file")
        self.assertEqual(result.stdout, "")

    def test_garbled_file(self):
        lines = (CASES / "tran_rc.txt").read_text().splitlines()
        lines[12] = lines[12].replace("e-", "x-", 1)
        garbled = self.folder / "garbled.txt"
        garbled.write_text("\n".join(lines) + "\n")
        result = self.run_script(garbled)
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, r"^error: .*garbled\.txt:13: .* is not a number")
        self.assertEqual(result.stdout, "")

    def test_truncated_file(self):
        lines = (CASES / "tran_rc.txt").read_text().splitlines()
        truncated = self.folder / "truncated.txt"
        truncated.write_text("\n".join(lines[:20]) + "\n" + lines[20][:30] + "\n")
        result = self.run_script(truncated)
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, r"^error: .*truncated\.txt:21: ")

    def test_unreadable_other_file(self):
        result = self.run_script("open", self.folder / "absent.csv")
        self.assertEqual(result.returncode, 1)
        self.assertRegex(result.stderr, r"^error: .*absent\.csv: No such file")

    def test_status_passed_on(self):
        self.assertEqual(self.run_script("status", 0).returncode, 0)
        self.assertEqual(self.run_script("status", 3).returncode, 3)


if __name__ == "__main__":
    unittest.main()
