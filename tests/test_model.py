# Model fit and error tests

import unittest

import numpy as np

from measure import MeasureError
from measure.model import (
    COLLAPSE_BAND,
    GATE_WIDTH_V,
    collapse_supply,
    error_pct,
    fit_code_temperature,
    fit_code_term,
    fit_headroom,
    fit_supply_term,
    fit_supply_terms,
    fit_temperature_term,
    headroom_error_pct,
    model_current,
    model_parameters,
)

CODES = np.arange(64.0)
TEMPS = np.arange(-20.0, 86.0, 1.0)
VOLTS = np.arange(2.7, 3.605, 0.01)
LOW_VOLTS = np.arange(1.92, 3.6005, 0.001)
HEADROOM = np.arange(0.0, 2.2501, 0.005)
HELD = 29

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
    "vdd_low": 2.7,
    "low_rise": 0.005,
    "vdd_pole": 1.91,
    "vsat": 0.11,
    "vdd_collapse": 1.95,
    "collapse_width": GATE_WIDTH_V,
}

# the same core without its gate, which keeps climbing below the collapse
CLIMBING = dict(KNOWN, vdd_collapse=1.911)


def known(code, temp, vdd, iout_volts=1.0):
    return model_current(KNOWN, code, temp, vdd, iout_volts)


def climbing(code, vdd):
    return model_current(CLIMBING, code, 27.0, vdd, 1.0)


def band_edge(code=HELD):
    # bisect for the supply where the climbing core leaves the band
    at_low = climbing(code, 2.7)
    low, high = 1.912, 2.7
    for _ in range(60):
        middle = (low + high) / 2
        if climbing(code, middle) / at_low - 1 > COLLAPSE_BAND:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def without(codes, held):
    return codes[codes != held]


def code_sweeps(held, temps=(27.0, -20.0, 85.0)):
    codes = without(CODES, held)
    return codes, {temp: known(codes, temp, 3.3) for temp in temps}


def supply_sweeps(held):
    return [(LOW_VOLTS, climbing(code, LOW_VOLTS)) for code in (held - 1, held + 1)]


