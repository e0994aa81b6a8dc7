# Flops that the comparator reaches in sar_cal's gates

import json
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "sar_cal.sv"
CASES = ROOT / "tests" / "cases"


def gates(source, top, folder):
    """The flattened gate netlist of top as yosys writes it in JSON."""
    netlist = Path(folder) / f"{top}.json"
    subprocess.run(
        ["yosys", "-q", "-p", f"read_verilog -sv {source}; synth -top {top} -flatten; write_json {netlist}"],
        check=True, capture_output=True, text=True, timeout=120,
    )
    return json.loads(netlist.read_text())["modules"][top]


def flops_reached(module, port):
    """Names of the flops whose data or enable input depends on the port."""
    # Name each bit after a port where it drives one, as trim[0] rather than
    # trial[0], which yosys merges with it
    names = {}
    nets = sorted(module["netnames"].items(), key=lambda item: item[0] not in module["ports"])
    for name, net in nets:
        if name.startswith("$"):
            continue
        for index, bit in enumerate(net["bits"]):
            names.setdefault(bit, f"{name}[{index}]" if len(net["bits"]) > 1 else name)

    readers = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                for bit in bits:
                    readers.setdefault(bit, []).append((cell, pin))

    reached = set()
    seen = set(module["ports"][port]["bits"])
    front = list(seen)
    while front:
        bit = front.pop()
        for cell, pin in readers.get(bit, []):
            if "DFF" in cell["type"]:
                # Stop at a flop's data or enable pin
                if pin in ("D", "E"):
                    for q in cell["connections"]["Q"]:
                        reached.add(names.get(q, f"unnamed bit {q}"))
                continue
            for out, bits in cell["connections"].items():
                if cell["port_directions"][out] == "output":
                    for next_bit in bits:
                        if next_bit not in seen:
                            seen.add(next_bit)
                            front.append(next_bit)
    return reached


class ComparatorFanout(unittest.TestCase):
    def test_only_the_code_takes_cmp_hi(self):
        # No flop beside the code may take the asynchronous comparator, because
        # it could resolve a late edge differently from trim[0]
        print("sar_cal: flops reached by cmp_hi", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            reached = flops_reached(gates(RTL, "sar_cal", folder), "cmp_hi")
        self.assertEqual(reached, {f"trim[{bit}]" for bit in range(6)})

    def test_registered_alarm_found(self):
        # An alarm registered from the decided code takes cmp_hi beside the
        # code's own flop
        print("registered_alarm: flops reached by cmp_hi", flush=True)
        with tempfile.TemporaryDirectory() as folder:
            reached = flops_reached(gates(CASES / "registered_alarm.sv", "registered_alarm", folder), "cmp_hi")
        self.assertEqual(reached, {"code[0]", "alarm"})


if __name__ == "__main__":
    unittest.main()
