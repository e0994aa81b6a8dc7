#!/usr/bin/env python3
# Supply rejection of the output current

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, read_named_row, read_wrdata  # noqa: E402
from measure.cli import figure, run, run_folder  # noqa: E402
from measure.vectors import complex_vector, real_scalar, same_length, time_axis  # noqa: E402

MIN_CURRENT_A = 5e-6
SPOT_HZ = {"1k": 1e3, "100k": 1e5, "1meg": 1e6}
DC_HZ = 1.0

# the response must be flat over the first decade to stand for DC
FLAT_DECADE = 0.01


def rejection_pct_per_v(frequency, response, iout, point):
    """100 |d iout / d vdda| / iout at one frequency, in %/V.

    response is the complex output current for a 1 V AC unit on vdda. The
    magnitude is interpolated in log-log between the two nearest points.
    """
    frequency = time_axis("frequency", frequency)
    response = complex_vector("response", response)
    same_length(frequency=frequency, response=response)
    iout = real_scalar("iout", iout)
    if iout <= 0:
        raise MeasureError(f"the held current is {iout:g} A, not a positive current")
    if np.any(frequency <= 0):
        raise MeasureError("the frequency axis holds a point at or below 0 Hz")
    if not frequency[0] * (1 - 1e-9) <= point <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{point:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude = np.abs(response)
    if np.any(magnitude <= 0):
        raise MeasureError("the response is zero at some frequency, so no log interpolation")
    spot = np.exp(np.interp(np.log(point), np.log(frequency), np.log(magnitude)))
    return float(100.0 * spot / iout)


def operating_point(folder):
    """The held current, after checking that the point is the wanted one from Newton."""
    iout, top, kick, vdda = read_named_row(folder / "supply_op.txt", ["iout", "top", "kick", "vdda"])
    log = (folder / "run.log").read_text(errors="replace")
    start = log.find("supply_rejection: wanted point")
    end = log.find("supply_rejection: ac")
    if start < 0 or end < start:
        raise MeasureError("run.log does not show the operating point ahead of the ac analysis")
    if "Transient op" in log[start:end]:
        raise MeasureError("the operating point came from the transient fallback")
    if iout < MIN_CURRENT_A or kick > 0.1 * vdda:
        raise MeasureError(f"the core runs at {iout * 1e6:.3g} uA with the kick at {kick:.3g} V, not at its wanted point")
    print(f"supply_rejection: held point {iout * 1e6:.4f} uA at V_TOP {top:.4f} V, vdda {vdda:.3f} V", flush=True)
    return iout


def main(arguments):
    folder = run_folder(arguments)
    iout = operating_point(folder)

    sweep = read_wrdata(folder / "supply_ac.txt", ["i(viout)"])
    frequency = sweep["frequency"]
    response = sweep["i(viout)"]
    if not np.iscomplexobj(response):
        raise MeasureError("i(viout) in supply_ac.txt is not complex, so it is not an ac result")
    if abs(frequency[0] / DC_HZ - 1) > 1e-6:
        raise MeasureError(f"the sweep starts at {frequency[0]:g} Hz, expected {DC_HZ:g} Hz")

    # the lowest point stands for DC only on a flat response
    low = rejection_pct_per_v(frequency, response, iout, DC_HZ)
    decade = rejection_pct_per_v(frequency, response, iout, 10 * DC_HZ)
    if abs(decade / low - 1) > FLAT_DECADE:
        raise MeasureError(f"the rejection moves from {low:.4g} to {decade:.4g} %/V over the first decade, so it is not flat at DC")
    phase = np.degrees(np.angle(response[0]))
    print(f"supply_rejection: iout {'rises' if abs(phase) < 90 else 'falls'} with vdda at DC (phase {phase:.1f} deg)", flush=True)

    figure("dc_pct_per_v", low)
    for name, point in SPOT_HZ.items():
        figure(f"rejection_{name}_pct_per_v", rejection_pct_per_v(frequency, response, iout, point))


if __name__ == "__main__":
    run(main)
