# Noise reader tests

import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import MeasureError, device_contributions, integrated_rms, read_ascii_raw

CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
KELVIN = 300.15
R_SERIES = 10e3
R_SHUNT = 1e6
CAPACITANCE = 100e-12

RC_RAW = None


def setUpModule():
    """Simulate the RC case deck once, so the readers see ngspice's own output."""
    global RC_RAW
    folder = Path(tempfile.mkdtemp(prefix="noise_rc_"))
    unittest.addModuleCleanup(shutil.rmtree, folder)
    shutil.copy(CASES / "noise_rc.spice", folder)
    print(f"\ntest_noise: simulating noise_rc.spice in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "noise_rc.spice"], cwd=folder, capture_output=True, text=True)
    RC_RAW = folder / "noise_rc.raw"
    if result.returncode != 0 or not RC_RAW.exists():
        raise RuntimeError(f"ngspice did not write noise_rc.raw (exit {result.returncode}): {result.stderr[-500:]}")


def rc_density(frequency, resistance):
    # one resistor's thermal noise at the shunt node of the case deck
    parallel = R_SERIES * R_SHUNT / (R_SERIES + R_SHUNT)
    impedance = parallel / np.abs(1 + 2j * np.pi * frequency * parallel * CAPACITANCE)
    return np.sqrt(4 * BOLTZMANN * KELVIN / resistance) * impedance


class RawFile(unittest.TestCase):
    def setUp(self):
        self.plot, self.names, self.table = read_ascii_raw(RC_RAW)

    def test_header(self):
        self.assertEqual(self.plot, "Noise Spectral Density Curves")
        self.assertEqual(self.names[:3], ["frequency", "inoise_spectrum", "onoise_r1"])
        self.assertIn("onoise_spectrum", self.names)
        self.assertEqual(self.table.shape, (51, len(self.names)))

    def test_frequencies(self):
        np.testing.assert_allclose(self.table[:, 0], np.logspace(3, 8, 51), rtol=1e-9)

    def test_output_density(self):
        frequency = self.table[:, 0]
        expected = np.hypot(rc_density(frequency, R_SERIES), rc_density(frequency, R_SHUNT))
        np.testing.assert_allclose(self.table[:, self.names.index("onoise_spectrum")], expected, rtol=1e-3)


class Contributions(unittest.TestCase):
    def setUp(self):
        _, self.names, self.table = read_ascii_raw(RC_RAW)

    def test_devices_without_their_parts(self):
        devices = device_contributions(self.names, self.table)
        self.assertEqual(sorted(devices), ["r1", "r2"])
        frequency = self.table[:, 0]
        np.testing.assert_allclose(devices["r1"], rc_density(frequency, R_SERIES), rtol=1e-3)
        np.testing.assert_allclose(devices["r2"], rc_density(frequency, R_SHUNT), rtol=1e-3)

    def test_missing_device(self):
        keep = [index for index, name in enumerate(self.names) if not name.startswith("onoise_r1")]
        with self.assertRaisesRegex(MeasureError, "missing or negative"):
            device_contributions([self.names[index] for index in keep], self.table[:, keep])

    def test_negative_and_nan(self):
        column = self.names.index("onoise_r2_thermal")
        for value, pattern in ((-1e-9, "negative"), (np.nan, "not finite")):
            with self.subTest(pattern=pattern):
                table = self.table.copy()
                table[5, column] = value
                with self.assertRaisesRegex(MeasureError, pattern):
                    device_contributions(self.names, table)

    def test_no_summary(self):
        keep = [self.names.index(name) for name in ("frequency", "inoise_spectrum", "onoise_spectrum")]
        with self.assertRaisesRegex(MeasureError, "no device contributions"):
            device_contributions([self.names[index] for index in keep], self.table[:, keep])

    def test_no_output(self):
        keep = [index for index, name in enumerate(self.names) if name != "onoise_spectrum"]
        with self.assertRaisesRegex(MeasureError, "no vector onoise_spectrum"):
            device_contributions([self.names[index] for index in keep], self.table[:, keep])


class Integral(unittest.TestCase):
    def test_white(self):
        frequency = np.array([10.0, 1e6])
        self.assertAlmostEqual(integrated_rms(frequency, [3e-12, 3e-12]) / (3e-12 * np.sqrt(1e6 - 10)), 1, places=9)

    def test_flicker(self):
        # 1 pA/rtHz at 1 Hz falling as 1/f in power, over six decades
        frequency = np.array([1.0, 1e6])
        density = 1e-12 / np.sqrt(frequency)
        self.assertAlmostEqual(integrated_rms(frequency, density) / (1e-12 * np.sqrt(np.log(1e6))), 1, places=9)

    def test_steeper_than_flicker(self):
        frequency = np.array([1.0, 1e3, 1e6])
        density = 1e-12 * frequency ** -0.6
        exact = 1e-12 * np.sqrt((1 - 1e6 ** -0.2) / 0.2)
        self.assertAlmostEqual(integrated_rms(frequency, density) / exact, 1, places=9)

    def test_rc_case_against_kt_over_c(self):
        _, names, table = read_ascii_raw(RC_RAW)
        frequency = table[:, 0]
        parallel = R_SERIES * R_SHUNT / (R_SERIES + R_SHUNT)
        corner = 1 / (2 * np.pi * parallel * CAPACITANCE)
        exact = np.sqrt(BOLTZMANN * KELVIN / CAPACITANCE * 2 / np.pi
                        * (np.arctan(frequency[-1] / corner) - np.arctan(frequency[0] / corner)))
        self.assertAlmostEqual(integrated_rms(frequency, table[:, names.index("onoise_spectrum")]) / exact, 1, delta=0.005)

    def test_bad_axis_and_values(self):
        frequency = np.array([1.0, 10.0, 100.0])
        cases = {
            "rise strictly": (frequency[::-1], [1.0, 1.0, 1.0]),
            "positive": (np.array([0.0, 10.0, 100.0]), [1.0, 1.0, 1.0]),
            "density must be positive": (frequency, [1.0, 0.0, 1.0]),
            "lengths differ": (frequency, [1.0, 1.0]),
            "at least 2": (frequency[:1], [1.0]),
        }
        for pattern, (axis, values) in cases.items():
            with self.subTest(pattern=pattern):
                with self.assertRaisesRegex(MeasureError, pattern):
                    integrated_rms(axis, values)


class BadRawFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.lines = RC_RAW.read_text().splitlines()

    def write(self, lines):
        path = Path(self.folder.name) / "case.raw"
        path.write_text("\n".join(lines) + "\n")
        return path

    def assert_fails(self, lines, pattern):
        with self.assertRaisesRegex(MeasureError, pattern):
            read_ascii_raw(self.write(lines))

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "no such file"):
            read_ascii_raw(Path(self.folder.name) / "absent.raw")

    def test_not_a_raw_file(self):
        self.assert_fails(["frequency onoise_spectrum", "1 2"], "not an ASCII raw file")

    def test_complex_plot(self):
        self.assert_fails([line.replace("Flags: real", "Flags: complex") for line in self.lines], "only a real plot")

    def test_truncated_values(self):
        self.assert_fails(self.lines[:-3], "numbers for 51 points")

    def test_variable_list_short(self):
        variables = self.lines.index("Variables:")
        self.assert_fails(self.lines[:variables + 3] + self.lines[variables + 4:], "expected variable 2")

    def test_garbled_number(self):
        lines = list(self.lines)
        last = max(index for index, line in enumerate(lines) if line.strip())
        lines[last] = "\tgarbled"
        self.assert_fails(lines, "could not convert")


if __name__ == "__main__":
    unittest.main()
