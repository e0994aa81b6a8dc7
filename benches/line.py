#!/usr/bin/env python3
# Line sensitivity of the held code

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from top_dc import BenchError, TopBench, environment  # noqa: E402

from measure import line_sensitivity_pct_per_v  # noqa: E402
from measure.cli import figure, run  # noqa: E402

SWEEP_V = (2.7, 3.6, 0.01)


def main(arguments):
    settings = environment()
    bench = TopBench("line", settings)
    print(f"line: corner {settings['corner']}, core top node v({bench.top_node})", flush=True)

    # calibrate at the corner, then hold the code over vdda
    code = bench.calibrate()
    start, stop, step = SWEEP_V
    print(f"line: sweeping vdda {start:g} to {stop:g} V in steps of {step:g} V", flush=True)
    volts, current = bench.held_sweep("line_sweep", "VDDA", settings["vdd"], start, stop, step, code)

    sensitivity = line_sensitivity_pct_per_v(volts, current)
    print(
        f"line: {current.min() * 1e6:.4f} to {current.max() * 1e6:.4f} uA, "
        f"{bench.runs} ngspice runs",
        flush=True,
    )
    figure("sens_pct_per_v", sensitivity)
    figure("code", code)


if __name__ == "__main__":
    run(main, errors=(BenchError,))