class Fit(unittest.TestCase):
    def setUp(self):
        print(f"\n{self.id()}", flush=True)

    def test_known_model_recovered_without_held_code(self):
        codes, by_temp = code_sweeps(HELD)
        code_term = fit_code_term(codes, by_temp[27.0])
        code_temperature = fit_code_temperature(codes, by_temp, HELD)
        supply_terms = fit_supply_terms(supply_sweeps(HELD), 3.3)
        headroom = fit_headroom(HEADROOM, known(HELD, 27.0, 3.3, 3.3 - HEADROOM), known(HELD, 27.0, 3.3))
        fitted = model_parameters(HELD, code_term, code_temperature, supply_terms, headroom, 3.3)

        # every term is exact in its own sweep, the collapse to a tenth of the sweep's step
        for name, value in KNOWN.items():
            if name != "vdd_collapse":
                self.assertAlmostEqual(fitted[name] / value, 1.0, places=6, msg=name)
        self.assertAlmostEqual(fitted["vdd_collapse"], band_edge(), delta=1e-4)

        # the fitted model follows the core at every code and temperature
        for each in (0, HELD, 63):
            model = model_current(fitted, each, TEMPS, 3.3, 1.0)
            self.assertLess(error_pct(TEMPS, known(each, TEMPS, 3.3), TEMPS, model), 1e-6)

    def test_temperature_terms_interpolated_at_held_code(self):
        # tc1 rises by 1e-6 a code near the held code and is bent far from it
        codes = without(CODES, HELD)
        tc1 = 30e-6 + 1e-6 * (codes - HELD) + 5e-6 * np.maximum(codes - 50, 0)
        base = 1e-5 * (1 + 0.01 * (codes - 32))
        by_temp = {temp: base * (1 + tc1 * (temp - 27.0)) for temp in (27.0, -20.0, 85.0)}
        fitted = fit_code_temperature(codes, by_temp, HELD)
        self.assertAlmostEqual(fitted["tc1"] * 1e6, 30.0, places=6)
        self.assertAlmostEqual(fitted["tc2"] * 1e6, 0.0, places=6)

    def test_held_code_at_end_extrapolated(self):
        codes, by_temp = code_sweeps(0)
        fitted = fit_code_temperature(codes, by_temp, 0)
        self.assertAlmostEqual(fitted["tc1"] / (KNOWN["tc1"] - 32 * KNOWN["tc1_per_code"]), 1.0, places=6)

    def test_temperature_about_reference(self):
        term = fit_temperature_term(TEMPS, 1e-5 * (1 + 1e-4 * (TEMPS - 27.0)))
        self.assertAlmostEqual(term["tc1"] * 1e6, 100.0, places=6)
        self.assertAlmostEqual(term["tc2"] * 1e6, 0.0, places=6)
        self.assertAlmostEqual(term["i_ref"] * 1e6, 10.0, places=9)

    def test_headroom_recovered(self):
        for vsat in (0.05, 0.11, 0.3):
            current = 1e-5 * np.tanh(HEADROOM / vsat)
            self.assertAlmostEqual(fit_headroom(HEADROOM, current, 1e-5)["vsat"] / vsat, 1.0, places=6)

    def test_collapse_where_current_leaves_band(self):
        self.assertAlmostEqual(collapse_supply(LOW_VOLTS, climbing(HELD, LOW_VOLTS)), band_edge(), delta=1e-4)

        # a core that sags instead of climbing collapses at its lower band edge
        sagging = 1e-5 * (1 - 0.2 * np.maximum(2.5 - LOW_VOLTS, 0))
        self.assertAlmostEqual(collapse_supply(LOW_VOLTS, sagging), 2.0, places=9)

    def test_low_supply_term_joins_line(self):
        # iout at 0 V, so the headroom term is one to 1e-15
        at_low = known(HELD, 27.0, 2.7, 0.0) / known(HELD, 27.0, 3.3, 0.0)
        self.assertAlmostEqual(at_low, 1 + KNOWN["line"] * (2.7 - 3.3), places=12)
        ratio = known(HELD, 27.0, 2.3, 0.0) / known(HELD, 27.0, 3.3, 0.0)
        low_term = 1 + KNOWN["low_rise"] * 0.4 / (2.3 - KNOWN["vdd_pole"])
        self.assertAlmostEqual(ratio, (1 + KNOWN["line"] * (2.3 - 3.3)) * low_term, places=12)

    def test_no_current_below_collapse(self):
        self.assertEqual(known(HELD, 27.0, 0.0, 0.0), 0.0)
        self.assertEqual(known(HELD, 27.0, KNOWN["vdd_collapse"]), 0.0)
        self.assertEqual(known(HELD, 27.0, KNOWN["vdd_pole"]), 0.0)
        self.assertEqual(known(HELD, 27.0, KNOWN["vdd_pole"] - 0.5), 0.0)
        opened = KNOWN["vdd_collapse"] + GATE_WIDTH_V
        ratio = known(HELD, 27.0, opened, 0.0) / known(HELD, 27.0, 3.3, 0.0)
        low_term = 1 + KNOWN["low_rise"] * (2.7 - opened) / (opened - KNOWN["vdd_pole"])
        self.assertAlmostEqual(ratio, (1 + KNOWN["line"] * (opened - 3.3)) * low_term, places=9)

    def test_no_current_without_headroom(self):
        self.assertEqual(known(HELD, 27.0, 3.3, 3.3), 0.0)
        self.assertEqual(known(HELD, 27.0, 3.3, 3.6), 0.0)
        knee = known(HELD, 27.0, 3.3, 3.3 - KNOWN["vsat"])
        self.assertAlmostEqual(knee / known(HELD, 27.0, 3.3), np.tanh(1.0), places=12)

    def test_swapped_sign_caught(self):
        swapped = dict(KNOWN, tc2=-KNOWN["tc2"], tc2_per_code=-KNOWN["tc2_per_code"])
        error = error_pct(TEMPS, known(HELD, TEMPS, 3.3), TEMPS, model_current(swapped, HELD, TEMPS, 3.3, 1.0))
        self.assertGreater(error, 1.0)
        swapped = dict(KNOWN, step=-KNOWN["step"])
        error = error_pct(TEMPS, known(HELD, TEMPS, 3.3), TEMPS, model_current(swapped, HELD, TEMPS, 3.3, 1.0))
        self.assertGreater(error, 1.0)

    def test_error_in_percent_of_transistors(self):
        transistors = np.full(TEMPS.shape, 10e-6)
        model = transistors.copy()
        model[40] = 10.05e-6
        self.assertAlmostEqual(error_pct(TEMPS, transistors, TEMPS, model), 0.5, places=9)

    def test_headroom_error_in_percent_of_full_current(self):
        transistors = 1e-5 * np.tanh(HEADROOM / 0.1)
        model = transistors.copy()
        model[0] = 2e-8
        self.assertAlmostEqual(headroom_error_pct(HEADROOM, transistors, HEADROOM, model, 1e-5), 0.2, places=9)


