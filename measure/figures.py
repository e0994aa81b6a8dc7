# Drift, line and trim figures

import numpy as np

from .errors import MeasureError
from .vectors import real_scalar, real_vector, same_length


def _sorted_sweep(axis_name, axis, values, min_points):
    axis = real_vector(axis_name, axis, min_points)
    values = real_vector("values", values, min_points)
    same_length(**{axis_name: axis, "values": values})
    order = np.argsort(axis, kind="stable")
    axis, values = axis[order], values[order]
    if np.any(np.diff(axis) == 0):
        raise MeasureError(f"{axis_name} holds a repeated point")
    if not (np.all(values > 0) or np.all(values < 0)):
        raise MeasureError("values must all have one sign and none may be zero")
    return axis, values


def _value_at(axis_name, axis, values, point):
    if point < axis[0] or point > axis[-1]:
        raise MeasureError(
            f"{axis_name} {point:g} lies outside the sweep {axis[0]:g} to {axis[-1]:g}"
        )
    return float(np.interp(point, axis, values))


def deviation_pct(temps, values, t_nominal=27.0):
    """Deviation of each value from the value at t_nominal, in percent.

    Returned in the order given, with the nominal value interpolated linearly.
    """
    temps_sorted, values_sorted = _sorted_sweep("temps", temps, values, 2)
    nominal = _value_at("t_nominal", temps_sorted, values_sorted,
                        real_scalar("t_nominal", t_nominal))
    return (real_vector("values", values) / nominal - 1.0) * 100.0


def box_tc_ppm(temps, values, t_nominal=27.0):
    """Box-method temperature coefficient in ppm/C.

    (max - min) / |value at t_nominal| / (Tmax - Tmin) * 1e6, with the
    nominal value interpolated linearly. Needs three temperatures at least.
    """
    temps, values = _sorted_sweep("temps", temps, values, 3)
    nominal = _value_at("t_nominal", temps, values, real_scalar("t_nominal", t_nominal))
    spread = values.max() - values.min()
    return float(spread / abs(nominal) / (temps[-1] - temps[0]) * 1e6)


def line_sensitivity_pct_per_v(volts, values):
    """Line sensitivity in %/V, referred to the value at the middle supply.

    (max - min) / |value at (Vmin + Vmax)/2| / (Vmax - Vmin) * 100, with the
    middle value interpolated linearly.
    """
    volts, values = _sorted_sweep("volts", volts, values, 2)
    middle = _value_at("volts", volts, values, 0.5 * (volts[0] + volts[-1]))
    spread = values.max() - values.min()
    return float(spread / abs(middle) / (volts[-1] - volts[0]) * 100.0)


def trim_steps(codes, currents):
    """Step and range figures of a 6-bit trim.

    codes must hold every code 0 to 63 exactly once, in any order, and
    currents must be positive (pass magnitudes). Returns step_pct (largest
    relative step), min_step_pct (smallest, negative where a step goes the
    wrong way), range_low_pct and range_high_pct (codes 0 and 63 against
    code 32).
    """
    codes = real_vector("codes", codes, 1)
    currents = real_vector("currents", currents, 1)
    same_length(codes=codes, currents=currents)
    if np.any(codes != np.round(codes)):
        raise MeasureError("codes must be whole numbers")
    codes = codes.astype(int)
    if codes.size != 64 or set(codes.tolist()) != set(range(64)):
        missing = sorted(set(range(64)) - set(codes.tolist()))
        extra = sorted(set(codes.tolist()) - set(range(64)))
        raise MeasureError(
            f"codes must hold 0 to 63 once each ({codes.size} given, "
            f"missing {missing[:8]}, outside {extra[:8]})"
        )
    if np.any(currents <= 0):
        raise MeasureError("currents must be positive, pass magnitudes")

    current = np.empty(64)
    current[codes] = currents
    steps = np.diff(current) / current[:-1] * 100.0
    return {
        "step_pct": float(steps.max()),
        "min_step_pct": float(steps.min()),
        "range_low_pct": float((current[0] / current[32] - 1.0) * 100.0),
        "range_high_pct": float((current[63] / current[32] - 1.0) * 100.0),
    }
