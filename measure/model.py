# Output current model fit

import numpy as np

from .errors import MeasureError

CODE_MID = 32
TEMP_REF_C = 27.0


def _sweep(axis, values, what, least):
    axis = np.asarray(axis, dtype=float)
    values = np.asarray(values, dtype=float)
    if axis.ndim != 1 or axis.shape != values.shape:
        raise MeasureError(f"{what}: axis and current differ in shape, {axis.shape} against {values.shape}")
    if len(axis) < least:
        raise MeasureError(f"{what}: {len(axis)} points, at least {least} needed")
    if not (np.all(np.isfinite(axis)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{what}: the sweep holds a value that is not a number")
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{what}: the axis does not rise strictly")
    if np.any(values <= 0):
        raise MeasureError(f"{what}: the current is not positive at every point")
    return axis, values


def _covers(axis, low, high, what):
    if axis[0] > low or axis[-1] < high:
        raise MeasureError(f"{what}: the sweep runs {axis[0]:g} to {axis[-1]:g}, it must cover {low:g} to {high:g}")


def fit_code_term(codes, current, code_mid=CODE_MID):
    """Current at mid code, relative step per code and its curvature.

    current = i_mid * (1 + step*x + step_curvature*x^2), x = code - code_mid.
    """
    codes, current = _sweep(codes, current, "code sweep", 3)
    x = codes - code_mid
    curvature, slope, middle = np.polyfit(x, current, 2)
    return {"i_mid": middle, "step": slope / middle, "step_curvature": curvature / middle}


def fit_temperature_term(temps, current, temp_ref=TEMP_REF_C):
    """Relative first- and second-order temperature terms about temp_ref.

    current = i_ref * (1 + tc1*dt + tc2*dt^2), dt = temp - temp_ref.
    """
    temps, current = _sweep(temps, current, "temperature sweep", 3)
    _covers(temps, temp_ref, temp_ref, "temperature sweep")
    dt = temps - temp_ref
    second, first, reference = np.polyfit(dt, current, 2)
    return {"i_ref": reference, "tc1": first / reference, "tc2": second / reference}


def fit_supply_term(volts, current, vdd_ref):
    """Relative current change per volt about vdd_ref."""
    volts, current = _sweep(volts, current, "supply sweep", 2)
    _covers(volts, vdd_ref, vdd_ref, "supply sweep")
    slope, intercept = np.polyfit(volts - vdd_ref, current, 1)
    return {"line": slope / intercept}


def fit_code_temperature(codes, by_temp, temp_ref=TEMP_REF_C, code_mid=CODE_MID):
    """Change of tc1 and tc2 per code, from code sweeps at temp_ref and two other temperatures.

    by_temp maps each temperature to the current over codes. At each code
    the ratios to the temp_ref sweep give tc1 and tc2 there, and a straight
    line over the codes gives their slopes.
    """
    if temp_ref not in by_temp or len(by_temp) != 3:
        raise MeasureError(f"code sweeps at {sorted(by_temp)} C, expected {temp_ref:g} C and two others")
    codes, reference = _sweep(codes, by_temp[temp_ref], f"code sweep at {temp_ref:g} C", 3)
    others = sorted(temp for temp in by_temp if temp != temp_ref)
    rows, ratios = [], []
    for temp in others:
        _, current = _sweep(codes, by_temp[temp], f"code sweep at {temp:g} C", 3)
        dt = temp - temp_ref
        rows.append([dt, dt * dt])
        ratios.append(current / reference - 1)
    if abs(np.linalg.det(np.array(rows))) < 1e-9:
        raise MeasureError(f"code sweeps at {others} C do not separate the two temperature terms")
    tc1, tc2 = np.linalg.solve(np.array(rows), np.array(ratios))
    x = codes - code_mid
    return {"tc1_per_code": np.polyfit(x, tc1, 1)[0], "tc2_per_code": np.polyfit(x, tc2, 1)[0]}


def model_parameters(code, code_term, temperature_term, code_temperature, supply_term, vdd_ref, code_mid=CODE_MID):
    """Parameters of the model, with the temperature terms moved from the held code to mid code."""
    x = code - code_mid
    return {
        "i_mid": code_term["i_mid"],
        "code_mid": code_mid,
        "step": code_term["step"],
        "step_curvature": code_term["step_curvature"],
        "temp_ref": TEMP_REF_C,
        "tc1": temperature_term["tc1"] - code_temperature["tc1_per_code"] * x,
        "tc2": temperature_term["tc2"] - code_temperature["tc2_per_code"] * x,
        "tc1_per_code": code_temperature["tc1_per_code"],
        "tc2_per_code": code_temperature["tc2_per_code"],
        "vdd_ref": vdd_ref,
        "line": supply_term["line"],
    }


def model_current(parameters, code, temp, vdd):
    """The model's equation, as the Verilog-A module writes it."""
    p = parameters
    x = np.clip(code, 0, 63) - p["code_mid"]
    dt = np.asarray(temp, dtype=float) - p["temp_ref"]
    code_term = 1 + p["step"] * x + p["step_curvature"] * x * x
    temp_term = 1 + (p["tc1"] + p["tc1_per_code"] * x) * dt + (p["tc2"] + p["tc2_per_code"] * x) * dt * dt
    supply_term = 1 + p["line"] * (np.asarray(vdd, dtype=float) - p["vdd_ref"])
    return p["i_mid"] * code_term * temp_term * supply_term


def error_pct(transistor_axis, transistors, model_axis, model, what="model"):
    """Largest difference of the model from the transistors, in percent of the transistor current.

    Both must be sampled at the same points.
    """
    transistor_axis, transistors = _sweep(transistor_axis, transistors, f"{what}: transistor sweep", 2)
    model_axis, model = _sweep(model_axis, model, f"{what}: model sweep", 2)
    if model_axis.shape != transistor_axis.shape or np.max(np.abs(model_axis - transistor_axis)) > 1e-6:
        raise MeasureError(f"{what}: the model and the transistors are not sampled at the same points")
    return float(np.max(np.abs(model / transistors - 1)) * 100)
