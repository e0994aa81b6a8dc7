# Datasheet plot reader tests

import contextlib
import importlib.util
import io
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"
CONFIG = CASES / "config.toml"

specification = importlib.util.spec_from_file_location("datasheet_plots", ROOT / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

# 2026-12-25 12:00 UTC
STAMP = 1798200000


def write_wrdata(path, columns):
    # the layout of wrdata with wr_vecnames and wr_singlescale
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_cells(folder, extracted=True):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["* The cells of bench test"]
    lines += ["* ztc_core, extracted by the project"] if extracted else []
    lines += ["* ztc_core", ".subckt ztc_core vdda vss top", ".ends"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


def trim_currents():
    return 8e-6 + 0.07e-6 * np.arange(64)


def write_trim(folder):
    # each code held for its 10 us slot from 40 us on, after a ramp from zero
    edges = 40e-6 + 10e-6 * np.arange(64)
    time = np.concatenate(([0.0, 30e-6], np.ravel(np.column_stack((edges + 0.1e-6, edges + 9.9e-6)))))
    current = np.concatenate(([0.0, 9e-6], np.repeat(trim_currents(), 2)))
    write_cells(folder)
    write_wrdata(folder / "trim_tran.txt", {
        "time": time, "i(VIOUT)": current, "v(top)": np.full(time.size, 1.4), "v(xstart.kick)": np.zeros(time.size),
    })


def write_main(folder):
    # a ramp to 10 us, code 100000 until 70 us, then 100001
    time = np.linspace(0, 120e-6, 241)
    columns = {"time": time}
    codes = np.where(time < 70e-6, 32, 33)
    for bit in reversed(range(6)):
        columns[f"v(trim{bit})"] = 1.2 * ((codes >> bit) & 1)
    columns["v(vddd)"] = np.full(time.size, 1.2)
    columns["i(VIOUT)"] = 10e-6 * np.clip(time / 10e-6, 0, 1)
    columns["v(xdut.top)"] = 1.4 * np.clip(time / 10e-6, 0, 1)
    columns["v(pad)"] = np.where(time > 62.5e-6, 1.0, 0.0)
    write_cells(folder)
    write_wrdata(folder / "main.txt", columns)


def write_startup(folder):
    time = np.linspace(0, 100e-6, 101)
    write_cells(folder)
    write_wrdata(folder / "startup_tran.txt", {
        "time": time,
        "v(top)": 1.4 * np.clip(time / 12e-6, 0, 1),
        "i(VIOUT)": 10e-6 * np.clip(time / 12e-6, 0, 1),
        "v(xstart.kick)": np.zeros(time.size),
        "v(vdda)": 2.7 * np.clip(time / 10e-6, 0, 1),
    })


class Folder(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.spec = Path(folder.name) / "spec"
        shutil.copytree(CASES / "spec", self.spec)

    def complete(self):
        write_trim(self.spec / "trim" / "tt")
        write_main(self.spec / "main" / "tt")
        for sample in (10, 2):
            write_startup(self.spec / "startup" / f"slow_cold_sample_{sample}")
        for path in self.spec.rglob("*"):
            os.utime(path, (STAMP, STAMP))


class Rows(unittest.TestCase):
    def test_rows_from_config_and_include(self):
        rows = plots.bench_rows(CONFIG)
        self.assertEqual(rows["drift"], ["drift"])
        self.assertEqual(rows["loop"], ["loop_gain", "loop_damping"])
        self.assertEqual(sorted(rows), ["drift", "line", "loop", "main", "startup", "trim"])

    def test_missing_config(self):
        with self.assertRaisesRegex(plots.PlotError, "no such configuration file"):
            plots.bench_rows(CASES / "absent.toml")

    def test_row_without_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "config.toml"
            path.write_text('[[spec]]\nname = "drift"\nmax = 1\n')
            with self.assertRaisesRegex(plots.PlotError, "no name or figure"):
                plots.bench_rows(path)


class Values(Folder):
    def test_columns(self):
        values = plots.read_values(self.spec)
        self.assertEqual(len(values), 9)
        self.assertEqual(values[0], {"row": "drift", "where": "tt", "value": "47.6527", "unit": "ppm/C", "netlist": "configured"})

    def test_missing_column(self):
        path = self.spec / "values.csv"
        path.write_text(path.read_text().replace(",netlist", ",wiring"))
        with self.assertRaisesRegex(plots.PlotError, "no column netlist"):
            plots.read_values(self.spec)

    def test_missing_file(self):
        (self.spec / "values.csv").unlink()
        with self.assertRaisesRegex(plots.PlotError, "values.csv: no such file"):
            plots.read_values(self.spec)


class RunFolders(Folder):
    def test_plain_corner_first(self):
        (self.spec / "drift" / "tt_sample_1").mkdir()
        self.assertEqual(plots.pick_run(self.spec, "drift", "tt"), self.spec / "drift" / "tt")

    def test_lowest_sample(self):
        self.complete()
        self.assertEqual(plots.pick_run(self.spec, "startup", "slow_cold").name, "slow_cold_sample_2")

    def test_absent_corner(self):
        self.assertIsNone(plots.pick_run(self.spec, "drift", "fast_hot"))
        self.assertEqual([folder.name for folder in plots.corner_runs(self.spec, "drift")], ["tt", "slow_cold"])
        with self.assertRaisesRegex(plots.PlotError, "no run folder at tt, slow_cold, fast_hot"):
            plots.corner_runs(self.spec, "noise")

    def test_core_netlist(self):
        self.assertEqual(plots.core_netlist(self.spec / "drift" / "tt"), "extracted")
        self.assertEqual(plots.core_netlist(self.spec / "drift" / "slow_cold"), "schematic")
        (self.spec / "drift" / "tt" / "cells.spice").write_text("* The cells of bench logic\n")
        with self.assertRaisesRegex(plots.PlotError, "names no ztc_core"):
            plots.core_netlist(self.spec / "drift" / "tt")
        (self.spec / "drift" / "tt" / "cells.spice").unlink()
        with self.assertRaisesRegex(plots.PlotError, "cells.spice: no such file"):
            plots.core_netlist(self.spec / "drift" / "tt")


class Descriptions(Folder):
    def setUp(self):
        super().setUp()
        self.complete()
        self.rows = plots.bench_rows(CONFIG)
        self.values = plots.read_values(self.spec)

    def test_one_run(self):
        description = plots.describe(self.spec / "startup" / "slow_cold_sample_2", self.rows, self.values)
        self.assertEqual(description, {
            "bench": "startup", "place": "slow_cold sample 2", "core": "extracted",
            "netlist": "schematic", "date": "2026-12-25",
        })

    def test_labels_of_every_row_of_the_bench(self):
        description = plots.describe(self.spec / "loop" / "tt", self.rows, self.values)
        self.assertEqual(description["netlist"], "extracted/schematic")

    def test_no_row_at_that_place(self):
        write_cells(self.spec / "line" / "tt")
        with self.assertRaisesRegex(plots.PlotError, "no row of bench line at tt"):
            plots.describe(self.spec / "line" / "tt", self.rows, self.values)

    def test_caption_of_equal_runs(self):
        runs = [self.spec / "trim" / "tt"]
        self.assertEqual(
            plots.caption([plots.describe(folder, self.rows, self.values) for folder in runs]),
            "signoff run, trim at tt; ztc_core extracted, other blocks schematic; run of 2026-12-25",
        )

    def test_caption_of_differing_runs(self):
        runs = plots.corner_runs(self.spec, "drift")
        self.assertEqual(
            plots.caption([plots.describe(folder, self.rows, self.values) for folder in runs]),
            "signoff run, drift at tt, slow_cold; ztc_core tt extracted, slow_cold schematic, "
            "other blocks schematic; run of 2026-12-25",
        )


class Sweeps(Folder):
    def test_halves_joined_at_the_held_point(self):
        temps, current = plots.drift_series(self.spec / "drift" / "tt")
        np.testing.assert_array_equal(temps, [-20, 0, 27, 50, 85])
        np.testing.assert_allclose(current, [9.94e-6, 9.96e-6, 9.9843e-6, 9.99e-6, 9.97e-6], rtol=1e-5)

    def test_held_at_one_end(self):
        volts, current = plots.line_series(self.spec / "line" / "slow_cold")
        np.testing.assert_array_equal(volts, [2.7, 3.15, 3.6])
        self.assertAlmostEqual(current[0], 9.995e-6)

    def test_half_missing_in_the_middle(self):
        (self.spec / "drift" / "tt" / "drift_sweep_up.txt").unlink()
        with self.assertRaisesRegex(plots.PlotError, "runs -20 to 27, not -20 to 85"):
            plots.drift_series(self.spec / "drift" / "tt")

    def test_no_half(self):
        with self.assertRaisesRegex(plots.PlotError, "neither drift_sweep_down.txt nor drift_sweep_up.txt"):
            plots.drift_series(self.spec / "loop" / "tt")

    def test_wrong_scale(self):
        with self.assertRaisesRegex(plots.PlotError, "the scale is temp-sweep, not v-sweep"):
            plots.held_sweep(self.spec / "drift" / "tt", "drift_sweep", "v-sweep", -20, 85)

    def test_missing_column(self):
        path = self.spec / "line" / "slow_cold" / "line_sweep_up.txt"
        path.write_text(path.read_text().replace("i(viout)", "i(vdd)   "))
        with self.assertRaisesRegex(MeasureError, "no vector 'i\\(viout\\)'"):
            plots.line_series(self.spec / "line" / "slow_cold")


class Transients(Folder):
    def setUp(self):
        super().setUp()
        self.complete()

    def test_trim_codes(self):
        codes, currents = plots.trim_series(self.spec / "trim" / "tt")
        np.testing.assert_array_equal(codes, np.arange(64))
        np.testing.assert_allclose(currents, trim_currents(), rtol=1e-6)

    def test_trim_record_too_short(self):
        path = self.spec / "trim" / "tt" / "trim_tran.txt"
        path.write_text("\n".join(path.read_text().splitlines()[:-4]) + "\n")
        with self.assertRaisesRegex(MeasureError, "before the last code"):
            plots.trim_series(self.spec / "trim" / "tt")

    def test_loop_magnitude(self):
        frequency, magnitude = plots.loop_series(self.spec / "loop" / "tt")
        np.testing.assert_array_equal(frequency, [10, 1e4, 1e9])
        np.testing.assert_allclose(magnitude, [0.66, np.hypot(0.6, 0.3), 0.02])

    def test_loop_ratio_not_complex(self):
        path = self.spec / "loop" / "tt" / "loop_ac.txt"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(" ".join(line.split()[:2]) for line in lines) + "\n")
        with self.assertRaisesRegex(plots.PlotError, "ratio is not complex"):
            plots.loop_series(self.spec / "loop" / "tt")

    def test_startup_from_its_bench(self):
        data = plots.startup_series(self.spec / "startup" / "slow_cold_sample_2")
        self.assertEqual(data["time"].size, 101)
        self.assertAlmostEqual(data["vdda"][-1], 2.7)
        self.assertAlmostEqual(data["iout"][-1], 10e-6)

    def test_startup_from_main(self):
        data = plots.startup_series(self.spec / "main" / "tt")
        self.assertLessEqual(data["time"][-1], plots.MAIN_STARTUP_S)
        self.assertIsNone(data["vdda"])
        self.assertAlmostEqual(data["top"][-1], 1.4)

    def test_startup_falls_back_to_main(self):
        self.assertEqual(plots.startup_run(self.spec).name, "slow_cold_sample_2")
        shutil.rmtree(self.spec / "startup")
        self.assertEqual(plots.startup_run(self.spec), self.spec / "main" / "tt")

    def test_calibration_code(self):
        data = plots.calibration_series(self.spec / "main" / "tt")
        self.assertEqual(data["code"][0], 32)
        self.assertEqual(data["code"][-1], 33)
        self.assertEqual(data["code"][np.searchsorted(data["time"], 69e-6)], 32)
        self.assertAlmostEqual(data["pad"][-1], 1.0)

    def test_calibration_without_a_bit(self):
        path = self.spec / "main" / "tt" / "main.txt"
        path.write_text(path.read_text().replace("v(trim3)", "v(trimx)"))
        with self.assertRaisesRegex(MeasureError, "no vector 'v\\(trim3\\)'"):
            plots.calibration_series(self.spec / "main" / "tt")


class CommandLine(Folder):
    def run_main(self, *arguments):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            plots.main([str(argument) for argument in arguments])
        return output.getvalue()

    def test_reads_every_plot(self):
        self.complete()
        output = self.run_main(self.spec, "--config", CONFIG, "--no-draw")
        for name in ("drift", "line", "trim", "loop", "startup", "calibration"):
            self.assertIn(f"datasheet_plots: {name}: ", output)
        self.assertIn("datasheet_plots: startup: signoff run, startup at slow_cold sample 2;", output)

    def test_missing_input_fails(self):
        self.complete()
        (self.spec / "loop" / "tt" / "loop_ac.txt").unlink()
        with self.assertRaisesRegex(MeasureError, "loop_ac.txt: no such file"):
            self.run_main(self.spec, "--config", CONFIG, "--no-draw")

    def test_single_point_fails(self):
        self.complete()
        path = self.spec / "loop" / "tt" / "loop_ac.txt"
        path.write_text("\n".join(path.read_text().splitlines()[:2]) + "\n")
        with self.assertRaisesRegex(plots.PlotError, "1 point, too few to draw"):
            self.run_main(self.spec, "--config", CONFIG, "--no-draw")

    def test_missing_spec_folder(self):
        with self.assertRaisesRegex(plots.PlotError, "no such folder"):
            self.run_main(self.spec / "absent", "--config", CONFIG, "--no-draw")

    def test_missing_plotter(self):
        # an entry of None in sys.modules makes the import fail as if the package were absent
        with mock.patch.dict(sys.modules, {"matplotlib": None}):
            with self.assertRaisesRegex(plots.PlotError, "matplotlib is not installed"):
                self.run_main(self.spec, "--config", CONFIG)


if __name__ == "__main__":
    unittest.main()