class Garbled(unittest.TestCase):
    def setUp(self):
        print(f"\n{self.id()}", flush=True)

    def test_missing_sweep(self):
        with self.assertRaises(MeasureError):
            fit_code_term([], [])
        with self.assertRaises(MeasureError):
            fit_temperature_term(TEMPS[:2], known(HELD, TEMPS[:2], 3.3))

    def test_missing_code_sweep_temperature(self):
        codes, by_temp = code_sweeps(HELD, temps=(27.0, 85.0))
        with self.assertRaisesRegex(MeasureError, "expected 27 C and two others"):
            fit_code_temperature(codes, by_temp, HELD)

    def test_held_code_in_sweep(self):
        by_temp = {temp: known(CODES, temp, 3.3) for temp in (27.0, -20.0, 85.0)}
        with self.assertRaisesRegex(MeasureError, "must not see"):
            fit_code_temperature(CODES, by_temp, HELD)

    def test_no_codes_near_held_code(self):
        codes = CODES[(CODES < 20) | (CODES > 40)]
        by_temp = {temp: known(codes, temp, 3.3) for temp in (27.0, -20.0, 85.0)}
        with self.assertRaisesRegex(MeasureError, "fewer than two codes"):
            fit_code_temperature(codes, by_temp, HELD)

    def test_not_a_number(self):
        current = known(CODES, 27.0, 3.3)
        current[17] = np.nan
        with self.assertRaisesRegex(MeasureError, "not a number"):
            fit_code_term(CODES, current)
        current = 1e-5 * np.tanh(HEADROOM / 0.1)
        current[30] = np.nan
        with self.assertRaisesRegex(MeasureError, "not a number"):
            fit_headroom(HEADROOM, current, 1e-5)
        current = climbing(HELD, LOW_VOLTS)
        current[100] = np.inf
        with self.assertRaisesRegex(MeasureError, "not a number"):
            fit_supply_terms([(LOW_VOLTS, current), (LOW_VOLTS, climbing(HELD + 1, LOW_VOLTS))], 3.3)

    def test_axis_out_of_order(self):
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            fit_temperature_term(TEMPS[::-1], known(HELD, TEMPS[::-1], 3.3))
        with self.assertRaisesRegex(MeasureError, "does not rise"):
            fit_headroom(HEADROOM[::-1], 1e-5 * np.tanh(HEADROOM[::-1] / 0.1), 1e-5)

    def test_sweep_misses_reference(self):
        hot = TEMPS[TEMPS > 30]
        with self.assertRaisesRegex(MeasureError, "must cover 27"):
            fit_temperature_term(hot, known(HELD, hot, 3.3))
        with self.assertRaisesRegex(MeasureError, "must cover 3.3"):
            fit_supply_term(VOLTS[VOLTS < 3.2], known(HELD, 27.0, VOLTS[VOLTS < 3.2]), 3.3)

    def test_headroom_sweep_misses_knee(self):
        high = HEADROOM[HEADROOM > 0.05]
        with self.assertRaisesRegex(MeasureError, "must start between"):
            fit_headroom(high, 1e-5 * np.tanh(high / 0.1), 1e-5)
        low = HEADROOM[HEADROOM < 0.1]
        with self.assertRaisesRegex(MeasureError, "never saturates"):
            fit_headroom(low, 1e-5 * np.tanh(low / 0.1), 1e-5)

    def test_headroom_current_off_scale(self):
        with self.assertRaisesRegex(MeasureError, "leaves 0 to 1.01"):
            fit_headroom(HEADROOM, 1e-5 * np.tanh(HEADROOM / 0.1), 0.5e-5)
        with self.assertRaisesRegex(MeasureError, "not positive"):
            fit_headroom(HEADROOM, 1e-5 * np.tanh(HEADROOM / 0.1), 0.0)

    def test_headroom_no_knee(self):
        with self.assertRaisesRegex(MeasureError, "end of the search"):
            fit_headroom(HEADROOM, np.where(HEADROOM > 0, 1e-5, 0.0), 1e-5)

    def test_supply_sweep_misses_collapse(self):
        high = LOW_VOLTS > 2.2
        with self.assertRaisesRegex(MeasureError, "does not reach the collapse"):
            collapse_supply(LOW_VOLTS[high], climbing(HELD, LOW_VOLTS[high]))
        with self.assertRaisesRegex(MeasureError, "must cover 2.7"):
            collapse_supply(LOW_VOLTS[LOW_VOLTS < 2.6], climbing(HELD, LOW_VOLTS[LOW_VOLTS < 2.6]))

    def test_one_supply_sweep(self):
        with self.assertRaisesRegex(MeasureError, "at least 2 needed"):
            fit_supply_terms(supply_sweeps(HELD)[:1], 3.3)

    def test_zero_current(self):
        current = known(CODES, 27.0, 3.3)
        current[0] = 0.0
        with self.assertRaisesRegex(MeasureError, "not positive"):
            fit_code_term(CODES, current)

    def test_shapes_differ(self):
        with self.assertRaisesRegex(MeasureError, "differ in shape"):
            fit_code_term(CODES, known(CODES, 27.0, 3.3)[:-1])
        with self.assertRaisesRegex(MeasureError, "differ in shape"):
            fit_headroom(HEADROOM, 1e-5 * np.tanh(HEADROOM[:-1] / 0.1), 1e-5)
        with self.assertRaisesRegex(MeasureError, "differ in shape"):
            collapse_supply(LOW_VOLTS, climbing(HELD, LOW_VOLTS)[:-1])

    def test_model_on_other_points(self):
        with self.assertRaisesRegex(MeasureError, "same points"):
            error_pct(TEMPS, known(HELD, TEMPS, 3.3), TEMPS + 0.5, known(HELD, TEMPS, 3.3))
        current = 1e-5 * np.tanh(HEADROOM / 0.1)
        with self.assertRaisesRegex(MeasureError, "same points"):
            headroom_error_pct(HEADROOM, current, HEADROOM + 0.01, current, 1e-5)


if __name__ == "__main__":
    unittest.main()
