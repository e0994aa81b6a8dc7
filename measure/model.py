# Output current model fit

import numpy as np

from .errors import MeasureError

CODE_MID = 32
CODE_TOP = 63
TEMP_REF_C = 27.0

# codes each side of the held code that its temperature terms come from
NEIGHBOURS = 2

# lowest specified supply, where the low-supply term takes over from the line
VDD_LOW = 2.7

# The core has collapsed once its current leaves this band about its value
# at VDD_LOW. Below that the current first climbs steeply and then falls
# away, which no smooth term follows.
COLLAPSE_BAND = 0.1

# The supply gate opens over this span above the collapse supply. It is a
# shape of the model, not a measured figure, and keeps the step smooth
# enough for a simulator to ramp through.
GATE_WIDTH_V = 0.02

# the headroom sweep must end this close to zero and this close to full current
HEADROOM_FLOOR_V = 0.01
SATURATED = 0.99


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
    return {"line": slope / intercept, "i_ref": intercept}


def collapse_supply(volts, current, vdd_low=VDD_LOW, band=COLLAPSE_BAND):
    """Highest supply below vdd_low at which the current leaves the band about its value there."""
    volts, current = _sweep(volts, current, "supply sweep", 3)
    _covers(volts, vdd_low, vdd_low, "supply sweep")
    relative = current / np.interp(vdd_low, volts, current) - 1

    # walk down from vdd_low to the first point outside the band
    below = np.flatnonzero(volts < vdd_low)[::-1]
    outside = [index for index in below if abs(relative[index]) > band]
    if not outside:
        raise MeasureError(
            f"supply sweep: the current stays within {band:.0%} of its value at {vdd_low:g} V "
            f"down to {volts[0]:g} V, so the sweep does not reach the collapse"
        )
    index = outside[0]
    edge = band if relative[index] > 0 else -band
    fraction = (edge - relative[index + 1]) / (relative[index] - relative[index + 1])
    return float(volts[index + 1] + fraction * (volts[index] - volts[index + 1]))


def low_supply_shape(volts, vdd_low, vdd_pole):
    """Rise of the current below vdd_low, per unit of low_rise."""
    return np.maximum(vdd_low - volts, 0) / (volts - vdd_pole)


