import math

import numpy as np
import pytest

from lugsail import measure
from lugsail.measure import MeasureError


# wrdata files

def test_read_wrdata_real_and_complex(tmp_path):
    path = tmp_path / "real.txt"
    path.write_text(" 0.0 1.0 0.0 -2.0\n 1e-9 1.5 1e-9 -2.5\n")
    scale, (first, second) = measure.read_wrdata(path, 2)
    assert scale.tolist() == [0.0, 1e-9]
    assert first.tolist() == [1.0, 1.5]
    assert second.tolist() == [-2.0, -2.5]
    path = tmp_path / "complex.txt"
    path.write_text(" 10 1 -1\n 20 0 2\n")
    scale, (value,) = measure.read_wrdata(path, 1, complex_values=True)
    assert value.tolist() == [1 - 1j, 2j]


@pytest.mark.parametrize("text", ["", " 0 1 0\n", " 0 1 0 x\n", " 0 1 1 2\n", " 0 nan 0 1\n"])
def test_read_wrdata_rejects_garbled(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, 2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_wrdata(tmp_path / "none.txt", 1)


# Loop gain and phase margin

def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def exact_margin(dc_gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(np.array([middle]), dc_gain, pole1, pole2)[0]) > 1:
            low = middle
        else:
            high = middle
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2)), low


def test_phase_margin_two_pole():
    freq = np.logspace(0, 9, 2000)
    pm, unity = measure.phase_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    expected_pm, expected_unity = exact_margin(1000, 1e3, 1e6)
    assert pm == pytest.approx(expected_pm, abs=0.2)
    assert unity == pytest.approx(expected_unity, rel=0.01)
    assert 50 < pm < 55


def test_phase_margin_tells_a_factor_of_two():
    freq = np.logspace(0, 9, 2000)
    pm_one, _ = measure.phase_margin(freq, two_pole(freq, 1000, 1e3, 1e6))
    pm_two, _ = measure.phase_margin(freq, two_pole(freq, 2000, 1e3, 1e6))
    assert pm_one - pm_two > 8


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    freq = np.logspace(0, 9, 500)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, -two_pole(freq, 1000, 1e3, 1e6))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, two_pole(freq, 0.5, 1e3, 1e6))
    with pytest.raises(MeasureError):
        measure.phase_margin(freq[::-1], two_pole(freq, 1000, 1e3, 1e6))


def test_middlebrook_recovers_loaded_loop_gain():
    # Forward gain a drives the load Zi through Zo: the loop gain is a Zi / (Zi + Zo).
    freq = np.logspace(2, 8, 50)
    s = 2j * np.pi * freq
    a = 500 / (1 + s / (2 * np.pi * 1e4))
    z_out = 20e3 + 0 * s
    z_in = 1 / (s * 1e-12) + 5e3
    u = z_out / z_in
    v_load_1 = 1 / (a + 1 + u)
    v_drive_1 = v_load_1 - 1
    v_2 = z_out / (a + 1 + u)
    i_probe_2 = v_2 / z_in
    gain = measure.middlebrook_loop_gain(v_drive_1, v_load_1, i_probe_2)
    assert np.allclose(gain, a * z_in / (z_in + z_out), rtol=1e-9)


def test_middlebrook_rejects_a_dead_probe():
    with pytest.raises(MeasureError):
        measure.middlebrook_loop_gain([1.0], [0.0], [0.5])


# Third harmonic

def tone(time, third, f0=1e6):
    return np.sin(2 * np.pi * f0 * time) + third * np.sin(3 * 2 * np.pi * f0 * time + 0.3)


def test_hd3_known_levels_on_an_uneven_grid():
    rng = np.random.default_rng(1)
    time = np.sort(np.concatenate([[0.0, 5e-6], rng.uniform(0, 5e-6, 20000)]))
    assert measure.hd3_dbc(time, tone(time, 0.01), 1e6) == pytest.approx(-40, abs=0.3)
    assert measure.hd3_dbc(time, tone(time, 0.1), 1e6) == pytest.approx(-20, abs=0.3)


def test_hd3_ignores_the_second_harmonic():
    time = np.linspace(0, 4e-6, 8001)
    signal = np.sin(2 * np.pi * 1e6 * time) + 0.1 * np.sin(2 * 2 * np.pi * 1e6 * time)
    assert measure.hd3_dbc(time, signal, 1e6) < -80


def test_hd3_needs_two_periods():
    time = np.linspace(0, 1.5e-6, 3001)
    with pytest.raises(MeasureError):
        measure.hd3_dbc(time, tone(time, 0.01), 1e6)


# Peaking time and linearity

