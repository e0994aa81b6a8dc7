# Loop gain and phase margin

import numpy as np

from .errors import MeasureError
from .vectors import complex_vector, real_vector, same_length


def loop_margins(freq, return_ratio):
    """Loop gain and phase margin from a return ratio T(f).

    return_ratio is Tian's return ratio, positive real at DC for negative
    feedback. The result holds:

    gain_db      20*log10 of the largest |T| over the sweep.
    pm_deg       180 - |phase of T|, read at every frequency where |T|
                 crosses unity in either direction, and the smallest of
                 these. It is 180 when |T| stays below unity at every
                 frequency.
    crossings_hz the unity crossings, in order (empty when there are none).
    min_distance the smallest |1 + T| over the sweep, the distance of T from
                 the critical point -1. For a loop that feeds back
                 positively, whose own ratio is -T, this is |1 - (-T)|, and
                 1/min_distance is the largest closed-loop gain.

    The phase is unwrapped along the sweep from its value at the lowest
    frequency, taken in (-180, 180], so a lag beyond 180 degrees gives a
    negative margin instead of wrapping round to a positive one. A crossing
    is placed by linear interpolation of log|T| against log f, and the phase
    there by linear interpolation against log f.

    The sweep must start where the phase is still near its DC value and end
    with |T| below unity, because a crossing beyond the sweep would go
    unseen. MeasureError is raised when |T| is at or above unity at the
    highest frequency, or at the lowest frequency with the phase beyond 90
    degrees, which is positive feedback above unity (or a sign error in T)
    or a sweep that starts too high.
    """
    freq = real_vector("freq", freq, 2)
    ratio = complex_vector("return_ratio", return_ratio, 2)
    same_length(freq=freq, return_ratio=ratio)
    if np.any(freq <= 0):
        raise MeasureError("freq must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("freq must rise strictly")
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise MeasureError(f"return ratio is zero at {freq[np.argmin(magnitude)]:g} Hz")

    gain_db = float(20.0 * np.log10(magnitude.max()))
    if magnitude[-1] >= 1.0:
        raise MeasureError(
            f"|T| = {magnitude[-1]:.4g} at the highest frequency {freq[-1]:g} Hz, "
            "so the unity crossing may lie beyond the sweep"
        )

    if magnitude[0] >= 1.0 and ratio[0].real < 0:
        raise MeasureError(
            f"T = {ratio[0]:.4g} at the lowest frequency {freq[0]:g} Hz is above unity "
            "and beyond 90 degrees, so the loop is regenerative there, T has the wrong "
            "sign or the sweep starts too high"
        )

    level = np.log(magnitude)
    log_freq = np.log(freq)
    phase = np.unwrap(np.angle(ratio))
    above = level >= 0.0
    crossings = []
    margins = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        crossings.append(float(np.exp(log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        margins.append(180.0 - abs(np.degrees(crossing_phase)))

    pm_deg = float(min(margins)) if margins else 180.0
    min_distance = float(np.abs(1.0 + ratio).min())
    return {"gain_db": gain_db, "pm_deg": pm_deg, "crossings_hz": tuple(crossings), "min_distance": min_distance}


def self_bias_margins(path):
    """Margins of a self-bias loop from the injected ratio that a bench wrote.

    The file holds the complex vector ratio of a Tian injection. The loop
    feeds back positively at DC, so its negative-feedback return ratio is
    that ratio with its sign turned. The result is that of loop_margins,
    with ratio_dc, the injected ratio at the lowest frequency, and t_dc,
    its magnitude, added.
    """
    from .wrdata import read_wrdata

    ac = read_wrdata(path, ["ratio"])
    margins = loop_margins(ac["frequency"], -ac["ratio"])
    margins["ratio_dc"] = complex(ac["ratio"][0])
    margins["t_dc"] = float(abs(ac["ratio"][0]))
    return margins
