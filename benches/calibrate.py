#!/usr/bin/env python3
# Calibration figures

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (  # noqa: E402
    MeasureError,
    code_from_bits,
    read_wrdata,
    rising_crossings,
    undershoot_pct,
    window_mean,
)
from measure.cli import figure, run, run_folder  # noqa: E402

WINDOW = (65e-6, 80e-6)
DECISIONS = 6
SAMPLE_BEFORE_EDGE = 20e-9
TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
VECTORS = ["v(clk)", "v(rst_n)", "v(done)", *TRIM, "v(pad)", "v(vref)", "v(vddd)", "i(viout)", "v(xdut.top)", "v(cal_err)"]
PERIOD = 5e-6


def main(arguments):
    folder = run_folder(arguments)
    path = folder / "calibrate.txt"
    print(f"calibrate: reading {path}", flush=True)

    # the run must not rest on ngspice's transient fallback
    log = (folder / "run.log").read_text(errors="replace")
    if "Transient op" in log:
        raise MeasureError("the operating point came from ngspice's transient fallback")
    data = read_wrdata(path, VECTORS)
    time = data["time"]
    threshold = 0.5 * data["v(vddd)"][-1]

    # find the edge that set done
    finish = rising_crossings(time, data["v(done)"], threshold)
    if finish.size == 0:
        raise MeasureError("done never rises")
    edges = rising_crossings(time, data["v(clk)"], threshold)
    edges = edges[edges <= finish[0] + 1e-9]
    if edges.size < DECISIONS:
        raise MeasureError(f"only {edges.size} clock edges before done, a search takes {DECISIONS}")
    print(f"calibrate: done at {finish[0] * 1e6:.3f} us", flush=True)

    # hold done through the window
    if finish[0] > WINDOW[0]:
        raise MeasureError(f"done rises at {finish[0] * 1e6:.3f} us, inside the window from {WINDOW[0] * 1e6:g} us")
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    if np.any(data["v(done)"][inside] < threshold):
        raise MeasureError("done falls again inside the window")

    # read the pad against vref just ahead of each decision
    errors = []
    for edge in edges[-DECISIONS:]:
        when = edge - SAMPLE_BEFORE_EDGE
        pad = np.interp(when, time, data["v(pad)"])
        vref = np.interp(when, time, data["v(vref)"])
        errors.append((pad - vref) * 1e3)
        print(f"calibrate: decision at {edge * 1e6:.3f} us, pad {pad:.4f} V", flush=True)

    decisions = edges[-DECISIONS:]
    undershoot = undershoot_pct(time, data["v(xdut.top)"], decisions, decisions + PERIOD)

    iout = window_mean(time, data["i(viout)"], *WINDOW)
    levels = [window_mean(time, data[name], *WINDOW) for name in TRIM]

    figure("iout_ua", iout * 1e6)
    figure("code", code_from_bits(levels, threshold))
    figure("top_undershoot_pct", undershoot)
    for error in errors:
        figure("pad_error_mv", error)
    # count an alarm raised at any time after the release, not only at the end
    release = rising_crossings(time, data["v(rst_n)"], threshold)
    if release.size == 0:
        raise MeasureError("rst_n never rises through the threshold")
    figure("cal_err", int(np.any(data["v(cal_err)"][time > release[0]] > threshold)))


if __name__ == "__main__":
    run(main)