def semi_gaussian(time, start, tau, height):
    x = np.clip((time - start) / tau, 0, None)
    return height * (x / 2) ** 2 * np.exp(2 - x)


def test_peaking_time_of_a_known_pulse():
    time = np.linspace(0, 10e-6, 1001)
    signal = semi_gaussian(time, 1e-6, 0.5e-6, 0.2)
    tp, height = measure.peaking_time(time, signal, 1e-6, 8e-6)
    assert tp == pytest.approx(1.0e-6, rel=2e-3)
    assert height == pytest.approx(0.2, rel=1e-3)


def test_peak_picks_the_larger_pulse_in_either_order():
    time = np.linspace(0, 20e-6, 4001)
    first = semi_gaussian(time, 1e-6, 0.5e-6, 0.1) + semi_gaussian(time, 10e-6, 0.5e-6, 0.3)
    second = semi_gaussian(time, 1e-6, 0.5e-6, 0.3) + semi_gaussian(time, 10e-6, 0.5e-6, 0.1)
    assert measure.pulse_peak(time, first, 0, 20e-6)[0] == pytest.approx(11e-6, rel=1e-3)
    assert measure.pulse_peak(time, second, 0, 20e-6)[0] == pytest.approx(2e-6, rel=1e-3)


def test_peaking_time_refuses_an_inverted_pulse():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(MeasureError):
        measure.peaking_time(time, -semi_gaussian(time, 1e-6, 0.5e-6, 0.2), 1e-6, 8e-6)


def test_charge_line_known_bow_in_either_order():
    charges = np.array([0.0, 10.0, 20.0])
    peaks = np.array([0.0, 0.05 + 0.03 * 0.1, 0.1])
    gain, offset, inl = measure.charge_line(charges, peaks)
    assert inl == pytest.approx(100 * (2 * 0.003 / 3) / 0.1, rel=1e-9)
    assert gain == pytest.approx(0.005, rel=1e-9)
    order = [2, 0, 1]
    assert measure.charge_line(charges[order], peaks[order])[2] == pytest.approx(inl, rel=1e-12)
    dipped = np.array([0.0, 0.05 - 0.003, 0.1])
    assert measure.charge_line(charges, dipped)[2] == pytest.approx(inl, rel=1e-9)


def test_charge_line_refuses_falling_and_short_series():
    with pytest.raises(MeasureError):
        measure.charge_line([0, 1, 2], [0.3, 0.2, 0.1])
    with pytest.raises(MeasureError):
        measure.charge_line([0, 1], [0, 1])
    with pytest.raises(MeasureError):
        measure.charge_line([0, 1, 2], [0, 1])


# Noise

def test_enc_of_flat_noise():
    freq = np.linspace(0, 1e6, 101)
    density = np.full(freq.size, 1e-7)
    gain = 5e-3 / 1e-15
    expected = 1e-7 * 1e3 / gain / measure.ELECTRON
    assert measure.enc_electrons(freq, density, gain) == pytest.approx(expected, rel=1e-9)
    assert measure.enc_electrons(freq, 2 * density, gain) == pytest.approx(2 * expected, rel=1e-9)


def test_enc_refuses_bad_input():
    with pytest.raises(MeasureError):
        measure.enc_electrons([0, 1], [1e-7, -1e-7], 1.0)
    with pytest.raises(MeasureError):
        measure.enc_electrons([0, 1], [1e-7, 1e-7], 0.0)


# Vtune search

def test_vtune_for_target():
    vtunes = np.linspace(0.6, 1.0, 9)
    gms = 2e-6 * (vtunes - 0.3) / 0.5
    assert measure.vtune_for_target(vtunes, gms, 2.4e-6) == pytest.approx(0.9, abs=1e-9)
    with pytest.raises(MeasureError):
        measure.vtune_for_target(vtunes, gms[::-1], 2.4e-6)
    with pytest.raises(MeasureError):
        measure.vtune_for_target(vtunes, gms, 5e-6)


def rhp_pole_loop(freq, gain, pole, second):
    """T = -gain / ((1 - s/pole)(1 + s/second)): a held open-loop right-half-plane pole."""
    s = 2j * np.pi * freq
    return gain / ((s / (2 * np.pi * pole) - 1) * (1 + s / (2 * np.pi * second)))


