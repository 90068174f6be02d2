"""Measurements that the benches apply to ngspice results."""

import math

import numpy as np

ELECTRON = 1.602176634e-19


class MeasureError(ValueError):
    """Raised when a measurement cannot be made from the data given."""


def _finite_1d(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty 1-D series")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds non-finite values")
    return array


def _increasing(name, values):
    array = _finite_1d(name, values)
    if array.size > 1 and np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name}: must increase strictly")
    return array


# ngspice wrdata files

def read_wrdata(path, vectors, complex_values=False):
    """Read a file written by ngspice's wrdata with `vectors` vectors.

    Each vector takes two columns (scale, value), or three for complex data (scale, real, imaginary).
    Returns (scale, [vector, ...]).
    """
    width = 3 if complex_values else 2
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                fields = [float(field) for field in line.split()]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row") from None
            if len(fields) != width * vectors:
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {width * vectors}")
            rows.append(fields)
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds non-finite values")
    scale = data[:, 0]
    values = []
    for index in range(vectors):
        column = index * width
        if not np.array_equal(data[:, column], scale):
            raise MeasureError(f"{path}: vectors do not share one scale")
        if complex_values:
            values.append(data[:, column + 1] + 1j * data[:, column + 2])
        else:
            values.append(data[:, column + 1])
    return scale, values


# Loop stability

