#!/usr/bin/env python3
# Supply dip and pad fault figures

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (  # noqa: E402
    MeasureError,
    NotSettled,
    code_from_bits,
    read_wrdata,
    rising_crossings,
    settle_time,
    window_mean,
)
from measure.cli import figure, run, run_folder  # noqa: E402

TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
VECTORS = ["v(clk)", "v(done)", "v(cal_err)", *TRIM, "v(vdda)", "v(vddd)", "i(viout)"]
WINDOW_LENGTH = 5e-6
LOW_SUPPLY = 2.7
DIP_FLOOR = 2.0
SAMPLE_DELAY = 1e-6


def flag(time, level, threshold, window):
    """1 when the flag stays high over the whole window."""
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {window[0]:g} to {window[1]:g} holds fewer than 2 samples")
    return int(np.all(level[inside] > threshold))


def code_at(time, data, threshold, window):
    levels = [window_mean(time, data[name], *window) for name in TRIM]
    return code_from_bits(levels, threshold)


def dip_times(time, vdda):
    """Start of the dip, start of the recovery ramp, and vdda back at 2.7 V."""
    plateau = np.nonzero(vdda >= 0.99 * np.max(vdda))[0]
    if plateau.size == 0:
        raise MeasureError("vdda never reaches its plateau")
    after = plateau[0]
    falling = np.nonzero(vdda[after:] < 0.98 * np.max(vdda))[0]
    if falling.size == 0:
        raise MeasureError("vdda never dips after its plateau")
    start = after + falling[0]
    low = np.nonzero(vdda[start:] <= DIP_FLOOR + 0.01)[0]
    if low.size == 0:
        raise MeasureError(f"vdda never falls to {DIP_FLOOR} V in the dip")
    ramp = start + low[-1]
    back = np.nonzero(vdda[ramp:] >= LOW_SUPPLY - 1e-3)[0]
    if back.size == 0:
        raise MeasureError(f"vdda never returns to {LOW_SUPPLY} V after the dip")
    return time[start], time[ramp], time[ramp + back[0]]


def codes_after_edges(time, data, threshold, edges):
    """Code and done read SAMPLE_DELAY after each clock edge."""
    codes, done = [], []
    for edge in edges:
        at = edge + SAMPLE_DELAY
        levels = [np.interp(at, time, data[name]) for name in TRIM]
        codes.append(code_from_bits(levels, threshold))
        done.append(np.interp(at, time, data["v(done)"]) > threshold)
    return codes, done


def main(arguments):
    modes = {"--dip-after-done", "--dip-search", "--pad"}
    chosen = [argument for argument in arguments if argument in modes]
    if len(chosen) != 1:
        raise MeasureError(f"give exactly one of {sorted(modes)}")
    mode = chosen[0]
    arguments = [argument for argument in arguments if argument not in modes]

    path = run_folder(arguments) / "mode.txt"
    print(f"mode_fault: reading {path}", flush=True)
    data = read_wrdata(path, VECTORS)
    time = data["time"]
    threshold = 0.5 * data["v(vddd)"][-1]
    end = (time[-1] - WINDOW_LENGTH, time[-1])
    if end[0] <= time[0]:
        raise MeasureError(f"the record is shorter than the {WINDOW_LENGTH * 1e6:g} us window")

    # judge the flags and code at the end
    done = flag(time, data["v(done)"], threshold, end)
    cal_err = flag(time, data["v(cal_err)"], threshold, end)
    code = code_at(time, data, threshold, end)
    iout = window_mean(time, data["i(viout)"], *end)
    print(f"mode_fault: end window {end[0] * 1e6:.1f} to {end[1] * 1e6:.1f} us", flush=True)
    figure("iout_ua", iout * 1e6)
    figure("code", code)
    figure("cal_err", cal_err)
    if mode != "--dip-after-done":
        figure("done", done)
    if mode == "--pad":
        return

    start, ramp, back = dip_times(time, data["v(vdda)"])
    print(
        f"mode_fault: dip from {start * 1e6:.2f} us, ramp from {ramp * 1e6:.2f} us, "
        f"vdda at {LOW_SUPPLY} V at {back * 1e6:.2f} us",
        flush=True,
    )

    if mode == "--dip-after-done":
        # compare with the held state just before the dip
        before = (start - WINDOW_LENGTH, start)
        held = code_at(time, data, threshold, before)
        if not flag(time, data["v(done)"], threshold, before):
            raise MeasureError("done is not set before the dip, so the deck dips too early")

        # done and the code must hold at every clock edge from the dip on
        # A search that ran on the ramp and came back to the same code would
        # pass a comparison of the two ends alone.
        edges = rising_crossings(time, data["v(clk)"], threshold)
        edges = edges[(edges >= start) & (edges + SAMPLE_DELAY <= time[-1])]
        if edges.size < 2:
            raise MeasureError("fewer than two clock edges after the dip")
        codes, _ = codes_after_edges(time, data, threshold, edges)
        figure("done", flag(time, data["v(done)"], threshold, (before[0], time[-1])))
        reference = window_mean(time, data["i(viout)"], *before)
        try:
            settled = settle_time(time, data["i(viout)"], reference, tol=0.01, t_start=back)
        except NotSettled as error:
            raise MeasureError(f"iout never returns within 1% of {reference * 1e6:.4f} uA: {error}")
        print(f"mode_fault: code {held} and {reference * 1e6:.4f} uA before the dip", flush=True)
        figure("code_change", max(abs(value - held) for value in codes + [code]))
        figure("recover_us", (settled - back) * 1e6)
        return

    # count decisions from the recovery ramp on
    edges = rising_crossings(time, data["v(clk)"], threshold)
    edges = edges[(edges >= ramp) & (edges + SAMPLE_DELAY <= time[-1])]
    if edges.size < 2:
        raise MeasureError("fewer than two clock edges after the dip")
    codes, done_levels = codes_after_edges(time, data, threshold, edges)
    decisions = sum(
        1
        for index in range(1, len(codes))
        if codes[index] != codes[index - 1] or done_levels[index] != done_levels[index - 1]
    )
    print(f"mode_fault: codes after the ramp's edges {codes}", flush=True)
    figure("decisions_on_ramp", decisions)


if __name__ == "__main__":
    run(main)
