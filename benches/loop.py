#!/usr/bin/env python3
# Self-bias loop figures

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, read_named_row, read_wrdata, self_bias_margins  # noqa: E402
from measure.cli import figure, run, run_folder  # noqa: E402

# the sweep of V_TOP starts after the open copy has been started and held
SWEEP_START = 60e-6

MIN_CURRENT_A = 5e-6


def crossings(volts, difference, rising):
    """V_TOP where difference changes sign, in the given direction."""
    sign = difference > 0
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    found = []
    for i in index:
        going_up = difference[i + 1] > difference[i]
        if going_up == rising:
            fraction = difference[i] / (difference[i] - difference[i + 1])
            found.append(volts[i] + fraction * (volts[i + 1] - volts[i]))
    return found


def main(arguments):
    folder = run_folder(arguments)

    # return ratio at the wanted point
    margins = self_bias_margins(folder / "loop_ac.txt")
    print(f"loop: unity crossings at {margins['crossings_hz']} Hz", flush=True)
    figure("gain_db", margins["gain_db"])
    figure("pm_deg", margins["pm_deg"])
    figure("t_dc", margins["t_dc"])
    figure("dc_margin", 1.0 - margins["t_dc"])
    figure("min_return_distance", margins["min_distance"])

    # crossings of feed and load, V_TOP falling in time
    sweep = read_wrdata(folder / "loop_sweep.txt",
                        ["v(top_o)", "feed_current", "load", "v(top_k)", "v(xkick.kick)", "v(vdda_o)"])
    time = sweep["time"]
    held = time >= SWEEP_START
    volts = sweep["v(top_o)"][held][::-1]
    excess = (sweep["feed_current"] - sweep["load"])[held][::-1]
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("V_TOP of the open copy does not fall steadily")
    wanted = crossings(volts, excess, rising=False)
    lower = crossings(volts, excess, rising=True)
    if len(wanted) != 1:
        raise MeasureError(f"expected one wanted crossing, found {len(wanted)} at {wanted}")
    if len(lower) != 1:
        raise MeasureError(f"expected one lower crossing, found {len(lower)} at {lower}")

    # the return ratio means nothing unless the closed copy runs at its own wanted point
    # The copies draw mismatch apart, so each is judged on its own. The
    # closed copy's point is a crossing by construction, and a return ratio
    # below one at DC makes it the stable one, not the lower crossing.
    top, iout, kick = read_named_row(folder / "loop_op.txt", ["top", "iout", "kick"])
    log = (folder / "run.log").read_text(errors="replace")
    marker = log.find("loop: wanted point")
    if marker < 0:
        raise MeasureError("run.log does not show the operating point of the closed copy")
    if "Transient op" in log[marker:log.find("loop: crossings", marker) if "loop: crossings" in log else None]:
        raise MeasureError("the closed copy's operating point came from the transient fallback")
    if iout < MIN_CURRENT_A or kick > 0.1 * sweep["v(vdda_o)"][-1]:
        raise MeasureError(f"the closed copy runs at {iout * 1e6:.3g} uA with the kick at {kick:.3g} V")
    if margins["ratio_dc"].real >= 1.0:
        raise MeasureError(f"the closed copy's return ratio at DC is {margins['ratio_dc'].real:.3g}, so it sits on the lower crossing")
    print(f"loop: closed copy at {top:.4f} V and {iout * 1e6:.4f} uA, open copy crosses at {wanted[0]:.4f} V", flush=True)
    figure("v_lower", lower[0])
    figure("v_wanted", wanted[0])

    # start-up threshold, V_TOP rising in time
    vdda = sweep["v(vdda_o)"][-1]
    kick = sweep["v(xkick.kick)"] - 0.5 * vdda
    rising_top = time >= SWEEP_START
    threshold = crossings(sweep["v(top_k)"][rising_top], kick[rising_top], rising=False)
    if len(threshold) != 1:
        raise MeasureError(f"expected the kick to turn off once, found {len(threshold)}")
    figure("v_kick", threshold[0])
    figure("kick_margin_low_mv", (threshold[0] - lower[0]) * 1e3)
    figure("kick_margin_high_mv", (wanted[0] - threshold[0]) * 1e3)


if __name__ == "__main__":
    run(main)
