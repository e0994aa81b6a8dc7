#!/usr/bin/env python3
# Drift of the held code

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from top_dc import BenchError, TopBench, environment  # noqa: E402

from measure import box_tc_ppm  # noqa: E402
from measure.cli import figure, run  # noqa: E402

CALIBRATION_TEMP_C = 27.0
SWEEP_C = (-20.0, 85.0, 1.0)


def main(arguments):
    settings = environment()
    bench = TopBench("drift", settings)
    print(f"drift: corner {settings['corner']}, core top node v({bench.top_node})", flush=True)

    # calibrate at 27 C, then hold the code over temperature
    code = bench.calibrate(temp=CALIBRATION_TEMP_C)
    start, stop, step = SWEEP_C
    print(f"drift: sweeping {start:g} to {stop:g} C in steps of {step:g} C", flush=True)
    temps, current = bench.held_sweep(
        "drift_sweep", "temp", CALIBRATION_TEMP_C, start, stop, step, code, temp=CALIBRATION_TEMP_C
    )

    tc = box_tc_ppm(temps, current, t_nominal=CALIBRATION_TEMP_C)
    print(
        f"drift: {current.min() * 1e6:.4f} to {current.max() * 1e6:.4f} uA, "
        f"{bench.runs} ngspice runs",
        flush=True,
    )
    figure("tc_ppm", tc)
    figure("code", code)


if __name__ == "__main__":
    run(main, errors=(BenchError,))
