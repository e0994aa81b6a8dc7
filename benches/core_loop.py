#!/usr/bin/env python3
# Loop gain of the drawn core alone

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from measure import MeasureError, read_named_row, read_wrdata, self_bias_margins  # noqa: E402
from measure.cli import figure, run, run_folder  # noqa: E402

# the core must carry its own current, not a trickle or the kick's
MIN_CURRENT_A = 5e-6
KICK_OFF_V = 0.1

# the operating point must be the one the kick starts the core into
MATCH = 0.02

# frequency at which the FB tap's share of V_TOP is judged
TAP_FREQUENCY_HZ = 3e6


def check_newton(log, start, end):
    """The operating point between two markers of run.log came from Newton, not from a transient."""
    first = log.find(start)
    if first < 0:
        raise MeasureError(f"run.log does not show '{start}'")
    last = log.find(end, first)
    if last < 0:
        raise MeasureError(f"run.log does not show '{end}' after '{start}'")
    if "Transient op" in log[first:last]:
        raise MeasureError("the operating point came from the transient fallback")


def check_running(iout, kick, started):
    """The core runs at its wanted point: enough current, the kick off, as the started transient."""
    if kick > KICK_OFF_V:
        raise MeasureError(f"the kick is at {kick:.3g} V at the operating point")
    if iout < MIN_CURRENT_A:
        raise MeasureError(f"the core runs at {iout * 1e6:.3g} uA, below {MIN_CURRENT_A * 1e6:.3g} uA")
    if abs(iout - started) > MATCH * started:
        raise MeasureError(
            f"the operating point gives {iout * 1e6:.4g} uA, the started core {started * 1e6:.4g} uA"
        )


def main(arguments):
    folder = run_folder(arguments)
    log = (folder / "run.log").read_text(errors="replace")

    # current after the start-up transient, with the kick released
    start = read_wrdata(folder / "core_loop_start.txt", ["start_iout", "start_kick"])
    if start["start_kick"][-1] > KICK_OFF_V:
        raise MeasureError(f"the kick is still at {start['start_kick'][-1]:.3g} V at the end of the start")
    started = start["start_iout"][-1]
    print(f"core_loop: started core at {started * 1e6:.4f} uA", flush=True)

    # the return ratio means nothing unless the core runs at its wanted point
    check_newton(log, "core_loop: wanted point", "core_loop: done")
    top, iout, kick = read_named_row(folder / "core_loop_op.txt", ["top", "iout", "kick"])
    check_running(iout, kick, started)
    print(f"core_loop: operating point at V_TOP {top:.4f} V and {iout * 1e6:.4f} uA", flush=True)

    margins = self_bias_margins(folder / "core_loop_ac.txt")
    print(f"core_loop: unity crossings at {margins['crossings_hz']} Hz", flush=True)
    figure("gain_db", margins["gain_db"])
    figure("pm_deg", margins["pm_deg"])
    figure("t_dc", margins["t_dc"])

    # the FB tap's share of V_TOP at high frequency, against its share at DC
    tap = read_wrdata(folder / "core_loop_tap.txt", ["tap"])
    frequency, ratio = tap["frequency"], np.abs(tap["tap"])
    if not frequency[0] < TAP_FREQUENCY_HZ < frequency[-1]:
        raise MeasureError(f"the ac run from {frequency[0]:g} to {frequency[-1]:g} Hz misses {TAP_FREQUENCY_HZ:g} Hz")
    high = np.interp(np.log10(TAP_FREQUENCY_HZ), np.log10(frequency), ratio)
    print(f"core_loop: FB tap at {ratio[0]:.4f} of V_TOP at {frequency[0]:g} Hz, {high:.4f} at {TAP_FREQUENCY_HZ:g} Hz", flush=True)
    figure("tap_ratio_hf", high / ratio[0])


if __name__ == "__main__":
    run(main)
