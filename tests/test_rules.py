# Rule script tests

import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "rules.py"
TOP = "core"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)

# An NMOS area with its tie, a PMOS area in its well and a Metal1 pad, far
# from every case, so each case is a whole core.
BASE = [
    (ACTIV, (-200, -200), (-199, -199)),
    (ACTIV, (-197, -200), (-196, -199)),
    (PSD, (-197.5, -200.5), (-195.5, -198.5)),
    (NWELL, (-200, -190), (-190, -180)),
    (ACTIV, (-196, -186), (-195, -185)),
    (PSD, (-196.5, -186.5), (-194.5, -184.5)),
    (METAL[1], (-200, -220), (-199, -219)),
]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1), (x2, y2))]


def tie(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1), (x2, y2)), (PSD, (x1 - 0.1, y1 - 0.1), (x2 + 0.1, y2 + 0.1))]


def pair(layer, width, run, gap, neighbour=0.2, wide_first=True):
    """A wide line along y with a narrower neighbour gap um to its right."""
    wide = (layer, (0, 0), (width, run))
    other = (layer, (width + gap, 0), (width + gap + neighbour, run))
    return [wide, other] if wide_first else [other, wide]


class RuleScript(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = Path(folder.name)

    def draw(self, shapes, name="case.gds", base=True, top=TOP):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(top)
        for (layer, datatype), low, high in (BASE if base else []) + shapes:
            cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
        path = self.folder / name
        library.write_gds(path)
        return path

    def run_rules(self, path, top=TOP, netlist=None):
        options = ["--netlist", str(netlist)] if netlist else []
        result = subprocess.run([sys.executable, str(SCRIPT), str(path), top, *options],
                                capture_output=True, text=True, timeout=120)
        figures = {}
        for line in result.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if equals:
                figures[name] = float(value)
        return result, figures

    def figures(self, shapes):
        result, figures = self.run_rules(self.draw(shapes))
        self.assertEqual(result.returncode, 0, result.stderr)
        return figures

    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertRegex(result.stderr, message)
        self.assertNotIn(" = ", result.stdout)


class Latchup(RuleScript):
    def test_base_passes(self):
        figures = self.figures([])
        self.assertEqual(figures["lu_b_violations"], 0)
        self.assertEqual(figures["metal_space_violations"], 0)

    def test_tie_19um_passes(self):
        # the far edge of the N+ area lies 19 um from the tie
        figures = self.figures(tie(0, 0, 1, 1) + nplus(19.5, 0, 20, 1))
        self.assertEqual(figures["lu_b_violations"], 0)

    def test_tie_21um_fails(self):
        figures = self.figures(tie(0, 0, 1, 1) + nplus(21.5, 0, 22, 1))
        self.assertEqual(figures["lu_b_violations"], 1)

    def test_every_part_counts(self):
        # one strip that starts 1 um from the tie and runs 30 um on
        result, figures = self.run_rules(self.draw(tie(0, 0, 1, 1) + nplus(2, 0, 32, 1)))
        self.assertEqual(figures["lu_b_violations"], 1)
        self.assertRegex(result.stdout, r"LU\.b violation at \(26\.500, 0\.500\) um: 11\.000 um2")

    def test_distance_is_euclidean(self):
        # 14 um apart in x and in y is 19.8 um, 15 um in both is 21.2 um
        near = self.figures(tie(0, 0, 1, 1) + nplus(14.9, 14.9, 15, 15))
        far = self.figures(tie(0, 0, 1, 1) + nplus(15.9, 15.9, 16, 16))
        self.assertEqual(near["lu_b_violations"], 0)
        self.assertEqual(far["lu_b_violations"], 1)

    def test_area_in_well_is_left_out(self):
        figures = self.figures([(NWELL, (-2, -2), (6, 6))] + nplus(0, 0, 1, 1))
        self.assertEqual(figures["lu_b_violations"], 0)

    def test_pmos_area_is_no_tie(self):
        pmos = [(NWELL, (-2, -2), (4, 4))] + tie(0, 0, 1, 1)
        figures = self.figures(pmos + nplus(10, 0, 11, 1))
        self.assertEqual(figures["lu_b_violations"], 1)

    def test_each_area_counts(self):
        figures = self.figures(tie(0, 0, 1, 1) + nplus(30, 0, 31, 1) + nplus(0, 30, 1, 31) + nplus(5, 0, 6, 1))
        self.assertEqual(figures["lu_b_violations"], 2)


class WideMetal(RuleScript):
    def check(self, shapes, layer_name, expected):
        figures = self.figures(shapes)
        self.assertEqual(figures[f"{layer_name}_space_violations"], expected)
        self.assertEqual(figures["metal_space_violations"], expected)

    def both_orders(self, layer, layer_name, width, run, gap, expected, neighbour=0.2):
        for wide_first in (True, False):
            with self.subTest(layer=layer_name, gap=gap, wide_first=wide_first):
                self.check(pair(layer, width, run, gap, neighbour, wide_first), layer_name, expected)

    def test_metal1_021_fails(self):
        self.both_orders(METAL[1], "metal1", 0.4, 2, 0.21, 1)

    def test_metal1_023_passes(self):
        self.both_orders(METAL[1], "metal1", 0.4, 2, 0.23, 0)

    def test_metal1_neighbour_on_left(self):
        for wide_first in (True, False):
            with self.subTest(wide_first=wide_first):
                wide = (METAL[1], (0, 0), (0.4, 2))
                other = (METAL[1], (-0.41, 0), (-0.21, 2))
                self.check([wide, other] if wide_first else [other, wide], "metal1", 1)

    def test_metal1_neighbour_above(self):
        wide = (METAL[1], (0, 0), (2, 0.4))
        other = (METAL[1], (0, 0.61), (2, 0.81))
        self.check([other, wide], "metal1", 1)

    def test_narrow_lines_pass(self):
        self.both_orders(METAL[1], "metal1", 0.2, 2, 0.21, 0)

    def test_width_at_limit_passes(self):
        # a line of exactly 0.3 um is not wider than 0.3 um
        self.both_orders(METAL[1], "metal1", 0.3, 2, 0.21, 0)

    def test_short_run_passes(self):
        self.both_orders(METAL[1], "metal1", 0.4, 0.9, 0.21, 0)

    def test_run_is_the_overlap(self):
        # 2 um lines, shifted so that they overlap by 0.9 um
        wide = (METAL[1], (0, 0), (0.4, 2))
        other = (METAL[1], (0.61, 1.1), (0.81, 3.1))
        self.check([wide, other], "metal1", 0)
        other = (METAL[1], (0.61, 0.9), (0.81, 2.9))
        self.check([wide, other], "metal1", 1)

    def test_upper_metals(self):
        for number in (2, 3, 4, 5):
            name = f"metal{number}"
            self.both_orders(METAL[number], name, 0.4, 2, 0.23, 1)
            self.both_orders(METAL[number], name, 0.4, 2, 0.25, 0)
            self.both_orders(METAL[number], name, 0.39, 2, 0.23, 0)

    def test_wide_10um(self):
        for number, name in ((1, "metal1"), (3, "metal3")):
            self.both_orders(METAL[number], name, 10.5, 12, 0.55, 1, neighbour=1)
            self.both_orders(METAL[number], name, 10.5, 12, 0.65, 0, neighbour=1)
            self.both_orders(METAL[number], name, 10.5, 9.5, 0.55, 0, neighbour=1)
            self.both_orders(METAL[number], name, 9.5, 12, 0.55, 0, neighbour=1)

    def test_topmetal2(self):
        self.both_orders(TOPMETAL2, "topmetal2", 6, 60, 4.5, 1, neighbour=2)
        self.both_orders(TOPMETAL2, "topmetal2", 6, 60, 5.5, 0, neighbour=2)
        self.both_orders(TOPMETAL2, "topmetal2", 6, 45, 4.5, 0, neighbour=2)
        self.both_orders(TOPMETAL2, "topmetal2", 4.5, 60, 4.5, 0, neighbour=2)

    def test_both_wide_count_once(self):
        wide = (METAL[2], (0, 0), (0.5, 2))
        other = (METAL[2], (0.73, 0), (1.23, 2))
        self.check([wide, other], "metal2", 1)

    def test_each_neighbour_counts(self):
        lines = pair(METAL[1], 0.4, 2, 0.21) + [(METAL[1], (-0.41, 0), (-0.21, 2))]
        self.check(lines, "metal1", 2)

    def test_detail_gives_place(self):
        result, _ = self.run_rules(self.draw(pair(METAL[1], 0.4, 2, 0.21)))
        self.assertRegex(result.stdout, r"M1\.e violation on Metal1 at \(0\.505, 1\.000\) um: space 0\.210 um")


class Netlist(RuleScript):
    def netlist(self, lines, top=TOP):
        path = self.folder / "cells.spice"
        path.write_text(f"* cells\n.subckt {top} vdda vss out\n" + "".join(f"{line}\n" for line in lines) + ".ends\n")
        return path

    def test_nmos_alone_needs_no_well(self):
        shapes = tie(0, 0, 1, 1) + nplus(3, 0, 4, 1) + [(METAL[1], (0, 0), (1, 1))]
        netlist = self.netlist(["XM1 out vss vss vss sg13_hv_nmos w=1u l=1u"])
        result, figures = self.run_rules(self.draw(shapes, base=False), netlist=netlist)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("1 NMOS, 0 PMOS", result.stdout)
        self.assertEqual(figures["lu_b_violations"], 0)

    def test_pmos_needs_well(self):
        shapes = tie(0, 0, 1, 1) + nplus(3, 0, 4, 1) + [(METAL[1], (0, 0), (1, 1))]
        netlist = self.netlist(["XM1 out vss vss vss sg13_hv_nmos w=1u l=1u", "XM2 out vss vdda vdda sg13_hv_pmos w=1u l=1u"])
        result, _ = self.run_rules(self.draw(shapes, base=False), netlist=netlist)
        self.assertFails(result, r"has no NWell \(31/0\)")

    def test_nmos_needs_nplus(self):
        shapes = tie(0, 0, 1, 1) + [(METAL[1], (0, 0), (1, 1))]
        netlist = self.netlist(["XM1 out vss vss vss sg13_hv_nmos w=1u l=1u"])
        result, _ = self.run_rules(self.draw(shapes, base=False), netlist=netlist)
        self.assertFails(result, r"no N\+ area outside the wells, though the netlist holds 1 NMOS")

    def test_resistors_alone_need_no_activ(self):
        netlist = self.netlist(["XR1 out vss vss rppd w=1u l=10u", "* XM1 out vss vss vss sg13_hv_nmos w=1u l=1u"])
        result, figures = self.run_rules(self.draw([(METAL[1], (0, 0), (1, 1))], base=False), netlist=netlist)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures["lu_b_violations"], 0)

    def test_missing_netlist(self):
        result, _ = self.run_rules(self.draw([]), netlist=self.folder / "absent.spice")
        self.assertFails(result, r"^error: .*absent\.spice: no such file")

    def test_other_cell(self):
        netlist = self.netlist(["XM1 out vss vss vss sg13_hv_nmos w=1u l=1u"], top="core_b")
        result, _ = self.run_rules(self.draw([]), netlist=netlist)
        self.assertFails(result, r"^error: .*no subcircuit core, so the netlist is not this cell's")


