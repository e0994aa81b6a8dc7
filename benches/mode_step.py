#!/usr/bin/env python3
# Supply step and slew figures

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
from measure.vectors import real_scalar, real_vector, same_length, time_axis  # noqa: E402

from mode_fault import TRIM, code_at, flag  # noqa: E402

VECTORS = ["v(clk)", "v(rst_n)", "v(done)", "v(cal_err)", *TRIM, "v(vdda)", "v(vddd)", "i(viout)", "v(pad)"]
TARGET = 10e-6
DECISIONS = 6

# search decks
END_LENGTH = 10e-6
LEAST_MOVE = 0.5
FLAT_SUPPLY = 1e-3
PAD_LEAD = 1e-9

# held deck
STEP_SIZE = 0.1
BEFORE_LENGTH = 5e-6
AFTER_LENGTH = 20e-6
EDGE_GUARD = 0.1e-6
SETTLE_TOL = 1e-3
SETTLED_LENGTH = 2e-6


def unflagged_error_pct(iout, cal_err, target=TARGET):
    """Error of the delivered current in %, or 0 when the alarm is raised."""
    iout = real_scalar("iout", iout)
    if cal_err not in (0, 1):
        raise MeasureError(f"cal_err must be 0 or 1, got {cal_err!r}")
    if cal_err:
        return 0.0
    return abs(iout / target - 1.0) * 100.0


def supply_move(time, vdda, start, end):
    """Highest less lowest vdda between start and end."""
    time = time_axis("time", time)
    vdda = real_vector("vdda", vdda)
    same_length(time=time, vdda=vdda)
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{start:g} to {end:g} holds fewer than 2 samples")
    return float(np.max(vdda[inside]) - np.min(vdda[inside]))


def step_edges(time, vdda, size):
    """Times at which vdda falls through and rises back through the middle of a step of size.

    The step is taken from the plateau that vdda holds before it, so the
    power-up ramp does not count. There must be exactly one fall and one
    rise, each reaching at least 90% of size.
    """
    time = time_axis("time", time)
    vdda = real_vector("vdda", vdda)
    same_length(time=time, vdda=vdda)
    size = real_scalar("size", size)
    if size <= 0:
        raise MeasureError(f"the step size must be positive, got {size:g}")

    level = float(np.max(vdda))
    reached = np.nonzero(vdda >= level - 0.05 * size)[0][0]
    middle = level - 0.5 * size
    below = vdda[reached:] < middle
    changes = np.nonzero(below[1:] != below[:-1])[0] + reached
    if changes.size != 2:
        raise MeasureError(f"vdda crosses {middle:.4g} V {changes.size} times after its plateau, expected a fall and a rise")

    # interpolate both crossings and check the depth
    edges = []
    for index in changes:
        t0, t1 = time[index], time[index + 1]
        y0, y1 = vdda[index], vdda[index + 1]
        edges.append(float(t0 + (middle - y0) * (t1 - t0) / (y1 - y0)))
    depth = level - float(np.min(vdda[changes[0]:changes[1] + 2]))
    if depth < 0.9 * size:
        raise MeasureError(f"vdda steps by {depth * 1e3:.1f} mV, expected {size * 1e3:.1f} mV")
    return edges[0], edges[1]


def peak_move_pct(time, y, before, window):
    """Largest move of y from its mean over before, anywhere in window, in % of that mean."""
    time = time_axis("time", time)
    y = real_vector("y", y)
    same_length(time=time, y=y)
    reference = window_mean(time, y, *before)
    if reference == 0:
        raise MeasureError("the reference mean is zero, so a move has no relative size")
    start, end = window
    if end <= start or start < time[0] or end > time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} is empty or leaves the record {time[0]:g} to {time[-1]:g}")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"window {start:g} to {end:g} holds fewer than 2 samples")
    return float(np.max(np.abs(y[inside] - reference)) / abs(reference) * 100.0)


def settle_after(time, y, edge, end, tol=SETTLE_TOL, settled_length=SETTLED_LENGTH):
    """Time from edge until y stays within tol of its mean over the last settled_length before end.

    Only the record from edge to end is judged. y must hold inside the band
    over that last stretch, or it has not settled before end.
    """
    time = time_axis("time", time)
    y = real_vector("y", y)
    same_length(time=time, y=y)
    if end - settled_length <= edge:
        raise MeasureError(f"{edge:g} to {end:g} is shorter than the settled stretch of {settled_length:g}")
    reference = window_mean(time, y, end - settled_length, end)
    if reference == 0:
        raise MeasureError("the settled mean is zero, so the band is empty")

    inside = (time >= edge) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"{edge:g} to {end:g} holds fewer than 2 samples")
    last = (time >= end - settled_length) & inside
    if np.any(np.abs(y[last] - reference) > tol * abs(reference)):
        raise MeasureError(f"y is still moving by more than {tol:.2%} in the last {settled_length:g} before {end:g}")
    try:
        return settle_time(time[inside], y[inside], reference, tol=tol, t_start=edge) - edge
    except NotSettled as error:
        raise MeasureError(f"y has not settled before {end:g}: {error}") from None


