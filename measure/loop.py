# Loop gain and phase margin

import numpy as np

from .errors import MeasureError
from .vectors import complex_vector, real_vector, same_length


def loop_margins(freq, return_ratio):
    """Loop gain and phase margin from a return ratio T(f).

    return_ratio is Tian's return ratio, positive real at DC for negative
    feedback. The result holds:

    gain_db      20*log10 of the largest |T| over the sweep.
    pm_deg       180 - |angle(T)|, with the angle wrapped to (-180, 180],
                 read at every frequency where |T| crosses unity in either
                 direction, and the smallest of these. It is 180 when |T|
                 stays below unity at every frequency.
    crossings_hz the unity crossings, in order (empty when there are none).

    A crossing is placed by linear interpolation of log|T| against log f,
    and the phase there by linear interpolation against log f along the
    shorter arc between the two samples. |T| may be above unity at the
    lowest frequency, as for any loop with gain. It must be below unity at
    the highest frequency, otherwise MeasureError is raised, because a
    crossing beyond the sweep would go unseen and the margin read from the
    last point would mean nothing. Extend the sweep in that case.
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

    level = np.log(magnitude)
    log_freq = np.log(freq)
    above = level >= 0.0
    crossings = []
    margins = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        fraction = level[index] / (level[index] - level[index + 1])
        crossings.append(float(np.exp(log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))))

        # interpolate the phase along the shorter arc, then wrap
        start = np.angle(ratio[index])
        turn = np.angle(ratio[index + 1] / ratio[index])
        phase = start + fraction * turn
        wrapped = np.pi - np.mod(np.pi - phase, 2.0 * np.pi)
        margins.append(180.0 - abs(np.degrees(wrapped)))

    pm_deg = float(min(margins)) if margins else 180.0
    return {"gain_db": gain_db, "pm_deg": pm_deg, "crossings_hz": tuple(crossings)}
