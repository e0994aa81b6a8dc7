# wrdata reader tests

import tempfile
import unittest
from pathlib import Path

import numpy as np

from measure import MeasureError, read_named_row, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
RESISTANCE = 10e3
CAPACITANCE = 100e-12


class TransientFile(unittest.TestCase):
    def setUp(self):
        self.data = read_wrdata(CASES / "tran_rc.txt")

    def test_names_in_file_order(self):
        self.assertEqual(list(self.data), ["time", "v(in)", "v(out)", "i(vin)"])

    def test_vectors_are_real(self):
        for name, vector in self.data.items():
            self.assertEqual(vector.dtype, np.float64, name)
            self.assertEqual(len(vector), 41, name)

    def test_rc_step_response(self):
        # the pulse crosses mid-level 0.5 ns after 1 us
        time = self.data["time"]
        after = time > 1.2e-6
        expected = 1 - np.exp(-(time[after] - 1.0005e-6) / (RESISTANCE * CAPACITANCE))
        np.testing.assert_allclose(self.data["v(out)"][after], expected, atol=2e-3)

    def test_source_current_sign(self):
        expected = -(self.data["v(in)"] - self.data["v(out)"]) / RESISTANCE
        np.testing.assert_allclose(self.data["i(vin)"], expected, rtol=1e-4, atol=1e-10)


class AcFile(unittest.TestCase):
    def setUp(self):
        self.data = read_wrdata(CASES / "ac_rc.txt")
        frequency = self.data["frequency"]
        self.response = 1 / (1 + 2j * np.pi * frequency * RESISTANCE * CAPACITANCE)

    def test_complex_pairs_and_real_columns(self):
        self.assertEqual(list(self.data), ["frequency", "v(out)", "gain_db", "i(vin)"])
        self.assertEqual(self.data["frequency"].dtype, np.float64)
        self.assertEqual(self.data["gain_db"].dtype, np.float64)
        self.assertEqual(self.data["v(out)"].dtype, np.complex128)
        self.assertEqual(self.data["i(vin)"].dtype, np.complex128)

    def test_low_pass_response(self):
        np.testing.assert_allclose(self.data["v(out)"], self.response, rtol=1e-6)

    def test_real_column_matches_complex_one(self):
        np.testing.assert_allclose(
            self.data["gain_db"], 20 * np.log10(np.abs(self.data["v(out)"])), atol=1e-6
        )

    def test_source_current(self):
        expected = -(1 - self.response) / RESISTANCE
        np.testing.assert_allclose(self.data["i(vin)"], expected, rtol=1e-6)


class Selection(unittest.TestCase):
    def test_selected_names_keep_caller_spelling(self):
        data = read_wrdata(CASES / "ac_rc.txt", ["I(VIN)", "gain_db"])
        self.assertEqual(list(data), ["frequency", "I(VIN)", "gain_db"])

    def test_single_name_as_string(self):
        data = read_wrdata(CASES / "tran_rc.txt", "v(out)")
        self.assertEqual(list(data), ["time", "v(out)"])

    def test_absent_name(self):
        with self.assertRaisesRegex(MeasureError, "no vector 'v\\(missing\\)'"):
            read_wrdata(CASES / "tran_rc.txt", ["v(out)", "v(missing)"])


class BadFiles(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.lines = (CASES / "tran_rc.txt").read_text().splitlines()

    def write(self, lines):
        path = Path(self.folder.name) / "case.txt"
        path.write_text("\n".join(lines) + "\n")
        return path

    def replace_field(self, row, column, text):
        lines = list(self.lines)
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " ".join(fields)
        return self.write(lines)

    def assert_fails(self, path, pattern):
        with self.assertRaisesRegex(MeasureError, pattern):
            read_wrdata(path)

    def test_missing_file(self):
        self.assert_fails(Path(self.folder.name) / "absent.txt", "no such file")

    def test_empty_file(self):
        self.assert_fails(self.write([]), "empty")
        self.assert_fails(self.write(["", "   "]), "empty")

    def test_header_only(self):
        self.assert_fails(self.write(self.lines[:1]), "no data rows")

    def test_no_vector_names(self):
        self.assert_fails(self.write(self.lines[1:]), "set wr_vecnames")

    def test_row_too_short(self):
        lines = list(self.lines)
        lines[5] = " ".join(lines[5].split()[:-1])
        self.assert_fails(self.write(lines), ":6: 3 values under a header of 4")

    def test_row_too_long(self):
        lines = list(self.lines)
        lines[7] += " 1.0"
        self.assert_fails(self.write(lines), ":8: 5 values")

    def test_header_short_of_a_name(self):
        lines = list(self.lines)
        lines[0] = " ".join(lines[0].split()[:-1])
        self.assert_fails(self.write(lines), "values under a header of 3")

    def test_not_a_number(self):
        self.assert_fails(self.replace_field(3, 2, "0.5V"), "'0.5V' is not a number")

    def test_nan_and_infinity(self):
        for text in ("nan", "-nan", "inf", "-inf"):
            with self.subTest(text=text):
                self.assert_fails(self.replace_field(4, 1, text), f"v\\(in\\) is {text}")

    def test_without_single_scale(self):
        lines = ["v-sweep v(g) v-sweep i(vd)", "0 0 0 1e-9", "1 1 1 1e-6"]
        self.assert_fails(self.write(lines), "set wr_singlescale")

    def test_repeated_name(self):
        lines = ["time v(a) v(b) v(a)", "0 1 2 3", "1 1 2 3"]
        self.assert_fails(self.write(lines), "'v\\(a\\)' appears twice")

    def test_blank_lines_between_segments_are_skipped(self):
        lines = self.lines[:10] + [""] + self.lines[10:]
        self.assertEqual(len(read_wrdata(self.write(lines))["time"]), 41)


if __name__ == "__main__":
    unittest.main()


class NamedRow(unittest.TestCase):
    def write(self, folder, text):
        path = Path(folder) / "op.txt"
        path.write_text(text)
        return path

    def test_values_in_order(self):
        with tempfile.TemporaryDirectory() as folder:
            path = self.write(folder, "top iout kick\n1.397 1.0e-05 2e-11\n")
            self.assertEqual(read_named_row(path, ["top", "iout", "kick"]), [1.397, 1e-05, 2e-11])

    def test_garbled_files_fail(self):
        cases = {
            "swapped names": "iout top kick\n1 2 3\n",
            "short row": "top iout kick\n1 2\n",
            "second row": "top iout kick\n1 2 3\n4 5 6\n",
            "header only": "top iout kick\n",
            "not a number": "top iout kick\n1 nan? 3\n",
        }
        for case, text in cases.items():
            with self.subTest(case=case), tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(MeasureError):
                    read_named_row(self.write(folder, text), ["top", "iout", "kick"])

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            read_named_row("/nonexistent/op.txt", ["top"])