def test_phase_margin_of_a_held_right_half_plane_pole():
    freq = np.logspace(0, 9, 901)
    # crossover near 500 kHz; the second pole at 2 MHz leaves 90 - atan(0.25) = 76 deg
    pm, unity = measure.phase_margin(freq, rhp_pole_loop(freq, 500, 1e3, 2e6))
    assert pm == pytest.approx(76.0, abs=1.5)
    assert unity == pytest.approx(4.85e5, rel=0.05)
    # exact: |T| = 1 where 500 = sqrt(1 + (f/1e3)^2) sqrt(1 + (f/5e5)^2); PM = atan(f/1e3) - atan(f/5e5)
    low, high = 1e3, 1e9
    for _ in range(200):
        mid = (low * high) ** 0.5
        if 500 / np.sqrt((1 + (mid / 1e3) ** 2) * (1 + (mid / 5e5) ** 2)) > 1:
            low = mid
        else:
            high = mid
    exact = np.degrees(np.arctan(low / 1e3) - np.arctan(low / 5e5))
    pm_low, _ = measure.phase_margin(freq, rhp_pole_loop(freq, 500, 1e3, 5e5))
    assert pm_low == pytest.approx(exact, abs=1.0)


def test_phase_margin_still_refuses_a_reversed_ordinary_loop():
    freq = np.logspace(0, 9, 901)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, -two_pole(freq, 1000, 1e3, 1e6))


# A step response's ring

def stepped(ring_early, ring_late, tail=0.0, tau=10e-6, freq=3e6, step=1e-6):
    """A 3 MHz ring after a step at 1 us: amplitude ring_early up to 5 us after it and ring_late from
    then on, on a settling tail of size `tail` and time constant tau."""
    time = np.arange(0, 31e-6, 2e-9)
    after = np.clip(time - step, 0, None)
    amplitude = np.where(after < 5e-6, ring_early, ring_late)
    signal = amplitude * np.sin(2 * np.pi * freq * after) + tail * (1 - np.exp(-after / tau))
    signal[time < step] = 0.0
    return time, signal


def test_ring_left_known_share():
    time, signal = stepped(1.0, 0.25)
    share = measure.ring_left(time, signal, 1e-6, (0, 2e-6), (19e-6, 29e-6))
    assert share == pytest.approx(0.25, rel=0.06)
    time, signal = stepped(0.25, 1.0)
    assert measure.ring_left(time, signal, 1e-6, (0, 2e-6), (19e-6, 29e-6)) == pytest.approx(4.0, rel=0.06)


def test_ring_left_settled_and_slow_tail():
    time, signal = stepped(1.0, 0.0)
    assert measure.ring_left(time, signal, 1e-6, (0, 2e-6), (19e-6, 29e-6)) < 1e-9
    # a slow tail alone, no ring: under 1% of its early swing
    time, signal = stepped(0.0, 0.0, tail=1.0, tau=10e-6)
    assert measure.ring_left(time, signal, 1e-6, (0, 2e-6), (19e-6, 29e-6)) < 0.01
    # the same tail under a ring that lasts: the ring's share, not the tail's
    time, signal = stepped(1.0, 0.5, tail=1.0, tau=10e-6)
    assert measure.ring_left(time, signal, 1e-6, (0, 2e-6), (19e-6, 29e-6)) == pytest.approx(1.0 / 2.1, rel=0.1)


def test_ring_left_step_time_matters():
    # the windows follow the step: with the step at 5 us, taken from 1 us the early window is before it
    time, signal = stepped(1.0, 0.25, step=5e-6)
    assert measure.ring_left(time, signal, 5e-6, (0, 2e-6), (19e-6, 25e-6)) == pytest.approx(0.25, rel=0.06)
    with pytest.raises(MeasureError):
        measure.ring_left(time, signal, 1e-6, (0, 2e-6), (19e-6, 25e-6))


@pytest.mark.parametrize("early, late", [((0, 2e-6), (19e-6, 40e-6)), ((2e-6, 0), (19e-6, 29e-6)),
                                         ((0, 2e-6), (-1e-6, 29e-6)), ((0, 1e-9), (19e-6, 29e-6))])
def test_ring_left_rejects_bad_windows(early, late):
    time, signal = stepped(1.0, 0.25)
    with pytest.raises(MeasureError):
        measure.ring_left(time, signal, 1e-6, early, late)


def test_ring_left_rejects_garbled():
    time, signal = stepped(1.0, 0.25)
    with pytest.raises(MeasureError):
        measure.ring_left(time, np.zeros_like(signal), 1e-6, (0, 2e-6), (19e-6, 29e-6))
    bad = signal.copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        measure.ring_left(time, bad, 1e-6, (0, 2e-6), (19e-6, 29e-6))
    with pytest.raises(MeasureError):
        measure.ring_left(time, signal[:-1], 1e-6, (0, 2e-6), (19e-6, 29e-6))
    with pytest.raises(MeasureError):
        measure.ring_left(time[::-1], signal, 1e-6, (0, 2e-6), (19e-6, 29e-6))
