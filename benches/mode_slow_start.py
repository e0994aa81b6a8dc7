#!/usr/bin/env python3
# Slow supply ramp figures

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, read_wrdata, rising_crossings, time_true  # noqa: E402
from measure.cli import figure, run, run_folder  # noqa: E402


def kick_threshold(path):
    """V_TOP at which the kick of the start-up block alone lets go."""
    sweep = read_wrdata(path, ["v(xkick.kick)", "v(vdda_k)"])
    top = sweep["v-sweep"]
    supply = sweep["v(vdda_k)"][-1]
    letting_go = rising_crossings(top, -sweep["v(xkick.kick)"], -0.5 * supply)
    if letting_go.size != 1:
        raise MeasureError(f"expected the kick to let go once in the sweep, found {letting_go.size}")
    return float(letting_go[0])


def main(arguments):
    folder = run_folder(arguments)
    threshold = kick_threshold(folder / "kick_sweep.txt")
    print(f"mode_slow_start: start-up threshold {threshold:.4f} V", flush=True)

    data = read_wrdata(folder / "mode.txt", ["v(vdda)", "v(vddd)", "v(core_ok)", "v(xdut.top)", "v(xdut.xstart.kick)"])
    time = data["time"]
    vdda = data["v(vdda)"]
    top = data["v(xdut.top)"]
    kick = data["v(xdut.xstart.kick)"]
    ok = data["v(core_ok)"] > 0.5 * data["v(vddd)"]

    # the ramp must end with the core started and core_ok high
    if not ok[-1]:
        raise MeasureError(f"core_ok is low at the end of the ramp, vdda {vdda[-1]:.3f} V")
    if top[-1] < threshold or kick[-1] > 0.5 * vdda[-1]:
        raise MeasureError(f"the core has not started at the end: V_TOP {top[-1]:.3f} V, kick {kick[-1]:.3f} V")
    started = rising_crossings(time, top, threshold)[0]
    rise = rising_crossings(time, ok.astype(float), 0.5)[-1]
    print(
        f"mode_slow_start: V_TOP passes the threshold at {started * 1e6:.1f} us (vdda "
        f"{vdda[time.searchsorted(started)]:.3f} V), core_ok rises last at {rise * 1e6:.1f} us "
        f"(vdda {vdda[time.searchsorted(rise)]:.3f} V)",
        flush=True,
    )

    # core_ok high while V_TOP is below the threshold or the kick is on
    early = ok & ((top < threshold) | (kick > 0.5 * vdda))
    figure("early_ok_us", time_true(time, early) * 1e6)


if __name__ == "__main__":
    run(main)