class BadInput(RuleScript):
    def test_missing_file(self):
        result, _ = self.run_rules(self.folder / "absent.gds")
        self.assertFails(result, r"^error: .*absent\.gds: no such file")

    def test_not_gds(self):
        path = self.folder / "core.gds"
        path.write_text("* not a layout\n")
        result, _ = self.run_rules(path)
        self.assertFails(result, r"^error: .*core\.gds: not a GDSII stream")

    def test_truncated_gds(self):
        path = self.draw([])
        path.write_bytes(path.read_bytes()[:60])
        result, _ = self.run_rules(path)
        self.assertFails(result, r"^error: .*unreadable GDS")

    def test_missing_top_cell(self):
        result, _ = self.run_rules(self.draw([]), top="ztc_core")
        self.assertFails(result, r"^error: .*no cell ztc_core; the top cells are core")

    def test_no_activ(self):
        result, _ = self.run_rules(self.draw([(NWELL, (0, 0), (5, 5)), (METAL[1], (0, 0), (1, 1))], base=False))
        self.assertFails(result, r"^error: .*has no Activ \(1/0\)")

    def test_no_nwell(self):
        shapes = tie(0, 0, 1, 1) + nplus(3, 0, 4, 1) + [(METAL[1], (0, 0), (1, 1))]
        result, _ = self.run_rules(self.draw(shapes, base=False))
        self.assertFails(result, r"^error: .*has no NWell \(31/0\)")

    def test_no_upper_metal_is_fine(self):
        result, figures = self.run_rules(self.draw([]))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("Metal5: no shapes, nothing to check", result.stdout)
        self.assertEqual(figures["metal5_space_violations"], 0)


if __name__ == "__main__":
    unittest.main()
