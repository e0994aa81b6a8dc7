# Transient waveform figures

import numpy as np

from .errors import MeasureError, NotSettled
from .vectors import real_scalar, real_vector, same_length, time_axis


def window_mean(t, y, t_from, t_to):
    """Time-weighted mean of y between t_from and t_to.

    The samples inside the window are integrated by the trapezoid rule, with
    y interpolated linearly at both window edges. The window must lie inside
    the record and hold at least two samples.
    """
    t = time_axis("t", t)
    y = real_vector("y", y)
    same_length(t=t, y=y)
    t_from = real_scalar("t_from", t_from)
    t_to = real_scalar("t_to", t_to)
    if t_to <= t_from:
        raise MeasureError(f"window end {t_to:g} is not after its start {t_from:g}")
    if t_from < t[0] or t_to > t[-1]:
        raise MeasureError(
            f"window {t_from:g} to {t_to:g} leaves the record {t[0]:g} to {t[-1]:g}"
        )

    inside = (t >= t_from) & (t <= t_to)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(
            f"window {t_from:g} to {t_to:g} holds {np.count_nonzero(inside)} samples, needs 2"
        )

    # add interpolated edge points, then integrate
    times = np.concatenate(([t_from], t[inside], [t_to]))
    values = np.concatenate(([np.interp(t_from, t, y)], y[inside], [np.interp(t_to, t, y)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_to - t_from))


def settle_time(t, y, reference, tol=0.01, t_start=0.0):
    """Time from which y stays within tol*|reference| of reference to the end.

    Only samples at or after t_start are judged. The result is an absolute
    time, interpolated to where y enters the band after its last sample
    outside it, and is t_start when no sample from t_start on is outside.
    NotSettled is raised when the last sample is outside the band, so a
    record that ends flat at the wrong value never passes.
    """
    t = time_axis("t", t)
    y = real_vector("y", y)
    same_length(t=t, y=y)
    reference = real_scalar("reference", reference)
    tol = real_scalar("tol", tol)
    t_start = real_scalar("t_start", t_start)
    if tol <= 0:
        raise MeasureError(f"tol must be positive, got {tol:g}")
    if reference == 0:
        raise MeasureError("reference is zero, so the band tol*|reference| is empty")
    if t_start > t[-1]:
        raise MeasureError(f"t_start {t_start:g} is after the end of the record {t[-1]:g}")

    band = tol * abs(reference)
    outside = np.abs(y - reference) > band
    if outside[-1]:
        raise NotSettled(float(y[-1]), reference, band)

    judged = np.nonzero(outside & (t >= t_start))[0]
    if judged.size == 0:
        return t_start

    # interpolate the entry into the band after the last excursion
    last = judged[-1]
    edge = reference + band if y[last] > reference else reference - band
    t0, t1 = t[last], t[last + 1]
    y0, y1 = y[last], y[last + 1]
    return float(t0 + (edge - y0) * (t1 - t0) / (y1 - y0))


def rising_crossings(t, y, threshold):
    """Times at which y rises through threshold, interpolated linearly."""
    t = time_axis("t", t)
    y = real_vector("y", y)
    same_length(t=t, y=y)
    threshold = real_scalar("threshold", threshold)
    index = np.nonzero((y[:-1] < threshold) & (y[1:] >= threshold))[0]
    t0, t1 = t[index], t[index + 1]
    y0, y1 = y[index], y[index + 1]
    return t0 + (threshold - y0) * (t1 - t0) / (y1 - y0)


def ramp_end(t, v, tol=1e-4):
    """Time from which a supply v stays within tol of its value at the end."""
    v = real_vector("v", v)
    return settle_time(t, v, v[-1], tol=tol)


def last_rise(t, y, threshold):
    """Time of the last rise of y through threshold, which y must end above.

    A record that ends below the threshold, or ends above it without ever
    rising through it, raises MeasureError, so a flag that never rose or
    started high is never read as a rise.
    """
    t = time_axis("t", t)
    y = real_vector("y", y)
    same_length(t=t, y=y)
    threshold = real_scalar("threshold", threshold)
    if y[-1] < threshold:
        raise MeasureError(f"the record ends at {y[-1]:g}, below the threshold {threshold:g}")
    rises = rising_crossings(t, y, threshold)
    if rises.size == 0:
        raise MeasureError(f"the record ends above {threshold:g} but never rises through it")
    return float(rises[-1])


def calibration_cycles(t, clk, rst_n, done, threshold, slack=1e-9):
    """Clock edges from the release of rst_n up to the edge that sets done.

    Counted are the rising threshold crossings of clk after the first rising
    crossing of rst_n and no later than slack (1 ns) after the first rising
    crossing of done. The slack lets the edge that sets done count when the
    slow clock edge crosses the threshold just after the fast done edge it
    caused. Times are in seconds.
    """
    t = time_axis("t", t)
    signals = {
        "clk": real_vector("clk", clk),
        "rst_n": real_vector("rst_n", rst_n),
        "done": real_vector("done", done),
    }
    same_length(t=t, **signals)
    slack = real_scalar("slack", slack)
    if slack < 0:
        raise MeasureError(f"slack must not be negative, got {slack:g}")

    release = rising_crossings(t, signals["rst_n"], threshold)
    if release.size == 0:
        raise MeasureError("rst_n never rises through the threshold")
    finish = rising_crossings(t, signals["done"], threshold)
    if finish.size == 0:
        raise MeasureError("done never rises through the threshold")
    if finish[0] < release[0]:
        raise MeasureError(
            f"done rises at {finish[0]:.6g} s, before rst_n at {release[0]:.6g} s"
        )

    edges = rising_crossings(t, signals["clk"], threshold)
    counted = (edges > release[0]) & (edges <= finish[0] + slack)
    return int(np.count_nonzero(counted))


def code_from_bits(bit_levels, threshold):
    """Integer from bit levels given most significant bit first."""
    levels = real_vector("bit_levels", bit_levels)
    threshold = real_scalar("threshold", threshold)
    if np.any(levels == threshold):
        raise MeasureError(f"a bit level sits exactly on the threshold {threshold:g}")
    code = 0
    for level in levels:
        code = 2 * code + int(level > threshold)
    return code


def _window_values(t, y, start, end):
    # samples inside the window, with both edges interpolated
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return times, values


def _windows(t, starts, ends):
    starts = real_vector("starts", starts)
    ends = real_vector("ends", ends)
    same_length(starts=starts, ends=ends)
    for start, end in zip(starts, ends):
        if end <= start:
            raise MeasureError(f"window end {end:g} is not after its start {start:g}")
        if start < t[0] or end > t[-1]:
            raise MeasureError(f"window {start:g} to {end:g} leaves the record {t[0]:g} to {t[-1]:g}")
    return starts, ends


def undershoot_pct(t, y, starts, ends, before=20e-9):
    """Largest dip of y below the lower of its settled levels around each edge.

    Each window runs from starts[i] (an edge that disturbs y) to ends[i] (the
    next edge, or the end of what is judged). y is settled at starts[i] -
    before and again at ends[i] - before, and the dip is the lower of those
    two levels less the lowest y in between, in percent of that lower level.
    A step up or down with no excursion below the lower level counts as 0.
    The result is the largest over all windows. Each window must hold at
    least two samples, so a record too coarse to show a dip never reads 0.
    """
    t = time_axis("t", t)
    y = real_vector("y", y)
    same_length(t=t, y=y)
    before = real_scalar("before", before)
    if before <= 0:
        raise MeasureError(f"before must be positive, got {before:g}")
    starts, ends = _windows(t, starts, ends)

    worst = 0.0
    for start, end in zip(starts, ends):
        settled_at = end - before
        if settled_at <= start:
            raise MeasureError(f"window {start:g} to {end:g} is shorter than the settling offset {before:g}")
        if start - before < t[0]:
            raise MeasureError(f"edge at {start:g} leaves no settled level before it in the record from {t[0]:g}")
        count = np.count_nonzero((t > start) & (t < settled_at))
        if count < 2:
            raise MeasureError(f"window {start:g} to {settled_at:g} holds {count} samples, needs 2")

        # judge against the lower settled level
        level_before = float(np.interp(start - before, t, y))
        level_after = float(np.interp(settled_at, t, y))
        lower = min(level_before, level_after)
        if lower <= 0:
            raise MeasureError(f"y settles at {lower:g} around the edge at {start:g}, so a dip has no relative size")
        _, values = _window_values(t, y, start, settled_at)
        worst = max(worst, (lower - values.min()) / lower * 100.0)
    return worst


def swing_before(t, y, edges, span):
    """Largest change of y (highest less lowest) over span ahead of each edge."""
    t = time_axis("t", t)
    y = real_vector("y", y)
    same_length(t=t, y=y)
    edges = real_vector("edges", edges)
    span = real_scalar("span", span)
    if span <= 0:
        raise MeasureError(f"span must be positive, got {span:g}")
    starts, ends = _windows(t, edges - span, edges)
    worst = 0.0
    for start, end in zip(starts, ends):
        _, values = _window_values(t, y, start, end)
        worst = max(worst, float(values.max() - values.min()))
    return worst


def _from_time(t, values, t_from):
    # record from t_from on, with a point interpolated at t_from
    later = t > t_from
    return [np.concatenate(([np.interp(t_from, t, y)], y[later])) for y in (t, *values)]


def highest_while_low(t, level, flag, threshold, t_from=None):
    """Highest value of level at which flag reads below threshold.

    Only the record from t_from on is judged (the whole record when t_from
    is None). Where flag crosses the threshold between two samples, the
    crossing time and the level there are interpolated linearly, so each low
    stretch counts up to its edge and not only to its nearest sample. A flag
    that never reads low in the judged record raises MeasureError.
    """
    t = time_axis("t", t)
    level = real_vector("level", level)
    flag = real_vector("flag", flag)
    same_length(t=t, level=level, flag=flag)
    threshold = real_scalar("threshold", threshold)
    if t_from is not None:
        t_from = real_scalar("t_from", t_from)
        if t_from < t[0] or t_from >= t[-1]:
            raise MeasureError(f"t_from {t_from:g} lies outside the record {t[0]:g} to {t[-1]:g}")
        t, level, flag = _from_time(t, (level, flag), t_from)

    low = flag < threshold
    if not np.any(low):
        raise MeasureError(f"flag never reads below {threshold:g} in the judged record")

    # low samples and the interpolated edges of each low stretch
    values = list(level[low])
    for index in np.nonzero(low[:-1] != low[1:])[0]:
        fraction = (threshold - flag[index]) / (flag[index + 1] - flag[index])
        values.append(level[index] + fraction * (level[index + 1] - level[index]))
    return float(max(values))


def time_true(t, condition):
    """Total time over which a sampled condition holds.

    Each interval between samples counts in full where the condition holds
    at both ends and by half where it holds at one end, so a record sampled
    finely enough converges on the true duration.
    """
    t = time_axis("t", t)
    condition = np.asarray(condition)
    if condition.ndim != 1 or condition.dtype != bool:
        raise MeasureError("condition must be a one-dimensional array of booleans")
    same_length(t=t, condition=condition)
    weight = 0.5 * (condition[:-1].astype(float) + condition[1:].astype(float))
    return float(np.sum(weight * np.diff(t)))
