# Flow script tests

import os
import subprocess
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "flow.py"
sys.path.insert(0, str(ROOT / "flow"))

from flow import ROUTE_KEY, check_derates, parse_slacks, read_metric, worst_slacks  # noqa: E402

from measure import MeasureError  # noqa: E402

FINAL_SDC = """\
create_clock -name clk -period 5000.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
"""


class RouteLog(unittest.TestCase):
    def test_key_read(self):
        print("flow: route log", flush=True)
        self.assertEqual(read_metric(CASES / "flow_route.json", ROUTE_KEY), 3)

    def test_missing_key_fails(self):
        with self.assertRaisesRegex(MeasureError, "flow_route_partial.json: no detailedroute__route__drc_errors"):
            read_metric(CASES / "flow_route_partial.json", ROUTE_KEY)

    def test_missing_log_fails(self):
        with self.assertRaises(FileNotFoundError):
            read_metric(CASES / "absent.json", ROUTE_KEY)


class Slack(unittest.TestCase):
    def setUp(self):
        self.slow = (CASES / "flow_timing_slow.txt").read_text()

    def test_corner_read(self):
        print("flow: timing sessions", flush=True)
        slacks = parse_slacks(self.slow, "slow")
        self.assertAlmostEqual(slacks["max"] * 1e9, 999.0027365, places=6)
        self.assertAlmostEqual(slacks["min"] * 1e9, 0.3453361, places=6)

    def test_worst_over_corners(self):
        fast = self.slow.replace(" slow ", " fast ").replace("3.4533609305498203e-10", "1.4e-10")
        worst = worst_slacks({"slow": parse_slacks(self.slow, "slow"), "fast": parse_slacks(fast, "fast")})
        self.assertAlmostEqual(worst["setup"], 999.0027365, places=6)
        self.assertAlmostEqual(worst["hold"], 0.14, places=9)

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(MeasureError, "slack of corner slow, expected fast"):
            parse_slacks(self.slow, "fast")
        with self.assertRaisesRegex(MeasureError, "no slack for corner fast"):
            worst_slacks({"slow": parse_slacks(self.slow, "slow")})

    def test_missing_check_fails(self):
        annotation_only = "\n".join(self.slow.splitlines()[:2])
        with self.assertRaisesRegex(MeasureError, "no setup slack for corner slow"):
            parse_slacks(annotation_only, "slow")

    def test_garbled_line_fails(self):
        text = (CASES / "flow_timing_garbled.txt").read_text()
        with self.assertRaisesRegex(MeasureError, r"log:4: slack '3\.4533609305498203e-' is not a number"):
            parse_slacks(text, "slow")
        with self.assertRaisesRegex(MeasureError, "log:3: garbled slack line"):
            parse_slacks(self.slow.replace("max 9.99", "max 9.99 s"), "slow")

    def test_unconstrained_fails(self):
        text = self.slow.replace("9.990027365347487e-7", "1.0000000150474662e+30")
        with self.assertRaisesRegex(MeasureError, "slow setup slack .* no path is timed"):
            parse_slacks(text, "slow")

    def test_missing_parasitics_fail(self):
        with self.assertRaisesRegex(MeasureError, "4 drivers lack parasitics"):
            parse_slacks(self.slow.replace("Found 0 unannotated", "Found 4 unannotated"), "slow")
        with self.assertRaisesRegex(MeasureError, "no parasitic annotation report"):
            parse_slacks("\n".join(self.slow.splitlines()[2:]), "slow")


class Script(unittest.TestCase):
    def test_derates_found(self):
        check_derates(FINAL_SDC)
        with self.assertRaisesRegex(MeasureError, "no single late derate of 1.05"):
            check_derates(FINAL_SDC.replace("-late 1.0500", "-late 1.0000"))
        with self.assertRaisesRegex(MeasureError, "no single early derate"):
            check_derates(FINAL_SDC.replace("-early", "-cell_delay -early"))

    def test_missing_tool_fails(self):
        print("flow: script without its tools", flush=True)
        environment = dict(os.environ, PATH="")
        result = subprocess.run(
            [sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
            capture_output=True, text=True, timeout=60,
        )
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stderr.strip(), "error: make is not on the PATH")
        self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
