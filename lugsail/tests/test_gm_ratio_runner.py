"""The gm_ratio runner (benches/model_blocks.py): the deck's operating point found once by its transient,
then given to its analyses as a .nodeset."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import model_blocks as blocks  # noqa: E402

from lugsail.ngspice import SimulationError  # noqa: E402

# A divider standing in for the deck: 0.3 V at b, with the six figures printed from the operating point
DECK = """* divider as gm_ratio
v1 a 0 1.2
r1 a b 3k
r2 b 0 1k
.options klu
.control
optran 0 0 0 100n 20u 0
op
let vb = v(b)
let twice = 2 * v(b)
echo "cr_farad = $&vb"
echo "known_shift_pct = $&twice"
echo "known_reading_pct = -4.78"
echo "w0_rad_s = 1e6"
echo "k_rad_s = 0.98e6"
echo "ratio_error_pct = $&vb"
.endc
.end
"""


class FakeCorner:
    def __init__(self, root):
        self.root = root
        self.folder = root / "run"
        self.folder.mkdir()

    def preamble(self, *parents, stdcells=False):
        return "* no models"


def corner_with(tmp_path, deck):
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/gm_ratio.sp").write_text(deck)
    return FakeCorner(tmp_path)


def test_figures_come_from_the_second_run_with_the_first_runs_point(tmp_path):
    corner = corner_with(tmp_path, DECK)
    figures = blocks.gm_ratio_figures(corner)
    assert figures["ratio_error_pct"] == pytest.approx(0.3, rel=1e-9)
    assert figures["known_shift_pct"] == pytest.approx(0.6, rel=1e-9)
    assert figures["known_reading_pct"] == pytest.approx(-4.78)
    second = (corner.folder / "gm_ratio.sp").read_text()
    assert ".nodeset v(b)=0.3" in second and ".nodeset v(a)=1.2" in second
    assert blocks.GM_RATIO_NEWTON in second and blocks.GM_RATIO_SETTLE not in second
    first = (corner.folder / "gm_ratio_op.sp").read_text()
    assert blocks.GM_RATIO_SETTLE in first and "echo" not in first


def test_a_deck_without_its_settling_line_fails(tmp_path):
    corner = corner_with(tmp_path, DECK.replace("optran 0 0 0 100n 20u 0\n", ""))
    with pytest.raises(SimulationError):
        blocks.gm_ratio_figures(corner)


def test_a_missing_figure_fails(tmp_path):
    corner = corner_with(tmp_path, DECK.replace('echo "w0_rad_s = 1e6"\n', ""))
    with pytest.raises(SimulationError):
        blocks.gm_ratio_figures(corner)


def test_a_missing_deck_fails(tmp_path):
    (tmp_path / "benches").mkdir()
    with pytest.raises(OSError):
        blocks.gm_ratio_figures(FakeCorner(tmp_path))