def fit_low_supply(sweeps, vdd_ref, vdd_collapse, vdd_low=VDD_LOW):
    """low_rise and vdd_pole of the term below vdd_low, fitted to every sweep at once.

    Each sweep's current is taken relative to its own line from
    fit_supply_term, over vdd_collapse to vdd_low, and the term
    1 + low_rise*(vdd_low - v)/(v - vdd_pole) is fitted to it in relative
    error. vdd_pole lies below vdd_collapse, so the term stays finite
    wherever the model carries current.
    """
    volts, rises = [], []
    for axis, current in sweeps:
        axis, current = _sweep(axis, current, "supply sweep", 3)
        _covers(axis, vdd_collapse, vdd_low, "supply sweep")
        line = fit_supply_term(axis[axis >= vdd_low - 1e-9], current[axis >= vdd_low - 1e-9], vdd_ref)
        inside = (axis >= vdd_collapse) & (axis < vdd_low - 1e-9)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"supply sweep: fewer than 3 points from {vdd_collapse:.3f} to {vdd_low:g} V")
        straight = line["i_ref"] * (1 + line["line"] * (axis[inside] - vdd_ref))
        volts.append(axis[inside])
        rises.append(current[inside] / straight - 1)
    volts, rises = np.concatenate(volts), np.concatenate(rises)

    def misfit(vdd_pole):
        shape = low_supply_shape(volts, vdd_low, vdd_pole) / (1 + rises)
        target = rises / (1 + rises)
        rise = float(np.dot(shape, target) / np.dot(shape, shape))
        return float(np.sum((rise * shape - target) ** 2)), rise

    # coarse grid below the collapse, then golden section about its best point
    grid = np.linspace(vdd_collapse - 2.0, vdd_collapse - 1e-3, 2000)
    errors = [misfit(pole)[0] for pole in grid]
    best = int(np.argmin(errors))
    if best == 0:
        raise MeasureError(f"supply sweep: the best pole {grid[0]:.3f} V lies at the end of the search")
    low, high = grid[best - 1], grid[min(best + 1, len(grid) - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    while high - low > 1e-9:
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(left)[0] < misfit(right)[0]:
            high = right
        else:
            low = left
    pole = (low + high) / 2
    return {"low_rise": misfit(pole)[1], "vdd_pole": float(pole)}


def fit_supply_terms(sweeps, vdd_ref, vdd_low=VDD_LOW):
    """Both supply terms from supply sweeps at codes other than the held one.

    line is the mean of each sweep's own line over vdd_low and up, and
    vdd_collapse the mean of their collapse supplies. The term below
    vdd_low is fitted from vdd_collapse up.
    """
    if len(sweeps) < 2:
        raise MeasureError(f"{len(sweeps)} supply sweeps, at least 2 needed")
    lines, collapses = [], []
    for volts, current in sweeps:
        volts, current = _sweep(volts, current, "supply sweep", 3)
        upper = volts >= vdd_low - 1e-9
        lines.append(fit_supply_term(volts[upper], current[upper], vdd_ref)["line"])
        collapses.append(collapse_supply(volts, current, vdd_low))
    vdd_collapse = float(np.mean(collapses))
    return {
        "line": float(np.mean(lines)),
        "vdd_low": vdd_low,
        **fit_low_supply(sweeps, vdd_ref, vdd_collapse, vdd_low),
        "vdd_collapse": vdd_collapse,
    }


def code_temperature_terms(codes, by_temp, temp_ref=TEMP_REF_C):
    """tc1 and tc2 at every code, from code sweeps at temp_ref and two other temperatures.

    by_temp maps each temperature to the current over codes. At each code
    the ratios to the temp_ref sweep fix the quadratic exactly.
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
    return codes, tc1, tc2


def fit_code_temperature(codes, by_temp, held, temp_ref=TEMP_REF_C, code_mid=CODE_MID):
    """Temperature terms at the held code, and their change per code, from sweeps that leave it out.

    The terms at the held code come from a straight line through the
    NEIGHBOURS nearest codes on either side, so the sweeps must not hold
    it. Their change per code is a straight line over every code swept.
    """
    codes, tc1, tc2 = code_temperature_terms(codes, by_temp, temp_ref)
    if held in codes:
        raise MeasureError(f"the code sweeps hold the held code {held}, which the fit must not see")

    # interpolate at the held code
    near = np.abs(codes - held) <= NEIGHBOURS
    if np.count_nonzero(near) < 2:
        raise MeasureError(f"fewer than two codes within {NEIGHBOURS} of the held code {held}")
    at_held = {
        name: float(np.polyval(np.polyfit(codes[near], terms[near], 1), held))
        for name, terms in (("tc1", tc1), ("tc2", tc2))
    }

    # change per code over the whole range
    x = codes - code_mid
    return {
        **at_held,
        "tc1_per_code": np.polyfit(x, tc1, 1)[0],
        "tc2_per_code": np.polyfit(x, tc2, 1)[0],
    }


def fit_headroom(headroom, current, full):
    """Saturation voltage of the output, from its current over vdda less v(iout).

    current = full * tanh(headroom / vsat), fitted by least squares over
    the whole sweep. headroom rises and must run from near zero to where
    the output is saturated.
    """
    headroom = np.asarray(headroom, dtype=float)
    current = np.asarray(current, dtype=float)
    if headroom.ndim != 1 or headroom.shape != current.shape:
        raise MeasureError(
            f"headroom sweep: axis and current differ in shape, {headroom.shape} against {current.shape}"
        )
    if len(headroom) < 10:
        raise MeasureError(f"headroom sweep: {len(headroom)} points, at least 10 needed")
    if not (np.all(np.isfinite(headroom)) and np.all(np.isfinite(current)) and np.isfinite(full)):
        raise MeasureError("headroom sweep: the sweep holds a value that is not a number")
    if full <= 0:
        raise MeasureError(f"headroom sweep: full current {full:g} A is not positive")
    if np.any(np.diff(headroom) <= 0):
        raise MeasureError("headroom sweep: the axis does not rise strictly")

    # check the sweep spans the knee
    if headroom[0] < -1e-6 or headroom[0] > HEADROOM_FLOOR_V:
        raise MeasureError(
            f"headroom sweep: starts at {headroom[0]:g} V, it must start between 0 and {HEADROOM_FLOOR_V:g} V"
        )
    relative = current / full
    if relative[-1] < SATURATED:
        raise MeasureError(
            f"headroom sweep: ends at {relative[-1]:.3f} of full current, so the output never saturates"
        )
    if np.any(relative > 1.01) or np.any(relative < -0.01):
        raise MeasureError("headroom sweep: the current leaves 0 to 1.01 of full current")

    def misfit(vsat):
        return float(np.sum((relative - np.tanh(headroom / vsat)) ** 2))

    # coarse grid, then golden section about its best point
    grid = np.geomspace(1e-3, 1.0, 241)
    errors = [misfit(vsat) for vsat in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise MeasureError(
            f"headroom sweep: the best saturation voltage {grid[best]:g} V lies at the end of the search"
        )
    low, high = np.log(grid[best - 1]), np.log(grid[best + 1])
    ratio = (np.sqrt(5) - 1) / 2
    while high - low > 1e-9:
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(np.exp(left)) < misfit(np.exp(right)):
            high = right
        else:
            low = left
    return {"vsat": float(np.exp((low + high) / 2))}


def model_parameters(code, code_term, code_temperature, supply_terms, headroom, vdd_ref, code_mid=CODE_MID):
    """Parameters of the model, with the temperature terms moved from the held code to mid code."""
    x = code - code_mid
    return {
        "i_mid": code_term["i_mid"],
        "code_mid": code_mid,
        "step": code_term["step"],
        "step_curvature": code_term["step_curvature"],
        "temp_ref": TEMP_REF_C,
        "tc1": code_temperature["tc1"] - code_temperature["tc1_per_code"] * x,
        "tc2": code_temperature["tc2"] - code_temperature["tc2_per_code"] * x,
        "tc1_per_code": code_temperature["tc1_per_code"],
        "tc2_per_code": code_temperature["tc2_per_code"],
        "vdd_ref": vdd_ref,
        "line": supply_terms["line"],
        "vdd_low": supply_terms["vdd_low"],
        "low_rise": supply_terms["low_rise"],
        "vdd_pole": supply_terms["vdd_pole"],
        "vsat": headroom["vsat"],
        "vdd_collapse": supply_terms["vdd_collapse"],
        "collapse_width": GATE_WIDTH_V,
    }


def model_current(parameters, code, temp, vdd, iout_volts=0.0):
    """The model's equation, as the Verilog-A module writes it."""
    p = parameters
    x = np.clip(code, 0, CODE_TOP) - p["code_mid"]
    dt = np.asarray(temp, dtype=float) - p["temp_ref"]
    vdd = np.asarray(vdd, dtype=float)
    code_term = 1 + p["step"] * x + p["step_curvature"] * x * x
    temp_term = 1 + (p["tc1"] + p["tc1_per_code"] * x) * dt + (p["tc2"] + p["tc2_per_code"] * x) * dt * dt
    supply_term = 1 + p["line"] * (vdd - p["vdd_ref"])
    low_term = 1 + p["low_rise"] * low_supply_shape(np.maximum(vdd, p["vdd_collapse"]), p["vdd_low"], p["vdd_pole"])
    headroom_term = np.tanh(np.maximum(vdd - np.asarray(iout_volts, dtype=float), 0) / p["vsat"])
    opening = np.clip((vdd - p["vdd_collapse"]) / p["collapse_width"], 0, 1)
    gate = opening * opening * (3 - 2 * opening)
    return p["i_mid"] * code_term * temp_term * supply_term * low_term * headroom_term * gate


def error_pct(transistor_axis, transistors, model_axis, model, what="model"):
    """Largest difference of the model from the transistors, in percent of the transistor current.

    Both must be sampled at the same points.
    """
    transistor_axis, transistors = _sweep(transistor_axis, transistors, f"{what}: transistor sweep", 2)
    model_axis, model = _sweep(model_axis, model, f"{what}: model sweep", 2)
    if model_axis.shape != transistor_axis.shape or np.max(np.abs(model_axis - transistor_axis)) > 1e-6:
        raise MeasureError(f"{what}: the model and the transistors are not sampled at the same points")
    return float(np.max(np.abs(model / transistors - 1)) * 100)


def headroom_error_pct(transistor_axis, transistors, model_axis, model, full):
    """Largest difference of the model from the transistors over the headroom sweep, in percent of full current.

    The current falls to zero there, so the difference is taken against
    the full current and not point by point.
    """
    transistor_axis = np.asarray(transistor_axis, dtype=float)
    model_axis = np.asarray(model_axis, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if not (transistor_axis.shape == transistors.shape == model_axis.shape == model.shape) or transistors.ndim != 1:
        raise MeasureError("headroom: the model and the transistors are not sampled at the same points")
    if len(transistors) < 2:
        raise MeasureError(f"headroom: {len(transistors)} points, at least 2 needed")
    if not all(np.all(np.isfinite(values)) for values in (transistor_axis, transistors, model_axis, model)):
        raise MeasureError("headroom: the sweep holds a value that is not a number")
    if np.max(np.abs(model_axis - transistor_axis)) > 1e-6:
        raise MeasureError("headroom: the model and the transistors are not sampled at the same points")
    if not full > 0:
        raise MeasureError(f"headroom: full current {full:g} A is not positive")
    return float(np.max(np.abs(model - transistors)) / full * 100)
