#!/usr/bin/env python3
# Whole-circuit figures

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (  # noqa: E402
    MeasureError,
    calibration_cycles,
    code_from_bits,
    read_wrdata,
    rising_crossings,
    window_mean,
)
from measure.cli import figure, run, run_folder  # noqa: E402

WINDOW = (105e-6, 120e-6)
TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
VECTORS = ["v(clk)", "v(rst_n)", "v(done)", *TRIM, "v(vddd)", "i(viout)", "i(va)"]


def main(arguments):
    path = run_folder(arguments) / "main.txt"
    print(f"main: reading {path}", flush=True)
    data = read_wrdata(path, VECTORS)
    time = data["time"]
    threshold = 0.5 * data["v(vddd)"][-1]

    # count edges to done
    cycles = calibration_cycles(time, data["v(clk)"], data["v(rst_n)"], data["v(done)"], threshold)
    finish = rising_crossings(time, data["v(done)"], threshold)[0]
    print(f"main: done at {finish * 1e6:.3f} us", flush=True)

    # hold done through the window
    if finish > WINDOW[0]:
        raise MeasureError(f"done rises at {finish * 1e6:.3f} us, inside the window from {WINDOW[0] * 1e6:g} us")
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if np.any(data["v(done)"][inside] < threshold):
        raise MeasureError("done falls again inside the window")

    # average the held current and the supply
    iout = window_mean(time, data["i(viout)"], *WINDOW)
    idd = -window_mean(time, data["i(va)"], *WINDOW)
    levels = [window_mean(time, data[name], *WINDOW) for name in TRIM]

    figure("iout_ua", iout * 1e6)
    figure("cal_cycles", cycles)
    figure("idd_ua", idd * 1e6)
    figure("code", code_from_bits(levels, threshold))


if __name__ == "__main__":
    run(main)