def decision_edges(time, data, threshold):
    """The clock edges of the six decisions, the last of which sets done."""
    finish = rising_crossings(time, data["v(done)"], threshold)
    if finish.size == 0:
        return np.array([])
    edges = rising_crossings(time, data["v(clk)"], threshold)
    edges = edges[edges <= finish[0] + 1e-9][-DECISIONS:]
    if edges.size < DECISIONS:
        raise MeasureError(f"only {edges.size} clock edges up to done, a search takes {DECISIONS}")
    return edges


def search(time, data, threshold):
    end = (time[-1] - END_LENGTH, time[-1])
    if end[0] <= time[0]:
        raise MeasureError(f"the record is shorter than the {END_LENGTH * 1e6:g} us end window")

    # the deck must move vdda during the search
    release = rising_crossings(time, data["v(rst_n)"], threshold)
    if release.size == 0:
        raise MeasureError("rst_n never rises through the threshold")
    edges = decision_edges(time, data, threshold)
    last = edges[-1] if edges.size else end[0]
    move = supply_move(time, data["v(vdda)"], release[0], last)
    if move < LEAST_MOVE:
        raise MeasureError(f"vdda moves by {move:.3f} V during the search, less than {LEAST_MOVE} V")
    if supply_move(time, data["v(vdda)"], *end) > FLAT_SUPPLY:
        raise MeasureError("vdda is still moving in the end window")

    # trace each decision
    for number, edge in enumerate(edges, 1):
        at = edge + 1e-6
        code = code_from_bits([np.interp(at, time, data[name]) for name in TRIM], threshold)
        vdda = np.interp(edge, time, data["v(vdda)"])
        pad = np.interp(edge - PAD_LEAD, time, data["v(pad)"])
        print(f"mode_step: decision {number} at {edge * 1e6:.2f} us, vdda {vdda:.3f} V, "
              f"pad {pad * 1e3:.2f} mV, code after it {code}", flush=True)

    # judge the end
    done = flag(time, data["v(done)"], threshold, end)
    cal_err = flag(time, data["v(cal_err)"], threshold, end)
    code = code_at(time, data, threshold, end)
    iout = window_mean(time, data["i(viout)"], *end)
    print(f"mode_step: end window {end[0] * 1e6:.1f} to {end[1] * 1e6:.1f} us, "
          f"vdda {window_mean(time, data['v(vdda)'], *end):.3f} V", flush=True)
    figure("iout_ua", iout * 1e6)
    figure("code", code)
    figure("done", done)
    figure("cal_err", cal_err)
    figure("unflagged_error_pct", unflagged_error_pct(iout, cal_err))


def held(time, data, threshold):
    fall, rise = step_edges(time, data["v(vdda)"], STEP_SIZE)
    finish = rising_crossings(time, data["v(done)"], threshold)
    if finish.size == 0 or finish[0] > fall - EDGE_GUARD - BEFORE_LENGTH:
        raise MeasureError("done is not set before the window ahead of the step")
    print(f"mode_step: vdda falls at {fall * 1e6:.3f} us and rises at {rise * 1e6:.3f} us", flush=True)

    # largest move against the held current before the step
    before = (fall - EDGE_GUARD - BEFORE_LENGTH, fall - EDGE_GUARD)
    window = (fall - EDGE_GUARD, rise + AFTER_LENGTH)
    if window[1] > time[-1]:
        raise MeasureError(f"the record ends {(window[1] - time[-1]) * 1e6:.2f} us before the judged window")
    iout = data["i(viout)"]
    print(f"mode_step: held iout {window_mean(time, iout, *before) * 1e6:.4f} uA", flush=True)
    figure("peak_pct", peak_move_pct(time, iout, before, window))

    # settling after each edge, for the datasheet
    figure("settle_fall_us", settle_after(time, iout, fall - EDGE_GUARD, rise - EDGE_GUARD) * 1e6)
    figure("settle_rise_us", settle_after(time, iout, rise - EDGE_GUARD, window[1]) * 1e6)


def main(arguments):
    modes = {"--search": search, "--held": held}
    chosen = [argument for argument in arguments if argument in modes]
    if len(chosen) != 1:
        raise MeasureError(f"give exactly one of {sorted(modes)}")
    arguments = [argument for argument in arguments if argument not in modes]

    path = run_folder(arguments) / "mode.txt"
    print(f"mode_step: reading {path}", flush=True)
    data = read_wrdata(path, VECTORS)
    modes[chosen[0]](data["time"], data, 0.5 * data["v(vddd)"][-1])


if __name__ == "__main__":
    run(main)
