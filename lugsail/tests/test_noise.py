from pathlib import Path

import numpy as np
import pytest

from lugsail import noise
from lugsail.measure import MeasureError

CASE = Path(__file__).resolve().parents[2] / "tests/cases/noise_two_devices_raw.txt"

# device a 0.3 uV/rtHz, device b 0.4, diode c 0.12, total sqrt(0.2644) uV/rtHz, flat from 100 Hz to 10 kHz
SPAN = 1e4 - 1e2



def test_read_ascii_raw():
    vectors = noise.read_ascii_raw(CASE)
    assert vectors["frequency"].tolist() == [1e2, 1e3, 1e4]
    assert vectors["onoise_spectrum"] == pytest.approx([0.514198e-6] * 3, rel=1e-5)
    assert vectors["onoise_n.xb.xr1.nr1"].tolist() == [4e-7] * 3


def test_groups_take_device_totals_not_their_parts():
    vectors = noise.read_ascii_raw(CASE)
    found = noise.noise_groups(vectors["frequency"], vectors,
                               [("a", lambda p: p.startswith("xa")), ("b", lambda p: p.startswith("xb")),
                                ("c", lambda p: p.startswith("xc"))])
    assert found["a"] == pytest.approx(9e-14 * SPAN)
    assert found["b"] == pytest.approx(16e-14 * SPAN)
    assert found["c"] == pytest.approx(1.44e-14 * SPAN)


def test_first_group_that_claims_a_device_takes_it():
    vectors = noise.read_ascii_raw(CASE)
    freq = vectors["frequency"]
    both = noise.noise_groups(freq, vectors, [("first", lambda p: True), ("second", lambda p: True)])
    assert both["second"] == 0
    assert both["first"] == pytest.approx(26.44e-14 * SPAN)
    swapped = noise.noise_groups(freq, vectors, [("b", lambda p: p.startswith("xb")), ("rest", lambda p: True)])
    assert swapped["b"] == pytest.approx(16e-14 * SPAN)
    assert swapped["rest"] == pytest.approx(10.44e-14 * SPAN)


def test_groups_short_of_the_total_raise():
    vectors = noise.read_ascii_raw(CASE)
    del vectors["onoise_d.xc.dl"]
    with pytest.raises(MeasureError):
        noise.noise_groups(vectors["frequency"], vectors, [("all", lambda p: True)])


def test_unclaimed_device_raises():
    vectors = noise.read_ascii_raw(CASE)
    with pytest.raises(MeasureError):
        noise.noise_groups(vectors["frequency"], vectors, [("a", lambda p: p.startswith(("xa", "xc")))])


def test_no_contributions_raises():
    with pytest.raises(MeasureError):
        noise.noise_groups(np.array([1.0, 2.0]), {"onoise_spectrum": np.ones(2)}, [("all", lambda p: True)])


def test_garbled_raw_raises(tmp_path):
    bad = tmp_path / "bad.raw"
    bad.write_text(CASE.read_text().replace("No. Points: 3", "No. Points: 4"))
    with pytest.raises(MeasureError):
        noise.read_ascii_raw(bad)
    missing = tmp_path / "missing.raw"
    missing.write_text("Title: nothing\n")
    with pytest.raises(MeasureError):
        noise.read_ascii_raw(missing)
