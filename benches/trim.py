#!/usr/bin/env python3
# Trim step and range figures

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, read_wrdata, trim_steps  # noqa: E402
from measure.cli import figure, run, run_folder  # noqa: E402


FIRST_CODE_US = 40.0
SLOT_US = 10.0
SAMPLE_US = 9.5


def sample_codes(data):
    """Current of each code, taken near the end of its slot."""
    time = data["time"] * 1e6
    codes = np.arange(64)
    instants = FIRST_CODE_US + SLOT_US * codes + SAMPLE_US
    if time[-1] < instants[-1]:
        raise MeasureError(f"the record ends at {time[-1]:.1f} us, before the last code at {instants[-1]:.1f} us")
    return codes, np.interp(instants, time, data["i(viout)"]), np.interp(instants, time, data["v(xstart.kick)"])


def main(arguments):
    folder = run_folder(arguments)
    data = read_wrdata(folder / "trim_tran.txt", ["i(viout)", "v(top)", "v(xstart.kick)"])
    codes, currents, kick = sample_codes(data)
    print(f"trim: 64 codes sampled, kick at most {kick.max():.3g} V", flush=True)
    if kick.max() > 0.3:
        raise MeasureError(f"the start-up kick reaches {kick.max():.3g} V while codes are stepped")
    if np.any(currents < 1e-6):
        raise MeasureError("a code delivers less than 1 uA, so the core did not start")
    steps = trim_steps(codes, currents)
    for name in ("step_pct", "min_step_pct", "range_low_pct", "range_high_pct"):
        figure(name, steps[name])
    figure("iout_code0_ua", currents[codes == 0][0] * 1e6)
    figure("iout_code63_ua", currents[codes == 63][0] * 1e6)


if __name__ == "__main__":
    run(main)
