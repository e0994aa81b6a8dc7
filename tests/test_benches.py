# Drift and line bench tests

import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

specification = importlib.util.spec_from_file_location("top_dc", BENCHES / "top_dc.py")
top_dc = importlib.util.module_from_spec(specification)
specification.loader.exec_module(top_dc)

NETLIST = """\
* two levels below the bench
.subckt mektrimbias vdda vss iout trim
+ cmp_hi
xcore vdda vss net_top iout
+ trim ztc_core  $ core
xcmp vdda vss net_top cmp_hi comparator w=1u
.ends mektrimbias

.SUBCKT ztc_core vdda vss top iout short
XM1 iout top inner vss sg13_hv_nmos w=1u l=2u
XR1 inner vss vss rppd w=1u l=10u
.ENDS

.subckt comparator vdda vss inp out
XM1 out inp vss vss sg13_hv_nmos w=1u l=1u
.ends
"""


class SarSearch(unittest.TestCase):
    def test_every_target(self):
        # the pad rises with the code, so the search keeps the largest code at or below target
        for target in range(64):
            with self.subTest(target=target):
                self.assertEqual(top_dc.sar_search(lambda code: code > target), target)

    def test_trial_sequence(self):
        trials = []

        def pad_high(code):
            trials.append(code)
            return code > 37

        self.assertEqual(top_dc.sar_search(pad_high), 37)
        self.assertEqual(trials, [0b100000, 0b110000, 0b101000, 0b100100, 0b100110, 0b100101])

    def test_rails(self):
        self.assertEqual(top_dc.sar_search(lambda code: True), 0)
        self.assertEqual(top_dc.sar_search(lambda code: False), 63)


class Netlist(unittest.TestCase):
    def setUp(self):
        self.cells = top_dc.subcircuits(NETLIST, "test")

    def test_ports_and_instances(self):
        self.assertEqual(sorted(self.cells), ["comparator", "mektrimbias", "ztc_core"])
        self.assertEqual(self.cells["mektrimbias"]["ports"], ["vdda", "vss", "iout", "trim", "cmp_hi"])
        core = self.cells["mektrimbias"]["instances"][0]
        self.assertEqual(core, {"name": "xcore", "nodes": ["vdda", "vss", "net_top", "iout", "trim"], "cell": "ztc_core"})
        self.assertEqual(self.cells["mektrimbias"]["instances"][1]["cell"], "comparator")
        self.assertTrue(self.cells["ztc_core"]["text"].startswith(".SUBCKT ztc_core"))
        self.assertTrue(self.cells["ztc_core"]["text"].endswith(".ENDS"))

    def test_port_takes_the_outer_net(self):
        self.assertEqual(top_dc.flat_node(self.cells, ("xdut", "xcore"), "top"), "xdut.net_top")

    def test_inner_node_keeps_its_path(self):
        self.assertEqual(top_dc.flat_node(self.cells, ("xdut", "xcore"), "inner"), "xdut.xcore.inner")

    def test_top_port_is_refused(self):
        with self.assertRaisesRegex(top_dc.BenchError, "top port iout"):
            top_dc.flat_node(self.cells, ("xdut", "xcore"), "iout")

    def test_missing_instance(self):
        with self.assertRaisesRegex(top_dc.BenchError, "no instance xstart"):
            top_dc.flat_node(self.cells, ("xdut", "xstart"), "top")

    def test_port_count_mismatch(self):
        cells = top_dc.subcircuits(NETLIST.replace("+ trim ztc_core", "+ ztc_core"), "test")
        with self.assertRaisesRegex(top_dc.BenchError, "wires 4 nodes to 5 ports"):
            top_dc.flat_node(cells, ("xdut", "xcore"), "top")

    def test_unterminated_subcircuit(self):
        with self.assertRaisesRegex(top_dc.BenchError, "has no .ends"):
            top_dc.subcircuits(NETLIST.rsplit(".ends", 1)[0], "test")

    def test_nested_subcircuit(self):
        with self.assertRaisesRegex(top_dc.BenchError, "inside .subckt"):
            top_dc.subcircuits(".subckt a x\n.subckt b y\n.ends\n.ends\n", "test")


class CommandExit(unittest.TestCase):
    """Each bench must exit non-zero, with no figure, when it cannot run."""

    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def settings(self, header):
        return {
            "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(ROOT / "spice" / "ztc_core.spice"),
            "SIGNOFF_DIR": str(self.folder),
            "SIGNOFF_CORNER": "tt",
            "SIGNOFF_VDD": "3.3",
            "SIGNOFF_TEMP": "27",
            "SIGNOFF_VDDD": "1.2",
        }

    def run_bench(self, bench, settings):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        environment.update(settings)
        return subprocess.run(
            [sys.executable, str(BENCHES / bench)],
            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
        )

    def assert_failed(self, result, pattern):
        self.assertNotEqual(result.returncode, 0, result.stdout)
        self.assertRegex(result.stderr, pattern)
        self.assertNotRegex(result.stdout, r"(tc_ppm|sens_pct_per_v|code) = ")

    def test_outside_signoff(self):
        for bench in ("drift.py", "line.py"):
            with self.subTest(bench=bench):
                self.assert_failed(self.run_bench(bench, {}), r"^error: SIGNOFF_HEADER, .* not set")

    def test_garbled_supply(self):
        settings = self.settings(self.folder / "header.spice")
        (self.folder / "header.spice").write_text("* empty header\n")
        settings["SIGNOFF_VDD"] = "3.3V"
        self.assert_failed(self.run_bench("line.py", settings), r"^error: SIGNOFF_VDD is not a number")

    def test_failed_simulation(self):
        # a header whose models cannot be found stops ngspice in the first operating point
        header = self.folder / "header.spice"
        header.write_text(f".include {self.folder / 'absent_models.lib'}\n.temp 27\n.param vdd=3.3\n.param vddd=1.2\n")
        for bench in ("drift.py", "line.py"):
            with self.subTest(bench=bench):
                result = self.run_bench(bench, self.settings(header))
                self.assert_failed(result, r"^error: \w+_cal_100000_start: ngspice failed \(Error: Could not find include file")


if __name__ == "__main__":
    unittest.main()
