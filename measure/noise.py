# Noise spectra and contributions

from pathlib import Path

import numpy as np

from .errors import MeasureError
from .vectors import real_vector, same_length


def read_ascii_raw(path):
    """One real plot of an ngspice ASCII raw file.

    Returns the plot name, the variable names in file order (repeats kept)
    and the values as an array of points by variables. The first variable
    is the scale.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None

    # header fields up to the variable list
    fields = {}
    index = 0
    while index < len(lines) and lines[index] != "Variables:":
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise MeasureError(f"{path}: no '{key}:' line before the variables, not an ASCII raw file")
    if fields["Flags"] != "real":
        raise MeasureError(f"{path}: flags '{fields['Flags']}', only a real plot is read")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise MeasureError(f"{path}: the variable or point count is not a whole number") from None
    if count < 2 or points < 1:
        raise MeasureError(f"{path}: {count} variables and {points} points")

    # variable names, tab separated because they may hold spaces
    names = []
    for number in range(count):
        line_number = index + 1 + number
        parts = lines[line_number].split("\t") if line_number < len(lines) else []
        if len(parts) < 4 or parts[1] != str(number):
            raise MeasureError(f"{path}:{line_number + 1}: expected variable {number}")
        names.append(parts[2])
    index += 1 + count
    if index >= len(lines) or lines[index] != "Values:":
        raise MeasureError(f"{path}:{index + 1}: expected 'Values:' after the variables")

    # values, each point led by its index
    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers for {points} points of {count} variables")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: the point indices do not count up from 0")
    return fields["Plotname"], names, table[:, 1:]


def integrated_rms(frequency, density):
    """Root of the integral of density squared over the frequency span.

    Each interval is taken as a power law between its two points, which is
    exact for white and 1/f noise and needs only a few points a decade.
    """
    frequency = real_vector("frequency", frequency, 2)
    density = real_vector("density", density, 2)
    same_length(frequency=frequency, density=density)
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must be positive and rise strictly")
    if np.any(density <= 0):
        raise MeasureError("density must be positive")

    power = density ** 2
    ratio = frequency[1:] / frequency[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    base = power[:-1] * frequency[:-1]
    flicker = np.abs(slope + 1) < 1e-9
    exponent = np.where(flicker, 1.0, slope + 1)
    area = np.where(flicker, base * np.log(ratio), base / exponent * (ratio ** exponent - 1))
    return float(np.sqrt(area.sum()))


def device_contributions(names, table, output="onoise_spectrum", tolerance=0.01):
    """Each device's output noise density from a .noise plot with its summary.

    ngspice names a device's vector onoise_DEVICE and the parts of it
    onoise_DEVICE_PART. A vector is a device when no other vector's name is
    a prefix of its own followed by '_'. The devices' densities must add in
    power to the output density within tolerance at every frequency, which
    also catches a device with negative noise power. Returns the devices by
    name, each a density vector over the plot's frequencies.
    """
    names = list(names)
    if output not in names:
        raise MeasureError(f"no vector {output} in the noise plot")
    total = table[:, names.index(output)]
    if not np.all(np.isfinite(table)):
        bad = sorted({names[column] for column in np.nonzero(~np.all(np.isfinite(table), axis=0))[0]})
        raise MeasureError(f"{len(bad)} noise vectors are not finite, first {bad[0]}")
    negative = [names[column] for column in np.nonzero(np.any(table < 0, axis=0))[0]]
    if negative:
        raise MeasureError(f"{len(negative)} noise vectors are negative, first {negative[0]}")

    # devices, not their parts
    candidates = {name for name in names[1:] if name.startswith("onoise_") and name != output}
    devices = {}
    for column, name in enumerate(names):
        device = name[len("onoise_"):]
        if name not in candidates or device in devices:
            continue
        cuts = [place for place in range(len("onoise_") + 1, len(name)) if name[place] == "_"]
        if any(name[:place] in candidates for place in cuts):
            continue
        devices[device] = table[:, column]
    if not devices:
        raise MeasureError("the noise plot holds no device contributions (give .noise its summary points)")

    # the parts must add up
    power = sum(density ** 2 for density in devices.values())
    error = np.abs(power / total ** 2 - 1)
    worst = int(np.argmax(error))
    if error[worst] > tolerance:
        raise MeasureError(
            f"the devices' noise powers add to {power[worst] / total[worst] ** 2:.4g} times the output's "
            f"at {table[worst, 0]:g} Hz, so some contributions are missing or negative"
        )
    return devices
