import pytest

from lugsail import loop
from lugsail.measure import MeasureError


class Folder:
    """The corner-like object that loop.loop_gain needs: a run folder."""

    def __init__(self, folder):
        self.folder = folder


# An inverting amplifier of gain A drives an RC pole; the pole's output feeds the amplifier back.
# T = A / ((1 + s/p1)(1 + s/p2)) with A = 100, p1 = 1 kHz (R1 C1) and p2 = 1 MHz (R2 C2).
LOOP = """e1 a 0 0 load {gain}
r1 a b 159.155k
c1 b 0 1n
e2 c 0 b 0 1
r2 c drive 159.155
c2 drive 0 1n
vbrk0 load drive dc 0 ac {av0}
ibrk0 0 drive dc 0 ac {ai0}
rl load 0 1g"""


def exact_margin():
    import numpy as np
    low, high = 1e3, 1e9
    for _ in range(200):
        mid = (low * high) ** 0.5
        if 100 / np.sqrt((1 + (mid / 1e3) ** 2) * (1 + (mid / 1e6) ** 2)) > 1:
            low = mid
        else:
            high = mid
    return 180 - np.degrees(np.arctan(low / 1e3) + np.arctan(low / 1e6)), low


def test_margin_of_a_two_pole_loop(tmp_path):
    pm, unity = loop.margin(Folder(tmp_path), LOOP.replace("{gain}", "100"), "two_pole",
                            [("drive", "load", 1)], fstart=1, fstop=1e8)
    expected_pm, expected_unity = exact_margin()
    assert pm == pytest.approx(expected_pm, abs=1.0)
    assert unity == pytest.approx(expected_unity, rel=0.05)


def test_positive_feedback_is_refused(tmp_path):
    with pytest.raises(MeasureError):
        loop.margin(Folder(tmp_path), LOOP.replace("{gain}", "-100"), "reversed",
                    [("drive", "load", 1)], fstart=1, fstop=1e8)


def test_settled_operating_point_gives_the_same_margin(tmp_path):
    pm, unity = loop.margin(Folder(tmp_path), LOOP.replace("{gain}", "100"), "two_pole_settled",
                            [("drive", "load", 1)], fstart=1, fstop=1e8, settle=20e-3)
    expected_pm, expected_unity = exact_margin()
    assert pm == pytest.approx(expected_pm, abs=1.0)
    assert unity == pytest.approx(expected_unity, rel=0.05)
    deck = (tmp_path / "two_pole_settled_v.sp").read_text()
    assert "optran" in deck and "\nop\n" not in deck


@pytest.mark.parametrize("settle", [0, -1e-6])
def test_settling_time_must_be_positive(tmp_path, settle):
    with pytest.raises(MeasureError):
        loop.margin(Folder(tmp_path), LOOP.replace("{gain}", "100"), "two_pole_bad",
                    [("drive", "load", 1)], fstart=1, fstop=1e8, settle=settle)
