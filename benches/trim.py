#!/usr/bin/env python3
# Trim step and range figures

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, trim_steps  # noqa: E402
from measure.cli import figure, run  # noqa: E402


def read_codes(path):
    rows = path.read_text().split("\n")
    if not rows or rows[0].split() != ["code", "iout", "top"]:
        raise MeasureError(f"{path}: header 'code iout top' missing")
    codes, currents = [], []
    for number, row in enumerate(rows[1:], start=2):
        if not row.strip():
            continue
        fields = row.split()
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected 3 fields, got {row!r}")
        try:
            codes.append(float(fields[0]))
            currents.append(float(fields[1]))
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {row!r}") from None
    return np.array(codes), np.array(currents)


def main(arguments):
    folder = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", "."))
    codes, currents = read_codes(folder / "trim_codes.txt")
    print(f"trim: {len(codes)} codes read", flush=True)
    if np.any(currents < 1e-6):
        raise MeasureError("a code delivers less than 1 uA, so the core did not start")
    steps = trim_steps(codes, currents)
    for name in ("step_pct", "min_step_pct", "range_low_pct", "range_high_pct"):
        figure(name, steps[name])
    figure("iout_code0_ua", currents[codes == 0][0] * 1e6)
    figure("iout_code63_ua", currents[codes == 63][0] * 1e6)


if __name__ == "__main__":
    run(main)
