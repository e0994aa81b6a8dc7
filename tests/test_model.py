# Model fit and error tests

import unittest

import numpy as np

from measure import MeasureError
from measure.model import (
    error_pct,
    fit_code_temperature,
    fit_code_term,
    fit_supply_term,
    fit_temperature_term,
    model_current,
    model_parameters,
)

CODES = np.arange(64.0)
TEMPS = np.arange(-20.0, 86.0, 1.0)
VOLTS = np.arange(2.7, 3.605, 0.01)

# a made-up core with every term of the model
KNOWN = {
    "i_mid": 9.2e-6,
    "code_mid": 32,
    "step": 0.0085,
    "step_curvature": -1.2e-5,
    "temp_ref": 27.0,
    "tc1": 40e-6,
    "tc2": -1.5e-6,
    "tc1_per_code": 2e-6,
    "tc2_per_code": 1e-8,
    "vdd_ref": 3.3,
    "line": 1.5e-3,
}


def known(code, temp, vdd):
    return model_current(KNOWN, code, temp, vdd)


class Fit(unittest.TestCase):
    def setUp(self):
        print(f"\n{self.id()}", flush=True)

    def test_known_polynomial_recovered(self):
        code = 29
        code_term = fit_code_term(CODES, known(CODES, 27.0, 3.3))
        temperature_term = fit_temperature_term(TEMPS, known(code, TEMPS, 3.3))
        supply_term = fit_supply_term(VOLTS, known(code, 27.0, VOLTS), 3.3)
        by_temp = {temp: known(CODES, temp, 3.3) for temp in (27.0, -20.0, 85.0)}
        code_temperature = fit_code_temperature(CODES, by_temp)
        fitted = model_parameters(code, code_term, temperature_term, code_temperature, supply_term, 3.3)

        # the supply term is linear in both, the others exactly quadratic
        for name, value in KNOWN.items():
            self.assertAlmostEqual(fitted[name] / value, 1.0, places=6, msg=name)

        # the fitted model follows the core at every code and temperature
        for each in (0, code, 63):
            self.assertLess(error_pct(TEMPS, known(each, TEMPS, 3.3), TEMPS, model_current(fitted, each, TEMPS, 3.3)), 1e-6)

    def test_temperature_about_reference(self):
        term = fit_temperature_term(TEMPS, 1e-5 * (1 + 1e-4 * (TEMPS - 27.0)))
        self.assertAlmostEqual(term["tc1"] * 1e6, 100.0, places=6)
        self.assertAlmostEqual(term["tc2"] * 1e6, 0.0, places=6)
        self.assertAlmostEqual(term["i_ref"] * 1e6, 10.0, places=9)

    def test_swapped_sign_caught(self):
        code = 29
        swapped = dict(KNOWN, tc2=-KNOWN["tc2"], tc2_per_code=-KNOWN["tc2_per_code"])
        error = error_pct(TEMPS, known(code, TEMPS, 3.3), TEMPS, model_current(swapped, code, TEMPS, 3.3))
        self.assertGreater(error, 1.0)
        swapped = dict(KNOWN, step=-KNOWN["step"])
        error = error_pct(TEMPS, known(code, TEMPS, 3.3), TEMPS, model_current(swapped, code, TEMPS, 3.3))
        self.assertGreater(error, 1.0)

    def test_error_in_percent_of_transistors(self):
        transistors = np.full(TEMPS.shape, 10e-6)
        model = transistors.copy()
        model[40] = 10.05e-6
        self.assertAlmostEqual(error_pct(TEMPS, transistors, TEMPS, model), 0.5, places=9)


class Garbled(unittest.TestCase):
    def setUp(self):
        print(f"\n{self.id()}", flush=True)

    def test_missing_sweep(self):
        with self.assertRaises(MeasureError):
            fit_code_term([], [])
        with self.assertRaises(MeasureError):
            fit_temperature_term(TEMPS[:2], known(29, TEMPS[:2], 3.3))

    def test_missing_code_sweep_temperature(self):
        by_temp = {temp: known(CODES, temp, 3.3) for temp in (27.0, 85.0)}
        with self.assertRaisesRegex(MeasureError, "expected 27 C and two others"):
            fit_code_temperature(CODES, by_temp)

    def test_not_a_number(self):
        current = known(CODES, 27.0, 3.3)
        current[17] = np.nan
        with self.assertRaisesRegex(MeasureError, "not a number"):
            fit_code_term(CODES, current)

    def test_axis_out_of_order(self):
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            fit_temperature_term(TEMPS[::-1], known(29, TEMPS[::-1], 3.3))

    def test_sweep_misses_reference(self):
        hot = TEMPS[TEMPS > 30]
        with self.assertRaisesRegex(MeasureError, "must cover 27"):
            fit_temperature_term(hot, known(29, hot, 3.3))
        with self.assertRaisesRegex(MeasureError, "must cover 3.3"):
            fit_supply_term(VOLTS[VOLTS < 3.2], known(29, 27.0, VOLTS[VOLTS < 3.2]), 3.3)

    def test_zero_current(self):
        current = known(CODES, 27.0, 3.3)
        current[0] = 0.0
        with self.assertRaisesRegex(MeasureError, "not positive"):
            fit_code_term(CODES, current)

    def test_shapes_differ(self):
        with self.assertRaisesRegex(MeasureError, "differ in shape"):
            fit_code_term(CODES, known(CODES, 27.0, 3.3)[:-1])

    def test_model_on_other_points(self):
        with self.assertRaisesRegex(MeasureError, "same points"):
            error_pct(TEMPS, known(29, TEMPS, 3.3), TEMPS + 0.5, known(29, TEMPS, 3.3))


if __name__ == "__main__":
    unittest.main()
