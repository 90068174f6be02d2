import numpy as np
import pytest

from lugsail import channel_post
from lugsail.measure import MeasureError, charge_line

VDD = 1.2
PERIOD = 0.5e-6
CAL_TIME = 28.2e-6
CYCLES = 62.3
CODE = 0b010110
PRECAL = 20e-6
FIRST = 65e-6
SPACING = 25e-6
CHARGES = [40, 32, 24, 16, 8, 2]
GAIN = 5e-3
WIDTH = 10e-9


def semi_gaussian(time, start, peaking, height):
    x = np.clip((time - start) / (peaking / 2), 0, None)
    return height * (x / 2) ** 2 * np.exp(2 - x)


def servo_tail(time, start, depth, slow=25e-6):
    """A slow undershoot after a pulse, deepest `slow` after it (the baseline servo's correction)."""
    x = np.clip((time - start) / slow, 0, None)
    return -depth * x * np.exp(1 - x)


def schedule(peaking):
    return [(PRECAL, 20, 1.3e-6)] + [(FIRST + SPACING * k, q, peaking) for k, q in enumerate(CHARGES)]


def baseline_wave(time, tail=0.0, drift=0.0, settle=0.0):
    """Baseline of a record: 0.8 mV, a linear drift (V/s), each pulse's servo tail (a share of its
    height) and a start-up transient of `settle` volts decaying with 3 us."""
    wave = np.full_like(time, 0.8e-3) + drift * time + settle * np.exp(-time / 3e-6)
    for start, charge, _ in schedule(1e-6):
        wave += servo_tail(time, start, tail * GAIN * charge)
    return wave


def record(path, peaking=1.0e-6, bow=0.0, sign=1.0, power=0.5e-3, tail=0.0, drift=0.0, settle=0.0):
    time = np.arange(0, 225e-6, 5e-9)
    done_time = CAL_TIME + CYCLES * PERIOD
    clock = np.where((time % PERIOD < PERIOD / 2) & (time < done_time), VDD, 0.0)
    cal_en = np.where(time > CAL_TIME, VDD, 0.0)
    done = np.where(time > done_time, VDD, 0.0)
    bits = [np.where(time > done_time, VDD * ((CODE >> bit) & 1), VDD * (bit == 5)) for bit in range(6)]
    injection = np.zeros_like(time)
    vdiff = baseline_wave(time, tail, drift, settle)
    for start, charge, tp in schedule(peaking):
        injection[(time >= start) & (time < start + WIDTH)] = charge * 1e-15 / WIDTH
        height = GAIN * charge * (1 - bow * (charge / 40) ** 2)
        vdiff += sign * semi_gaussian(time, start + WIDTH / 2, tp, height)
    supply = np.full_like(time, power)
    columns = [vdiff, injection, clock, cal_en, done, *bits[::-1], supply]
    np.savetxt(path, np.column_stack([np.column_stack([time, column]) for column in columns]))


def decision_record(path, helds, answers):
    time = np.arange(0, 10e-6, 5e-9)
    held = np.zeros_like(time)
    strobe = np.zeros_like(time)
    crossed = np.zeros_like(time)
    for k, (value, answer) in enumerate(zip(helds, answers)):
        start = 1e-6 + k * 1e-6
        held[time >= start - 0.25e-6] = value
        strobe[(time >= start) & (time < start + 0.5e-6)] = VDD
        crossed[time >= start + 5e-9] = VDD * answer
    np.savetxt(path, np.column_stack([np.column_stack([time, column]) for column in (held, strobe, crossed)]))


def test_known_channel_record(tmp_path):
    path = tmp_path / "channel.txt"
    record(path)
    results = channel_post.figures(path, VDD)
    assert results["cal_code"] == CODE
    assert results["cal_cycles"] == pytest.approx(CYCLES, abs=0.05)
    assert results["tpeak_precal_us"] == pytest.approx(1.3, rel=3e-3)
    assert results["tpeak_us"] == pytest.approx([1.0] * 6, rel=3e-3)
    assert results["charges_fc"] == pytest.approx(CHARGES, rel=1e-3)
    assert results["gain_mv_fc"] == pytest.approx(5.0, rel=3e-3)
    assert results["inl_pct"] < 0.1
    assert results["baseline_shift_mv"] == pytest.approx(0.0, abs=1e-3)
    assert results["precal_baseline_drift_mv"] == pytest.approx(0.0, abs=1e-3)
    assert results["power_mw"] == pytest.approx(0.5, rel=1e-6)


