#!/usr/bin/env python3
# Held current of every code over temperature, from the fitted model

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, box_tc_ppm, read_wrdata  # noqa: E402

MODULE = "mektrimbias_iout"
CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = range(64)
TEMP_SWEEP_C = (-20.0, 85.0, 1.0)
TEMP_REF_C = 27.0


def read_card(path):
    text = path.read_text()
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.model\s+(\S+)\s+{MODULE}\s+(.*)$", joined, re.MULTILINE)
    if not match:
        raise MeasureError(f"{path}: no .model card of {MODULE}")
    parameters = dict(re.findall(r"(\w+)=(\S+)", match.group(2)))
    if "vdd_ref" not in parameters:
        raise MeasureError(f"{path}: the card gives no vdd_ref")
    return text, float(parameters["vdd_ref"])


def record_corner(corner, card_path, osdi, folder):
    card, vdd = read_card(card_path)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "card.spice").write_text(card)

    # one instance and one sense source a code
    instances = "\n".join(f"VI{code} iout{code} 0 0\nN{code} vdda 0 iout{code} {MODULE}_fit code={code}" for code in CODES)
    vectors = " ".join(f"i(vi{code})" for code in CODES)
    start, stop, step = TEMP_SWEEP_C
    deck = f"""* mektrimbias model record at {corner}

.include card.spice

VDDA vdda 0 {vdd:g}
{instances}

.control
pre_osdi {osdi}
set num_threads=1
set wr_vecnames
set wr_singlescale
dc temp {start:g} {stop:g} {step:g}
wrdata record.txt {vectors}
.endc

.end
"""
    (folder / "record.spice").write_text(deck)
    (folder / "record.txt").unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "record.spice"], cwd=folder, capture_output=True, text=True)
    (folder / "record.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"error", result.stdout + result.stderr, re.IGNORECASE):
        raise MeasureError(f"{corner}: ngspice failed, see {folder / 'record.log'}")
    data = read_wrdata(folder / "record.txt")
    temps = list(data.values())[0]
    current = np.array([data[f"i(vi{code})"] for code in CODES])
    return vdd, temps, current


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with a model bench run for each corner, as runs/CORNER/")
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / f"{MODULE}.osdi")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model_record")
    arguments = parser.parse_args()
    if not arguments.osdi.exists():
        raise MeasureError(f"{arguments.osdi} is missing, build it with make model")

    rows = [""]
    summary = []
    for corner in CORNERS:
        card = arguments.runs / corner / "model_card.spice"
        if not card.exists():
            raise MeasureError(f"{card} is missing, run the model bench at {corner} first")
        print(f"model record: {corner} from {card}", flush=True)
        vdd, temps, current = record_corner(corner, card, arguments.osdi.resolve(), arguments.out / corner)
        if len(temps) != int(round((TEMP_SWEEP_C[1] - TEMP_SWEEP_C[0]) / TEMP_SWEEP_C[2])) + 1:
            raise MeasureError(f"{corner}: the sweep holds {len(temps)} temperatures")
        rows[0] = "corner,code," + ",".join(f"{temp:g} C" for temp in temps)
        drift = np.array([box_tc_ppm(temps, current[code], t_nominal=TEMP_REF_C) for code in CODES])
        worst = int(np.argmax(drift))
        for code in CODES:
            rows.append(f"{corner},{code}," + ",".join(f"{value * 1e6:.5f}" for value in current[code]))
        summary.append(
            f"{corner:10s} {vdd:4.2f} V  {current.min() * 1e6:7.3f} to {current.max() * 1e6:7.3f} uA  "
            f"drift {drift.min():6.1f} to {drift.max():6.1f} ppm/C, worst at code {worst}"
        )
        print(f"model record: {summary[-1]}", flush=True)

    table = arguments.out / "record.csv"
    table.write_text("\n".join(rows) + "\n")
    print(f"model record: held current in uA of every code and temperature in {table}")
    print("\n".join(summary))


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
