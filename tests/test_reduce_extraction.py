# Extraction reduction tests

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from reduce_extraction import ReduceError, reduce  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell a b vss
X0 a b vss rppd l=5u w=1u b=0
Cw0 a b 5e-17
Cw1 a vss 2e-15
Cw2 b a 3e-15
Cw3 b c 2e-17
.ends cell
"""


def capacitors(text):
    # total capacitance of each net to every other net and to vss
    totals = {}
    for line in text.splitlines():
        if line.startswith("C"):
            _, first, second, value = line.split()
            for net in (first, second):
                totals[net] = totals.get(net, 0.0) + float(value)
    return totals


class Reduce(unittest.TestCase):
    def test_small_couplings_move_to_ground(self):
        print("reduce: small couplings", flush=True)
        reduced, moved = reduce(NETLIST, 1e-16)
        self.assertEqual(moved, 2)
        self.assertNotIn("Cw0 ", reduced)
        self.assertNotIn("Cw3 ", reduced)
        self.assertIn("Cw2 b a 3e-15", reduced)
        self.assertIn("Cw1 a vss 2e-15", reduced)
        self.assertIn("Cg0 a vss 5e-17", reduced)
        self.assertIn("Cg1 b vss 7e-17", reduced)
        self.assertIn("Cg2 c vss 2e-17", reduced)

    def test_every_net_keeps_its_total(self):
        before = capacitors(NETLIST)
        after = capacitors(reduce(NETLIST, 1e-16)[0])
        for net in ("a", "b", "c"):
            with self.subTest(net=net):
                self.assertAlmostEqual(after[net] / before[net], 1.0, places=9)
        # vss gains exactly the moved capacitance, twice over for each coupling
        self.assertAlmostEqual((after["vss"] - before["vss"]) * 1e18, 2 * (50 + 20), places=6)

    def test_threshold_is_exclusive_and_scales(self):
        self.assertEqual(reduce(NETLIST, 5e-17)[1], 1)
        self.assertEqual(reduce(NETLIST, 1e-14)[1], 3)

    def test_added_lines_stay_inside_the_cell(self):
        reduced, _ = reduce(NETLIST, 1e-16)
        lines = reduced.splitlines()
        self.assertTrue(lines[-1].startswith(".ends"))
        self.assertLess(max(i for i, line in enumerate(lines) if line.startswith("Cg")), len(lines) - 1)

    def test_garbled_inputs_fail(self):
        cases = {
            "not a number": NETLIST.replace("5e-17", "five"),
            "not a capacitor": NETLIST.replace("Cw3 b c 2e-17", "Cw3 b 2e-17"),
            "negative": NETLIST.replace("5e-17", "-5e-17"),
            "exactly one .subckt": NETLIST.replace(".ends cell\n", ""),
        }
        for pattern, text in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(ReduceError, pattern):
                    reduce(text, 1e-16)
        with self.assertRaisesRegex(ReduceError, "positive"):
            reduce(NETLIST, 0)

    def test_missing_file_fails(self):
        print("reduce: missing file", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, str(ROOT / "scripts/reduce_extraction.py"), str(Path(folder) / "none.spice"), str(Path(folder) / "out.spice")],
                capture_output=True, text=True,
            )
            self.assertEqual(result.returncode, 1)
            self.assertIn("error:", result.stderr)
            self.assertFalse((Path(folder) / "out.spice").exists())


if __name__ == "__main__":
    unittest.main()
