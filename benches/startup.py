#!/usr/bin/env python3
# Start-up figures

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, last_rise, ramp_end, read_named_row, read_wrdata, settle_time  # noqa: E402
from measure.cli import figure, run, run_folder  # noqa: E402


def main(arguments):
    folder = run_folder(arguments)
    data = read_wrdata(
        folder / "startup_tran.txt", ["v(top)", "i(viout)", "v(xstart.kick)", "v(vdda)", "v(core_ok_a)"]
    )
    wanted, wanted_top = read_named_row(folder / "startup_op.txt", ["wanted_iout", "wanted_top"])

    # the wanted point must come from Newton, not from a transient
    log = (folder / "run.log").read_text(errors="replace")
    marker = log.find("startup: wanted point")
    if marker < 0:
        raise MeasureError("run.log does not show the wanted-point analysis")
    if "Transient op" in log[marker:]:
        raise MeasureError("the wanted point came from the transient fallback, so it was not found apart from the start-up")
    print(f"startup: wanted point {wanted * 1e6:.4f} uA at V_TOP {wanted_top:.4f} V", flush=True)
    if wanted < 1e-6:
        raise MeasureError(f"the operating point found is {wanted * 1e6:.4g} uA, not the wanted point")

    # the kick must have let go
    vdda = data["v(vdda)"][-1]
    kick = data["v(xstart.kick)"][-1]
    if kick > 0.1 * vdda:
        raise MeasureError(f"the kick is still at {kick:.3f} V at the end, so the start-up still conducts")

    # settle against this sample's own wanted point
    time = data["time"]
    final = data["i(viout)"][-1]
    figure("final_error_pct", (final / wanted - 1) * 100)
    figure("settle_us", settle_time(time, data["i(viout)"], wanted, tol=0.01) * 1e6)
    figure("kick_end_v", kick)

    # core_ok, on vdda, after vdda reaches its final value; no row judges it
    rise = last_rise(time, data["v(core_ok_a)"], 0.5 * vdda)
    figure("core_ok_rise_us", (rise - ramp_end(time, data["v(vdda)"])) * 1e6)


if __name__ == "__main__":
    run(main)
