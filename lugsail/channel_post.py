"""Figures of the channel bench, from the waveforms that benches/channel.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

from lugsail import measure
from lugsail.measure import MeasureError

# Vectors of channel.txt, in the order the deck writes them
COLUMNS = ["vdiff", "injection", "clk", "cal_en", "done",
           "code5", "code4", "code3", "code2", "code1", "code0", "power"]

# Vectors of decisions.txt: the replica's held difference, the strobe and the comparator's output
DECISION_COLUMNS = ["held", "strobe", "crossed"]

# A pulse is where the injection current passes this share of its largest value
PULSE_SHARE = 1e-3

# The peak is searched from the centroid to this time after it
PEAK_WINDOW = 4e-6

# Each pulse's baseline is a line fitted to this window, ending this long before the pulse
BASELINE_WINDOW = 2e-6
BASELINE_GUARD = 50e-9

# Power is averaged from this long after done until this long before the next pulse
POWER_SETTLE = 2e-6
POWER_GUARD = 1e-6

# The comparator's decision is read this long after its strobe rises
DECISION_DELAY = 200e-9


def pulses(time, current):
    """Charge, centroid and start of each injection pulse."""
    threshold = PULSE_SHARE * current.max()
    if threshold <= 0:
        raise MeasureError("no injection pulse in the record")
    active = current > threshold
    edges = np.diff(active.astype(int))
    starts = np.nonzero(edges == 1)[0]
    stops = np.nonzero(edges == -1)[0] + 1
    if active[0] or active[-1] or starts.size != stops.size:
        raise MeasureError("an injection pulse is cut by the record's ends")
    found = []
    for start, stop in zip(starts, stops):
        span = slice(max(start - 1, 0), stop + 2)
        t, i = time[span], current[span]
        charge = np.trapezoid(i, t)
        centroid = np.trapezoid(i * t, t) / charge
        found.append((charge, centroid, float(time[start])))
    return found


def baseline(time, signal, start):
    """The line fitted to the signal over the window just before a pulse that starts at start."""
    window = (time >= start - BASELINE_GUARD - BASELINE_WINDOW) & (time <= start - BASELINE_GUARD)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"no baseline window before the pulse at {start * 1e6:.3f} us")
    slope, offset = np.polyfit(time[window], signal[window], 1)
    return lambda t: slope * t + offset


def pulse_from_baseline(time, signal, centroid, start):
    """(peaking time, amplitude, baseline at the pulse) of one pulse, measured from its own baseline."""
    line = baseline(time, signal, start)
    span = (time >= start - BASELINE_GUARD) & (time <= centroid + PEAK_WINDOW)
    t = time[span]
    tp, height = measure.peaking_time(t, signal[span] - line(t), centroid, centroid + PEAK_WINDOW)
    return tp, height, float(line(start))


def rising_edge(time, signal, level, after=0.0):
    """Time of the first rise of signal through level after a time, interpolated."""
    above = signal > level
    candidates = np.nonzero(~above[:-1] & above[1:] & (time[1:] > after))[0]
    if candidates.size == 0:
        raise MeasureError("the signal never rises through its threshold")
    k = candidates[0]
    return float(np.interp(level, signal[k:k + 2], time[k:k + 2]))


def rising_edges(time, signal, level):
    """Times of every rise of signal through level, interpolated."""
    above = signal > level
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    return [float(np.interp(level, signal[k:k + 2], time[k:k + 2])) for k in edges]


def clock_period(time, clock, level, before):
    """Median spacing of the clock's rising edges before a time."""
    rises = [edge for edge in rising_edges(time, clock, level) if edge < before]
    if len(rises) < 3:
        raise MeasureError("fewer than three clock edges before done")
    return float(np.median(np.diff(rises)))


