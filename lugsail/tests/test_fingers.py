"""Merging an extraction's parallel fingers (lugsail.fingers) on the small netlists of tests/cases/fingers."""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from lugsail import fingers

CASES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "fingers"


def devices(text):
    """{name: (nodes, {key: number})} of the transistor lines of a merged netlist."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_"):
            found[words[0]] = (words[1:5], {k: float(v) for k, v in (w.split("=") for w in words[6:])})
    return found


def merged(name):
    return fingers.merge((CASES / name).read_text())


def test_two_fingers_one_device_drain_sides_summed():
    text, count, kinds = merged("two_fingers.spice")
    assert (count, kinds) == (2, 1)
    (nodes, sizes), = devices(text).values()
    assert nodes == ["a", "g", "b", "vss"]
    assert sizes["w"] == pytest.approx(8e-6) and sizes["ng"] == 2 and sizes["l"] == pytest.approx(1e-6)
    # X2 has its drain on b, which is X1's source: its ad adds to the source side
    assert sizes["ad"] == pytest.approx(8e-12) and sizes["as"] == pytest.approx(7e-12)
    assert sizes["pd"] == pytest.approx(16e-6) and sizes["ps"] == pytest.approx(15e-6)
    assert sizes["pre_layout"] == 0


def test_two_fingers_other_order_takes_the_first_ones_sides():
    text, count, kinds = merged("two_fingers_reversed.spice")
    assert (count, kinds) == (2, 1)
    (nodes, sizes), = devices(text).values()
    assert nodes == ["b", "g", "a", "vss"]
    assert sizes["ad"] == pytest.approx(7e-12) and sizes["as"] == pytest.approx(8e-12)
    assert sizes["pd"] == pytest.approx(15e-6) and sizes["ps"] == pytest.approx(16e-6)


def test_other_lines_kept_as_written():
    text, _, _ = merged("two_fingers.spice")
    for line in ("X3 a b vss rppd l=81u w=0.5u", "Cw0 a vss 1.5f", "Rfloat0 net_1 0 1e15",
                 ".subckt pair vdd vss a b g", ".ends pair"):
        assert line in text.splitlines()


def test_gate_width_length_or_bulk_apart_keeps_devices_apart():
    text, count, kinds = merged("not_parallel.spice")
    assert (count, kinds) == (5, 5)
    assert all(sizes["ng"] == 1 for _, sizes in devices(text).values())


def test_continuation_line_joined():
    text, count, kinds = merged("continued.spice")
    assert (count, kinds) == (2, 1)
    (_, sizes), = devices(text).values()
    assert sizes["w"] == pytest.approx(4e-6) and sizes["l"] == pytest.approx(2e-6)


@pytest.mark.parametrize("name, said", [
    ("garbled_no_width.spice", "no w"),
    ("garbled_number.spice", "not a number"),
    ("already_fingered.spice", "more than one finger"),
    ("no_subckt.spice", "no single .subckt"),
    ("no_transistor.spice", "no transistor"),
])
def test_unreadable_netlists_refused(name, said):
    with pytest.raises(fingers.NetlistError, match=re.escape(said)):
        merged(name)


def run(*args):
    return subprocess.run([sys.executable, "-m", "lugsail.fingers", *map(str, args)], capture_output=True, text=True,
                          cwd=Path(__file__).resolve().parents[2])


def test_command_writes_the_merged_netlist(tmp_path):
    done = run(CASES / "two_fingers.spice", tmp_path / "out.spice")
    assert done.returncode == 0, done.stderr
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* two_fingers: Magic's extraction with parallel fingers merged (2 fingers as 1 devices)")
    assert len(devices(text)) == 1


def test_command_fails_on_a_missing_or_garbled_file(tmp_path):
    assert run(tmp_path / "absent.spice", tmp_path / "out.spice").returncode == 1
    assert run(CASES / "garbled_no_width.spice", tmp_path / "out.spice").returncode == 1
    assert not (tmp_path / "out.spice").exists()
