# Compiled model against known answers

import math
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

from measure.model import model_current

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "mektrimbias_iout.osdi"
DECK = ROOT / "tests" / "cases" / "model_check.spice"
CARDS = ROOT / "va" / "cards"
CORNERS = ("tt", "slow_cold", "fast_hot")
FULL_A = 10e-6

# the card of the deck, for the Python form of the equation
CARD = {
    "i_mid": 10e-6,
    "code_mid": 32,
    "step": 0.01,
    "step_curvature": 0.0,
    "temp_ref": 27.0,
    "tc1": 0.0,
    "tc2": 0.0,
    "tc1_per_code": 0.0,
    "tc2_per_code": 0.0,
    "vdd_ref": 3.3,
    "line": 0.001,
    "vdd_low": 2.7,
    "low_rise": 0.01,
    "vdd_pole": 1.9,
    "vsat": 0.1,
    "vdd_collapse": 2.0,
    "collapse_width": 0.02,
}

# case: code, vdda, v(iout) and the current worked out by hand
CASES = {
    "off": (32, 0.0, 0.0, 0.0),
    "below": (32, 1.5, 0.0, 0.0),
    "pole": (32, 1.9, 1.0, 0.0),
    "gate": (32, 2.0, 1.0, 0.0),
    "half": (32, 2.01, 1.0, 5.306782e-6),  # 10 uA * 0.99871 * (1 + 0.01 * 0.69 / 0.11) * 0.5
    "sag": (32, 2.3, 1.0, 10.0899e-6),  # 10 uA * 0.999 * (1 + 0.01 * 0.4 / 0.4)
    "steep": (32, 2.1, 1.0, 10.28764e-6),  # 10 uA * 0.9988 * (1 + 0.01 * 0.6 / 0.2)
    "full": (32, 3.3, 1.0, 10e-6),
    "low": (33, 2.7, 1.0, 10e-6 * 1.01 * (1 + 0.001 * (2.7 - 3.3))),
    "knee": (32, 3.3, 3.2, 10e-6 * math.tanh(1.0)),
    "top": (32, 3.3, 3.3, 0.0),
    "above": (32, 3.3, 3.5, 0.0),
}

# no current means below this
OFF_A = 1e-4 * FULL_A

# ngspice prints six significant digits
RELATIVE = 1e-5