def figures(path, vdd):
    time, vectors = measure.read_wrdata(path, len(COLUMNS))
    wave = dict(zip(COLUMNS, vectors))
    vdiff = wave["vdiff"]
    half = vdd / 2

    cal_time = rising_edge(time, wave["cal_en"], half)
    done_time = rising_edge(time, wave["done"], half, after=cal_time)
    period = clock_period(time, wave["clk"], half, done_time)
    code = sum(int(wave[f"code{bit}"][-1] > half) << bit for bit in range(6))

    found = pulses(time, wave["injection"])
    before = [pulse for pulse in found if pulse[1] < cal_time]
    after = [pulse for pulse in found if pulse[1] > done_time]
    if len(before) != 1 or len(after) < 3 or len(before) + len(after) != len(found):
        raise MeasureError("expected one pulse before calibration and the test charges after done")

    results = {"cal_cycles": (done_time - cal_time) / period, "cal_code": code}
    _, centroid, start = before[0]
    tp, _, _ = pulse_from_baseline(time, vdiff, centroid, start)
    results["tpeak_precal_us"] = tp * 1e6
    window = (time >= start - BASELINE_GUARD - BASELINE_WINDOW) & (time <= start - BASELINE_GUARD)
    results["precal_baseline_drift_mv"] = float(np.ptp(vdiff[window])) * 1e3

    charges, amplitudes, levels, peaking = [0.0], [0.0], [], []
    for charge, centroid, start in after:
        tp, height, level = pulse_from_baseline(time, vdiff, centroid, start)
        charges.append(charge * 1e15)
        amplitudes.append(height)
        levels.append(level)
        peaking.append((charge * 1e15, tp * 1e6))
    gain, _, inl = measure.charge_line(charges, amplitudes)
    results["inl_pct"] = inl
    results["gain_mv_fc"] = gain * 1e3
    results["tpeak_us"] = [tp for _, tp in peaking]
    results["charges_fc"] = [charge for charge, _ in peaking]

    # The residual of the largest charge: its successor's baseline against its own
    largest = int(np.argmax(charges[1:]))
    if largest + 1 >= len(levels):
        raise MeasureError("no pulse follows the largest test charge")
    results["baseline_shift_mv"] = (levels[largest + 1] - levels[largest]) * 1e3

    first = after[0][2]
    quiet = (time > done_time + POWER_SETTLE) & (time < first - POWER_GUARD)
    if np.count_nonzero(quiet) < 2:
        raise MeasureError("no quiet window between done and the first test charge")
    t = time[quiet]
    results["power_mw"] = np.trapezoid(wave["power"][quiet], t) / (t[-1] - t[0]) * 1e3
    return results


def decisions(path, vdd):
    """(held difference, crossed) at each strobe of the search: the replica's difference as the
    comparator sees it when the strobe rises, and the comparator's answer."""
    time, vectors = measure.read_wrdata(path, len(DECISION_COLUMNS))
    wave = dict(zip(DECISION_COLUMNS, vectors))
    strobes = rising_edges(time, wave["strobe"], vdd / 2)
    if not strobes:
        raise MeasureError("no strobe in the record")
    if strobes[-1] + DECISION_DELAY > time[-1]:
        raise MeasureError("the record ends before the last decision")
    found = []
    for edge in strobes:
        held = float(np.interp(edge, time, wave["held"]))
        crossed = bool(np.interp(edge + DECISION_DELAY, time, wave["crossed"]) > vdd / 2)
        found.append((held, crossed))
    return found


def report(results, decided):
    lines = [f"cal_code = {results['cal_code']}",
             f"cal_cycles = {results['cal_cycles']:.3f}",
             f"tpeak_precal_us = {results['tpeak_precal_us']:.4f}",
             f"precal_baseline_drift_mv = {results['precal_baseline_drift_mv']:.4f}"]
    for charge, tp in zip(results["charges_fc"], results["tpeak_us"]):
        lines.append(f"tpeak_us = {tp:.4f}")
        lines.append(f"tpeak_{round(charge)}fc_us = {tp:.4f}")
    lines += [f"inl_pct = {results['inl_pct']:.4f}",
              f"gain_mv_fc = {results['gain_mv_fc']:.4f}",
              f"baseline_shift_mv = {results['baseline_shift_mv']:.4f}",
              f"power_mw = {results['power_mw']:.4f}"]
    for index, (held, crossed) in enumerate(decided):
        lines.append(f"decision_{index}_held_mv = {held * 1e3:.4f}")
        lines.append(f"decision_{index}_crossed = {int(crossed)}")
    wrong = [held for held, crossed in decided if (held > 0) != crossed]
    lines.append(f"cal_decisions = {len(decided)}")
    lines.append(f"cal_wrong_decisions = {len(wrong)}")
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        print(report(figures(folder / "channel.txt", vdd), decisions(folder / "decisions.txt", vdd)))
    except (MeasureError, OSError) as error:
        print(f"channel post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
