import pytest

from lugsail import ngspice
from lugsail.ngspice import SimulationError


def test_corner_needs_the_signoff_environment():
    with pytest.raises(SimulationError):
        ngspice.Corner({"SIGNOFF_CORNER": "tt"})


def test_run_and_read_values(tmp_path):
    deck = "* divider\nv1 a 0 1.2\nr1 a b 3k\nr2 b 0 1k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end"
    log = ngspice.run(deck, tmp_path, "divider")
    assert ngspice.values(log, "vb")["vb"] == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(SimulationError):
        ngspice.values(log, "va")


def test_a_broken_deck_fails(tmp_path):
    deck = "* broken\nv1 a 0 1.2\nr1 a b 3k\nxnothing b 0 nosuchcell\n.control\nop\n.endc\n.end"
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "broken")


def test_a_failed_measure_fails(tmp_path):
    deck = ("* measure\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a 0 1k\n.control\ntran 1n 20n\n"
            "meas tran t1 when v(a)=5 rise=1\n.endc\n.end")
    with pytest.raises(SimulationError):
        ngspice.run(deck, tmp_path, "measure")


def test_log_screen_tells_resolved_warnings_from_failures():
    assert ngspice.FATAL.search("Warning: singular matrix:  check node n1\nNote: Dynamic gmin stepping completed") is None
    assert ngspice.FATAL.search("singular matrix:  check node n1") is not None
    assert ngspice.FATAL.search("Warning: Dynamic gmin stepping failed\nNote: Source stepping completed") is None
    assert ngspice.FATAL.search("Warning: source stepping failed\nrun simulation(s) aborted") is not None
    assert ngspice.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 1e-06") is not None


RAW = """Title: * op
Date: Fri Dec 25 05:51:22  2026
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(in)\tvoltage
\t1\txchannel.csa_out\tvoltage
\t2\tvdd#branch\tcurrent
\t3\tv(outp)\tvoltage
Values:
 0\t2.710000000000000e-01
\t5.825000000000000e-01
\t-1.200000000000000e-04
\t4.100000000000000e-01
"""


def test_node_voltages_known_answer(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(RAW)
    nodes = ngspice.node_voltages(raw)
    assert nodes == {"in": 0.271, "xchannel.csa_out": 0.5825, "outp": 0.41}


def test_node_voltages_short_of_values_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(RAW.rsplit("\t4.1", 1)[0])
    with pytest.raises(ngspice.SimulationError, match="values"):
        ngspice.node_voltages(raw)


def test_node_voltages_garbled_value_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text(RAW.replace("5.825000000000000e-01", "nan-ish"))
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.node_voltages(raw)


def test_node_voltages_binary_or_missing_fails(tmp_path):
    raw = tmp_path / "op.raw"
    raw.write_text("Title: * op\nBinary:\n")
    with pytest.raises(ngspice.SimulationError, match="ascii"):
        ngspice.node_voltages(raw)
    with pytest.raises(OSError):
        ngspice.node_voltages(tmp_path / "absent.raw")


def test_missing_logic_file_voids_the_run():
    log = "No. of Data Rows : 38013\nNote: Simulation executed from .control section \n$root/build/sar.vvp: Unable to open input file.\n"
    assert ngspice.FATAL.search(log) is not None