def run_deck():
    """Currents of every case of the deck, by name."""
    if not OSDI.exists():
        raise AssertionError(f"{OSDI} is missing, build it with make model")
    if not DECK.exists():
        raise AssertionError(f"{DECK} is missing")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise AssertionError("ngspice is not on the PATH")

    # run from the root, where the deck finds the osdi file
    try:
        result = subprocess.run(
            [ngspice, "-b", str(DECK.relative_to(ROOT))], cwd=ROOT, capture_output=True, text=True, timeout=60
        )
    except subprocess.TimeoutExpired:
        raise AssertionError("ngspice did not finish the model check within 60 s") from None
    log = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error|not available|cannot", log, re.IGNORECASE):
        raise AssertionError(f"ngspice failed on {DECK.name} (exit status {result.returncode}):\n{log}")

    # read the result lines
    currents = {}
    for line in log.splitlines():
        if not line.startswith("result"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in CASES:
            raise AssertionError(f"unreadable result line {line!r}")
        try:
            currents[words[1]] = float(words[2])
        except ValueError:
            raise AssertionError(f"unreadable current in {line!r}") from None
        if not math.isfinite(currents[words[1]]):
            raise AssertionError(f"current of {words[1]} is not finite: {line!r}")
    missing = [name for name in CASES if name not in currents]
    if missing:
        raise AssertionError(f"no current for {', '.join(missing)} in the ngspice log:\n{log}")
    return currents


class CompiledModel(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        print(f"\nrunning {DECK.relative_to(ROOT)} on {OSDI.relative_to(ROOT)}", flush=True)
        cls.currents = run_deck()
        for name, current in cls.currents.items():
            print(f"  {name:6s} {current * 1e6:10.5f} uA", flush=True)

    def setUp(self):
        print(f"\n{self.id()}", flush=True)

    def test_no_current_without_supply(self):
        for name in ("off", "below", "pole", "gate"):
            with self.subTest(case=name):
                self.assertLess(abs(self.currents[name]), OFF_A)

    def test_current_rises_below_lowest_supply(self):
        self.assertGreater(self.currents["sag"], self.currents["low"] / 1.01)
        self.assertGreater(self.currents["steep"], self.currents["sag"])
        self.assertAlmostEqual(self.currents["steep"] / CASES["steep"][3], 1.0, delta=RELATIVE)

    def test_no_current_without_headroom(self):
        self.assertLess(abs(self.currents["top"]), OFF_A)
        self.assertLess(abs(self.currents["above"]), OFF_A)
        self.assertLess(self.currents["knee"], 0.8 * FULL_A)

    def test_full_current_in_operation(self):
        self.assertAlmostEqual(self.currents["full"] / FULL_A, 1.0, delta=RELATIVE)
        self.assertAlmostEqual(self.currents["low"] / CASES["low"][3], 1.0, delta=RELATIVE)

    def test_known_answers(self):
        for name, (_, _, _, expected) in CASES.items():
            with self.subTest(case=name):
                self.assertAlmostEqual(self.currents[name], expected, delta=max(RELATIVE * abs(expected), 1e-15))

    def test_python_equation_agrees(self):
        for name, (code, vdda, iout, _) in CASES.items():
            with self.subTest(case=name):
                expected = float(model_current(CARD, code, 27.0, vdda, iout))
                self.assertAlmostEqual(self.currents[name], expected, delta=max(RELATIVE * abs(expected), 1e-15))


class CommittedCards(unittest.TestCase):
    def setUp(self):
        print(f"\n{self.id()}", flush=True)

    def test_cards_name_their_run(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                lines = (CARDS / f"mektrimbias_iout_{corner}.spice").read_text().splitlines()
                self.assertTrue(lines[0].startswith(f"* mektrimbias_iout model card, corner {corner},"))
                self.assertIn(f"model bench (signoff sim signoff/mektrimbias.toml model --corner {corner})", lines[1])
                self.assertRegex(lines[1], r"from commit [0-9a-f]{40}\.$")
                self.assertTrue(lines[2].startswith("* Copied by make model-cards RUN="))

    def test_cards_give_mid_current(self):
        # at code_mid, temp_ref and vdd_ref every term but i_mid is one
        if not OSDI.exists():
            raise AssertionError(f"{OSDI} is missing, build it with make model")
        for corner in CORNERS:
            with self.subTest(corner=corner):
                card = CARDS / f"mektrimbias_iout_{corner}.spice"
                text = re.sub(r"\n\+", " ", card.read_text())
                model = re.search(r"^\.model\s+mektrimbias_iout_fit\s+mektrimbias_iout\s+(.*)$", text, re.MULTILINE)
                self.assertIsNotNone(model, f"{card.name} holds no .model card of mektrimbias_iout")
                parameters = dict(re.findall(r"(\w+)=(\S+)", model.group(1)))
                self.assertEqual(set(parameters), set(CARD))
                deck = f"""* committed card at {corner}

.include {card}

VDDA vdda 0 {parameters['vdd_ref']}
VIOUT iout 0 0
NBIAS vdda 0 iout mektrimbias_iout_fit code={parameters['code_mid']}

.control
pre_osdi {OSDI}
set num_threads=1
op
let result = i(viout)
echo "result $&result"
.endc

.end
"""
                with tempfile.TemporaryDirectory() as folder:
                    (Path(folder) / "card.spice").write_text(deck)
                    result = subprocess.run(
                        ["ngspice", "-b", "card.spice"], cwd=folder, capture_output=True, text=True, timeout=60
                    )
                words = [line.split() for line in result.stdout.splitlines() if line.startswith("result")]
                if result.returncode != 0 or len(words) != 1:
                    raise AssertionError(f"ngspice failed on the {corner} card:\n{result.stdout}{result.stderr}")
                current = float(words[0][1])
                print(f"  {corner:10s} {current * 1e6:10.5f} uA", flush=True)
                self.assertAlmostEqual(current / float(parameters["i_mid"]), 1.0, delta=RELATIVE)


if __name__ == "__main__":
    unittest.main()
