#!/usr/bin/env python3
# Output current noise

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import (  # noqa: E402
    MeasureError,
    device_contributions,
    integrated_rms,
    read_ascii_raw,
    read_named_row,
    read_wrdata,
)
from measure.cli import figure, run, run_folder  # noqa: E402

MIN_CURRENT_A = 5e-6
SPOT_HZ = (1e3, 1e5)
SPAN_HZ = (1.0, 1e6)

# ngspice integrates the same spectrum by its own rule
TOTAL_MATCH = 0.02

LEADERS = 3


def operating_point(folder):
    """Transresistance of the sense source, after checking the wanted point."""
    iout, sense, top, kick, vdda = read_named_row(folder / "noise_op.txt", ["iout", "sense", "top", "kick", "vdda"])

    # the point must come from Newton, not from the transient fallback
    log = (folder / "run.log").read_text(errors="replace")
    start = log.find("noise: wanted point")
    end = log.find("noise: spectrum")
    if start < 0 or end < start:
        raise MeasureError("run.log does not show the operating point ahead of the noise analysis")
    if "Transient op" in log[start:end]:
        raise MeasureError("the operating point came from the transient fallback")

    # KLU gives wrong .noise results
    solvers = [line for line in log[end:].splitlines() if "Direct Linear Solver" in line]
    if not solvers or any("SPARSE" not in line for line in solvers):
        raise MeasureError(f"the noise analyses did not all run on Sparse: {solvers}")

    # the core has a zero-current state and a lower crossing, both far below the wanted current
    if iout < MIN_CURRENT_A or kick > 0.1 * vdda:
        raise MeasureError(f"the core runs at {iout * 1e6:.3g} uA with the kick at {kick:.3g} V, not at its wanted point")
    print(f"noise: held point {iout * 1e6:.4f} uA at V_TOP {top:.4f} V", flush=True)
    return sense / iout


def spot(frequency, density, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the spectrum, {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(density))))


def main(arguments):
    folder = run_folder(arguments)
    transresistance = operating_point(folder)

    # spectrum and total, referred back to current
    spectrum = read_wrdata(folder / "noise_spectrum.txt", ["onoise_spectrum"])
    frequency = spectrum["frequency"]
    density = spectrum["onoise_spectrum"] / transresistance
    if abs(frequency[0] / SPAN_HZ[0] - 1) > 1e-6 or abs(frequency[-1] / SPAN_HZ[1] - 1) > 1e-6:
        raise MeasureError(f"the spectrum runs {frequency[0]:g} to {frequency[-1]:g} Hz, expected {SPAN_HZ[0]:g} to {SPAN_HZ[1]:g} Hz")
    total = integrated_rms(frequency, density)
    (simulator_total,) = read_named_row(folder / "noise_total.txt", ["onoise_total"])
    simulator_total /= transresistance
    if abs(total / simulator_total - 1) > TOTAL_MATCH:
        raise MeasureError(f"the integral {total * 1e9:.4g} nA differs from ngspice's {simulator_total * 1e9:.4g} nA")

    # each device's share, which must add up to the output
    plot, names, table = read_ascii_raw(folder / "noise_devices.raw")
    if not plot.startswith("Noise Spectral Density"):
        raise MeasureError(f"noise_devices.raw holds the plot '{plot}', not the noise spectrum")
    devices = device_contributions(names, table)
    points = table[:, 0]
    output = table[:, names.index("onoise_spectrum")]
    print(f"noise: {len(devices)} devices add up to the output at {points.size} frequencies", flush=True)
    for point in SPOT_HZ:
        row = int(np.argmin(np.abs(np.log(points / point))))
        leaders = sorted(devices, key=lambda name: -devices[name][row])[:LEADERS]
        shares = ", ".join(f"{name} {devices[name][row] ** 2 / output[row] ** 2:.0%}" for name in leaders)
        print(f"noise: largest at {points[row]:g} Hz: {shares}", flush=True)

    print("noise: an estimate from .noise at the held operating point, "
          "because ngspice has no periodic noise analysis", flush=True)
    figure("density_1k_pa", spot(frequency, density, SPOT_HZ[0]) * 1e12)
    figure("density_100k_pa", spot(frequency, density, SPOT_HZ[1]) * 1e12)
    figure("rms_1hz_1meg_na", total * 1e9)


if __name__ == "__main__":
    run(main)
