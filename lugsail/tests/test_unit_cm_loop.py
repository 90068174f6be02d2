"""The unit's common-mode loop bench (benches/unit_cm_loop.py): the loop broken at xcr's gate in a copy
of the unit's netlist, schematic or extracted."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import unit_cm_loop  # noqa: E402

from lugsail.ngspice import SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]

# A cut of an extracted netlist: devices renumbered, nets by name, the pair's input devices among others
EXTRACTED = """* cut of an extraction
.subckt transconductor vdd vss inp inn outp outn vtune cmc sub_en ib vdref
X7 vss ur hr hr sg13_lv_pmos w=1.6e-05 ng=4 l=1e-06
X42 cu cc ec ec sg13_lv_pmos w=8e-06 ng=2 l=2e-06
X43 cd hr ec ec sg13_lv_pmos w=8e-06 ng=2 l=2e-06
X44 cd cd vss vss sg13_lv_nmos w=2e-06 ng=1 l=8e-06
Cw83 cd hr 1.88208e-15
.ends
"""


def test_break_in_the_schematic():
    lines = unit_cm_loop.broken_unit(ROOT / "spice/transconductor.sp")
    head = lines[0].split()
    assert head[:2] == [".subckt", "transconductor_cmbrk"]
    gate = head[-2]
    assert head[-1] == "cm_load_inside"
    xcr = [line for line in lines if line.split()[:1] == ["xcr"]]
    assert len(xcr) == 1 and xcr[0].split()[1:5] == ["cd", "cm_load_inside", "ec", "ec"]
    # every other device keeps the gate net, and the chain still drives it
    assert any(gate in line.split()[1:5] for line in lines if not line.startswith(("xcr", ".subckt")))
    assert lines[-1].startswith(".ends")


def test_break_in_an_extracted_netlist(tmp_path):
    path = tmp_path / "transconductor.spice"
    path.write_text(EXTRACTED)
    lines = unit_cm_loop.broken_unit(path)
    assert lines[0].split()[-2:] == ["hr", "cm_load_inside"]
    assert "X43 cd cm_load_inside ec ec sg13_lv_pmos w=8e-06 ng=2 l=2e-06" in lines
    # the other side of the pair, the diode and the wiring capacitor are left alone
    assert "X42 cu cc ec ec sg13_lv_pmos w=8e-06 ng=2 l=2e-06" in lines
    assert "X44 cd cd vss vss sg13_lv_nmos w=2e-06 ng=1 l=8e-06" in lines
    assert "Cw83 cd hr 1.88208e-15" in lines


@pytest.mark.parametrize("change", [("X43 cd hr ec ec", "X43 cd hr ex ec"),
                                    ("X42 cu cc ec ec", "X42 cd cc ec ec")])
def test_break_needs_one_device(tmp_path, change):
    path = tmp_path / "transconductor.spice"
    path.write_text(EXTRACTED.replace(*change))
    with pytest.raises(SimulationError):
        unit_cm_loop.broken_unit(path)


def test_break_needs_the_unit(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(EXTRACTED.replace("transconductor", "cmfb"))
    with pytest.raises(SimulationError):
        unit_cm_loop.broken_unit(path)
