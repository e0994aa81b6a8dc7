#!/usr/bin/env python3
# Mode-change figures

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (  # noqa: E402
    MeasureError,
    calibration_cycles,
    code_from_bits,
    last_rise,
    ramp_end,
    read_wrdata,
    window_mean,
)
from measure.cli import figure, run, run_folder  # noqa: E402

WINDOW_LENGTH = 15e-6
TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
VECTORS = ["v(done)", *TRIM, "v(vdda)", "v(vddd)", "i(viout)"]


def main(arguments):
    # --cycles also counts the clock edges from release to done, and
    # --core-ok times the last rise of core_ok after vdda stops rising
    cycles = "--cycles" in arguments
    core_ok = "--core-ok" in arguments
    arguments = [argument for argument in arguments if argument not in ("--cycles", "--core-ok")]
    path = run_folder(arguments) / "mode.txt"
    print(f"mode_change: reading {path}", flush=True)
    data = read_wrdata(
        path, VECTORS + (["v(clk)", "v(rst_n)"] if cycles else []) + (["v(core_ok)"] if core_ok else [])
    )
    time = data["time"]
    threshold = 0.5 * data["v(vddd)"][-1]

    # judge the last stretch of the run
    window = (time[-1] - WINDOW_LENGTH, time[-1])
    if window[0] <= time[0]:
        raise MeasureError(f"the record is shorter than the {WINDOW_LENGTH * 1e6:g} us window")
    inside = (time >= window[0]) & (time <= window[1])
    done = bool(np.all(data["v(done)"][inside] > threshold))
    print(
        f"mode_change: window {window[0] * 1e6:.1f} to {window[1] * 1e6:.1f} us, "
        f"vdda {data['v(vdda)'][-1]:.3f} V",
        flush=True,
    )

    iout = window_mean(time, data["i(viout)"], *window)
    levels = [window_mean(time, data[name], *window) for name in TRIM]

    figure("iout_ua", iout * 1e6)
    figure("done", int(done))
    figure("code", code_from_bits(levels, threshold))
    if cycles:
        figure("cal_cycles", calibration_cycles(time, data["v(clk)"], data["v(rst_n)"], data["v(done)"], threshold))
    if core_ok:
        rise = last_rise(time, data["v(core_ok)"], threshold)
        figure("core_ok_rise_us", (rise - ramp_end(time, data["v(vdda)"])) * 1e6)


if __name__ == "__main__":
    run(main)