def middlebrook_loop_gain(v_drive, v_load, i_probe):
    """Loop gain T from two injections at one break, keeping the DC point (Middlebrook).

    The break holds a 0 V source from the loop's driving node to its load node, v(load) - v(drive),
    and a current source into the driving node.
    Run 1: the voltage source carries AC 1, the current source none: v_drive, v_load are the node
    voltages (v_load - v_drive = 1).
    Run 2: the current source carries AC 1 into the driving node, the voltage source none: i_probe is
    the current through the voltage source from the driving node to the load node.
    T follows the convention of a closed loop A/(1 + T): negative feedback gives T > 0 at low frequency.
    """
    v_drive = np.asarray(v_drive, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_probe = np.asarray(i_probe, dtype=complex)
    if not (v_drive.shape == v_load.shape == i_probe.shape) or v_drive.ndim != 1 or v_drive.size == 0:
        raise MeasureError("loop gain: three 1-D series of one length expected")
    if np.any(v_load == 0) or np.any(i_probe == 0):
        raise MeasureError("loop gain: zero probe response, the probe is not in the loop")
    voltage_ratio = -v_drive / v_load
    current_ratio = (1 - i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def _phase_rises_before_crossover(magnitude, phase):
    """True if the phase climbs by more than 30 deg before |T| first falls to 1."""
    below = np.nonzero(magnitude <= 1.0)[0]
    end = below[0] if below.size else magnitude.size
    return end > 1 and np.max(phase[:end]) - phase[0] > 30.0


def phase_margin(freq, loop_gain):
    """Phase margin in degrees and unity-gain frequency of loop gain T (closed loop A/(1 + T)).

    The margin is taken at the first frequency where |T| falls through 1. A loop that starts near
    -180 deg is accepted only when its phase then rises (an open-loop right-half-plane pole that the
    loop holds); its phase is counted from -180 deg.
    """
    freq = _increasing("freq", freq)
    gain = np.asarray(loop_gain, dtype=complex)
    if gain.shape != freq.shape:
        raise MeasureError("loop gain and frequency differ in length")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain holds non-finite values")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = math.degrees(math.atan2(gain[0].imag, gain[0].real))
    if -135.0 < start <= 45.0:
        phase += start - phase[0]
    elif abs(start) > 160.0 and _phase_rises_before_crossover(magnitude, phase):
        # An open-loop pole in the right half plane (a node whose conductance is slightly negative,
        # held by the loop): T starts near -180 deg and its phase rises toward -90 deg before the
        # crossover. A reversed probe on an ordinary loop starts there too, but its phase falls.
        phase += -180.0 - phase[0]
    else:
        raise MeasureError(f"loop gain starts at {start:.0f} deg: positive feedback or a reversed probe")
    if magnitude[0] <= 1.0:
        raise MeasureError("loop gain is below 1 at the lowest frequency")
    falls = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if falls.size == 0:
        raise MeasureError("loop gain never falls through 1 in the range given")
    k = falls[0]
    log_f = np.log10(freq[k:k + 2])
    log_m = np.log10(magnitude[k:k + 2])
    share = (0.0 - log_m[0]) / (log_m[1] - log_m[0])
    unity = 10 ** (log_f[0] + share * (log_f[1] - log_f[0]))
    crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
    return 180.0 + crossing_phase, unity


def ring_left(time, signal, step, early, late):
    """How much of a step response still swings late, as a share of its early swing.

    early and late are (start, stop) windows in seconds after the step at `step`. The early swing is the
    signal's peak-to-peak over the early window. The late swing is the peak-to-peak over the late window
    of what a parabola fitted there leaves, so a slow settling tail counts for little and a ring of a
    few periods or more in the window for all of its swing. A loop that settles gives nearly 0, a limit
    cycle about its swing against the step's first excursion.
    """
    time = _increasing("time", time)
    signal = _finite_1d("signal", signal)
    if signal.shape != time.shape:
        raise MeasureError("time and signal differ in length")
    windows = []
    for name, (start, stop) in (("early", early), ("late", late)):
        if not 0 <= start < stop:
            raise MeasureError(f"{name} window {start:g} to {stop:g} s: expected 0 <= start < stop")
        if step + stop > time[-1] or step + start < time[0]:
            raise MeasureError(f"{name} window ends past the data ({time[0]:g} to {time[-1]:g} s)")
        keep = (time >= step + start) & (time <= step + stop)
        if np.count_nonzero(keep) < 8:
            raise MeasureError(f"{name} window holds fewer than 8 points")
        windows.append((time[keep], signal[keep]))
    (_, first), (late_time, last) = windows
    swing = np.ptp(first)
    if swing <= 0:
        raise MeasureError("the step moves the signal not at all in the early window")
    span = late_time - late_time[0]
    residue = last - np.polyval(np.polyfit(span / span[-1], last, 2), span / span[-1])
    return float(np.ptp(residue) / swing)


# Distortion

def hd3_dbc(time, signal, f0, samples_per_period=64):
    """Third harmonic against the fundamental, in dBc, by a coherent FFT.

    The window is the last whole number of periods of f0 in the record; the waveform is resampled
    uniformly by linear interpolation, so the record's time step must be fine against 1/(3 f0).
    """
    time = _increasing("time", time)
    signal = _finite_1d("signal", signal)
    if signal.size != time.size:
        raise MeasureError("time and signal differ in length")
    if f0 <= 0:
        raise MeasureError("fundamental frequency must be positive")
    period = 1.0 / f0
    periods = int(math.floor((time[-1] - time[0]) / period + 1e-9))
    if periods < 2:
        raise MeasureError("fewer than two whole periods in the record")
    points = periods * samples_per_period
    start = time[-1] - periods * period
    grid = start + np.arange(points) * (period / samples_per_period)
    spectrum = np.fft.rfft(np.interp(grid, time, signal))
    fundamental = abs(spectrum[periods])
    third = abs(spectrum[3 * periods])
    if fundamental == 0:
        raise MeasureError("no fundamental in the record")
    return 20 * math.log10(max(third, 1e-30) / fundamental)


# Pulse shape and linearity

def pulse_peak(time, signal, start, stop):
    """Time and height of the largest maximum of signal between start and stop.

    The maximum is refined by a parabola through the sample and its two neighbours. It must lie inside
    the window, not on its edge.
    """
    time = _increasing("time", time)
    signal = _finite_1d("signal", signal)
    if signal.size != time.size:
        raise MeasureError("time and signal differ in length")
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 3:
        raise MeasureError("fewer than three samples in the window")
    k = inside[np.argmax(signal[inside])]
    if k == inside[0] or k == inside[-1]:
        raise MeasureError("the maximum lies on the window's edge: no peak inside")
    t = time[k - 1:k + 2]
    y = signal[k - 1:k + 2]
    a, b, c = np.polyfit(t - t[1], y, 2)
    if a >= 0:
        return time[k], signal[k]
    offset = -b / (2 * a)
    return t[1] + offset, c - b * b / (4 * a)


def peaking_time(time, signal, centroid, stop):
    """Peaking time from the charge's centroid to the interpolated maximum, and the peak height."""
    t_peak, height = pulse_peak(time, signal, centroid, stop)
    return t_peak - centroid, height


def charge_line(charges, peaks):
    """Least-squares line through peaks against charges: (gain, offset, INL in % of full scale).

    Full scale is the fitted span between the smallest and the largest charge; the INL is the largest
    deviation from the line in either direction.
    """
    charges = _finite_1d("charges", charges)
    peaks = _finite_1d("peaks", peaks)
    if charges.size != peaks.size:
        raise MeasureError("charges and peaks differ in length")
    if charges.size < 3:
        raise MeasureError("a best-fit INL needs three charges or more")
    gain, offset = np.polyfit(charges, peaks, 1)
    span = gain * (charges.max() - charges.min())
    if span <= 0:
        raise MeasureError("the peaks do not grow with the charge")
    residual = peaks - (gain * charges + offset)
    return gain, offset, 100.0 * np.max(np.abs(residual)) / span


# Noise

def enc_electrons(freq, density, volts_per_coulomb):
    """Equivalent noise charge in electrons rms.

    density is the output noise in V/sqrt(Hz) over freq; volts_per_coulomb is the pulse's peak output per
    unit input charge from the same netlist.
    """
    freq = _increasing("freq", freq)
    density = _finite_1d("density", density)
    if density.size != freq.size or freq.size < 2:
        raise MeasureError("frequency and density differ in length or hold one point")
    if np.any(density < 0):
        raise MeasureError("noise density is negative")
    if volts_per_coulomb <= 0:
        raise MeasureError("the gain must be positive")
    power = density ** 2
    total = float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(freq)))
    return math.sqrt(total) / volts_per_coulomb / ELECTRON


# Calibration target

def vtune_for_target(vtunes, gms, target):
    """Vtune at which the measured Gm reaches target, by linear interpolation.

    Gm must rise with vtune over the points given, and the target must lie inside their range.
    """
    vtunes = _increasing("vtunes", vtunes)
    gms = _finite_1d("gms", gms)
    if gms.size != vtunes.size or gms.size < 2:
        raise MeasureError("vtunes and gms differ in length or hold one point")
    if np.any(np.diff(gms) <= 0):
        raise MeasureError("Gm does not rise with vtune")
    if not gms[0] <= target <= gms[-1]:
        raise MeasureError(f"target {target:.4g} lies outside the Gm range {gms[0]:.4g} to {gms[-1]:.4g}")
    return float(np.interp(target, gms, vtunes))
