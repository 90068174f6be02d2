"""Output noise by device from one .noise run: ngspice's ASCII raw file and grouped integrals."""

from pathlib import Path

import numpy as np

from lugsail import measure
from lugsail.measure import MeasureError


def read_ascii_raw(path):
    """The vectors of the first plot in an ngspice ASCII raw file, as {name: numpy array}; complex
    values keep their real part (noise spectra are real)."""
    lines = Path(path).read_text().splitlines()
    try:
        count = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":", 1)[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        raise MeasureError(f"{path}: not an ngspice ASCII raw file") from None
    names = [lines[start + k].split()[1] for k in range(count)]
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        if len(numbers) % count == 0:
            fields = fields[1:]  # the point's index
        numbers.extend(float(field.split(",")[0]) for field in fields)
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values where {count * points} were expected")
    data = np.array(numbers).reshape(points, count)
    return {name: data[:, k] for k, name in enumerate(names)}


def noise_groups(freq, contributions, groups):
    """Integrated output noise power of each group of device contributions, in V^2.

    contributions maps ngspice's per-device summary names (onoise_<kind>.<instance path>.<source>,
    kind n for the kit's devices, d for diodes) to their spectra in V/sqrt(Hz); a device's own total
    is the entry whose last part names no single source (its model's name, a resistor's node name or
    a diode's own name). groups is a list of (name, test) where test(instance path) says whether a
    device belongs to the group; the first group that claims a device takes it, and a device no group
    claims raises. The groups must add up to the total spectrum (onoise_spectrum) within 1%.
    """
    freq = measure._increasing("freq", freq)
    found = {name: 0.0 for name, _ in groups}
    used = 0
    for key, spectrum in contributions.items():
        kind, _, rest = key.partition(".")
        if not (kind.startswith("onoise_") and kind != "onoise_spectrum" and rest):
            continue
        parts = rest.split(".")
        last = parts[-1]
        if not (last.startswith("nsg13_") and last.count("_") == 2 or "_" not in last and " " not in last):
            continue
        path = ".".join(parts[:-1])
        power = measure._finite_1d(key, spectrum) ** 2
        if power.size != freq.size:
            raise MeasureError(f"{key}: its spectrum and the frequencies differ in length")
        for name, test in groups:
            if test(path):
                found[name] += float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq)))
                used += 1
                break
        else:
            raise MeasureError(f"no group takes the noise of {path}")
    if used == 0:
        raise MeasureError("no device noise contributions")
    if "onoise_spectrum" in contributions:
        total = measure._finite_1d("onoise_spectrum", contributions["onoise_spectrum"]) ** 2
        total = float(np.sum(0.5 * (total[1:] + total[:-1]) * np.diff(freq)))
        if abs(sum(found.values()) / total - 1) > 0.01:
            raise MeasureError(f"the device contributions add up to {sum(found.values()) / total:.3f} of the total")
    return found
