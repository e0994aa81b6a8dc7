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
    swing_before,
    undershoot_pct,
    window_mean,
)
from measure.cli import figure, run, run_folder  # noqa: E402

WINDOW = (105e-6, 120e-6)
TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
VECTORS = ["v(clk)", "v(rst_n)", "v(done)", *TRIM, "v(vddd)", "i(viout)", "i(va)", "v(xdut.top)", "v(pad)", "v(cal_err)"]
DECISIONS = 6
PERIOD = 5e-6
PAD_SPAN = 0.5e-6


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

    # judge V_TOP after each trim edge and the pad before each decision
    edges = rising_crossings(time, data["v(clk)"], threshold)
    decisions = edges[(edges > 0) & (edges <= finish + 1e-9)][-DECISIONS:]
    if decisions.size < DECISIONS:
        raise MeasureError(f"only {decisions.size} clock edges up to done, a search takes {DECISIONS}")
    undershoot = undershoot_pct(time, data["v(xdut.top)"], decisions, decisions + PERIOD)
    pad_settle = swing_before(time, data["v(pad)"], decisions, PAD_SPAN)

    # average the held current and the supply
    iout = window_mean(time, data["i(viout)"], *WINDOW)
    idd = -window_mean(time, data["i(va)"], *WINDOW)
    levels = [window_mean(time, data[name], *WINDOW) for name in TRIM]

    figure("iout_ua", iout * 1e6)
    figure("cal_cycles", cycles)
    figure("idd_ua", idd * 1e6)
    figure("code", code_from_bits(levels, threshold))
    figure("top_undershoot_pct", undershoot)
    figure("pad_settle_mv", pad_settle * 1e3)
    # count an alarm raised at any time after the release, not only at the end
    release = rising_crossings(time, data["v(rst_n)"], threshold)
    if release.size == 0:
        raise MeasureError("rst_n never rises through the threshold")
    figure("cal_err", int(np.any(data["v(cal_err)"][time > release[0]] > threshold)))


if __name__ == "__main__":
    run(main)