def test_drifting_baseline_stays_out_of_the_inl(tmp_path):
    # Each pulse leaves a tail of 4% of its height, deepest 25 us later, over a drift of 20 mV/s: the
    # baseline before the test charges moves by several mV, and the absolute peaks bow by more than 1%
    path = tmp_path / "channel.txt"
    record(path, tail=0.04, drift=20.0)
    results = channel_post.figures(path, VDD)
    time = np.arange(0, 225e-6, 5e-9)
    starts = [FIRST + SPACING * k for k in range(len(CHARGES))]
    levels = np.interp(starts, time, baseline_wave(time, tail=0.04, drift=20.0))
    absolute = [levels[0]] + [GAIN * q + level for q, level in zip(CHARGES, levels)]
    assert charge_line([0] + CHARGES, absolute)[2] > 1.0
    assert results["inl_pct"] < 0.1
    own_tail = -servo_tail(np.array([1.005e-6]), 0.0, 0.04)[0]
    assert results["gain_mv_fc"] == pytest.approx(5.0 * (1 - own_tail), rel=1e-3)
    assert results["tpeak_us"] == pytest.approx([1.0] * 6, rel=3e-3)
    assert results["baseline_shift_mv"] == pytest.approx((levels[1] - levels[0]) * 1e3, abs=0.01)
    assert results["baseline_shift_mv"] < -4.0


def test_baseline_shift_sign_follows_the_record(tmp_path):
    # A tail of the other sign lifts the baseline after 40 fC
    path = tmp_path / "channel.txt"
    record(path, tail=-0.02)
    assert channel_post.figures(path, VDD)["baseline_shift_mv"] > 2.0


def test_bowed_channel_and_longer_peaking(tmp_path):
    path = tmp_path / "channel.txt"
    record(path, peaking=1.1e-6, bow=0.03, tail=0.04)
    results = channel_post.figures(path, VDD)
    assert results["tpeak_us"] == pytest.approx([1.1] * 6, rel=3e-3)
    amplitudes = [0.0] + [GAIN * q * (1 - 0.03 * (q / 40) ** 2) for q in CHARGES]
    expected = charge_line([0] + CHARGES, amplitudes)[2]
    assert results["inl_pct"] == pytest.approx(expected, rel=0.05)
    assert results["inl_pct"] > 0.5


def test_start_up_transient_before_the_first_pulse(tmp_path):
    path = tmp_path / "channel.txt"
    record(path, settle=10e-3)
    expected = 10.0 * (np.exp(-(PRECAL - 2.05e-6) / 3e-6) - np.exp(-(PRECAL - 0.05e-6) / 3e-6))
    results = channel_post.figures(path, VDD)
    assert results["precal_baseline_drift_mv"] == pytest.approx(expected, rel=0.02)
    assert results["precal_baseline_drift_mv"] > 0.01


def test_inverted_output_fails(tmp_path):
    path = tmp_path / "channel.txt"
    record(path, sign=-1.0)
    with pytest.raises(MeasureError):
        channel_post.figures(path, VDD)


def test_decisions_against_the_held_difference(tmp_path):
    path = tmp_path / "decisions.txt"
    decision_record(path, [0.02, -0.004, 0.0005, -0.0005], [1, 0, 1, 0])
    found = channel_post.decisions(path, VDD)
    assert [round(held * 1e4) for held, _ in found] == [200, -40, 5, -5]
    assert [crossed for _, crossed in found] == [True, False, True, False]
    decision_record(path, [0.0005, -0.0005], [0, 1])
    wrong = [held for held, crossed in channel_post.decisions(path, VDD) if (held > 0) != crossed]
    assert len(wrong) == 2


def test_garbled_and_missing_records_fail(tmp_path, monkeypatch, capsys):
    path = tmp_path / "channel.txt"
    record(path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        channel_post.figures(path, VDD)
    short = tmp_path / "short.txt"
    short.write_text("\n".join(path.read_text().splitlines()[:4000]))
    with pytest.raises(MeasureError):
        channel_post.figures(short, VDD)
    decision_record(tmp_path / "decisions.txt", [0.01], [1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert channel_post.main() == 1
    assert "=" not in capsys.readouterr().out


def test_record_without_decisions_fails(tmp_path, monkeypatch, capsys):
    record(tmp_path / "channel.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert channel_post.main() == 1
    assert "=" not in capsys.readouterr().out
    decision_record(tmp_path / "decisions.txt", [0.01, -0.01], [1, 0])
    assert channel_post.main() == 0
    out = capsys.readouterr().out
    assert "cal_decisions = 2" in out and "cal_wrong_decisions = 0" in out
