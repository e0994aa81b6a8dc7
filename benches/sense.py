#!/usr/bin/env python3
# vdda sense figures

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, highest_while_low, read_wrdata  # noqa: E402
from measure.cli import figure, run, run_folder  # noqa: E402

SUPPLY_MIN = 2.7
RAMP_START = 100e-6
LOWEST = 2.0
COPIES = {"code 0": "v(lo_core_ok)", "code 63": "v(hi_core_ok)"}


def main(arguments):
    path = run_folder(arguments) / "sense.txt"
    print(f"sense: reading {path}", flush=True)
    data = read_wrdata(path, ["v(vdda)", "v(vddd)", *COPIES.values()])
    time = data["time"]
    threshold = 0.5 * data["v(vddd)"][-1]
    vdda = data["v(vdda)"]

    # split the ramp at its lowest point
    ramp = time >= RAMP_START
    lowest = vdda[ramp].min()
    bottom = time[ramp][vdda[ramp].argmin()]
    if lowest > LOWEST + 0.01 or vdda[-1] < vdda[ramp][0] - 0.01:
        raise MeasureError(
            f"vdda does not fall to {LOWEST} V after {RAMP_START * 1e6:g} us and come back "
            f"(lowest {lowest:.3f} V at {bottom * 1e6:.1f} us, last {vdda[-1]:.3f} V)"
        )
    phases = (("falling", RAMP_START, bottom), ("rising", bottom, time[-1]))

    # trip point in each direction
    worst = None
    for name, vector in COPIES.items():
        for direction, start, end in phases:
            inside = (time >= start) & (time <= end)
            trip = highest_while_low(time[inside], vdda[inside], data[vector][inside], threshold)
            print(f"sense: {name}, vdda {direction}: core_ok low up to {trip:.4f} V", flush=True)
            worst = trip if worst is None else max(worst, trip)

    figure("margin_mv", (SUPPLY_MIN - worst) * 1e3)


if __name__ == "__main__":
    run(main)
