import pytest

from lugsail import logic
from lugsail.model import CODES

LOG = """FAIL case 3, search, at 33000 ns: result 1, the model's 0 (code 1, done 1)
checked 548 cases
checked 54 scenarios
tb/sar_bench.sv:291: $finish called at 22845001000 (1ps)
failures = 1
"""


def test_count_of_a_known_log():
    assert logic.count(LOG, "failures") == 1
    assert logic.checked(LOG, "cases") == 548


@pytest.mark.parametrize("log", [
    "checked 548 cases\n",                                  # no count
    "failures = \n",
    "failures = 0x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures=0\n",
    "failures = 0\nfailures = 0\n",                          # two counts
    "failures = 0 of 548\n",
])
def test_missing_or_garbled_count_fails(log):
    with pytest.raises(logic.BenchError):
        logic.count(log, "failures")


def test_missing_checked_line_fails():
    with pytest.raises(logic.BenchError):
        logic.checked("failures = 0\n", "cases")


def test_failure_lines_keep_their_case_name_and_drop_the_count():
    lines = logic.bench_lines(LOG, ["a", "b", "c", "graded, target below code 0"])
    assert lines[0].endswith("[graded, target below code 0]")
    assert not any(line.startswith("failures") for line in lines)


def test_both_ends_give_0_and_63():
    built = logic.cases()
    low = [case for case in built if "below code 0" in case.name]
    high = [case for case in built if "above code 63" in case.name]
    assert low and high
    assert all(case.result == 0 and all(case.answers) for case in low)
    assert all(case.result == 63 and not any(case.answers) for case in high)
    assert low[0].trials == [32, 16, 8, 4, 2, 1]
    assert high[0].trials == [32, 48, 56, 60, 62, 63]


def test_every_code_is_a_result_and_every_boundary_is_met():
    built = logic.cases()
    assert {case.result for case in built} == set(range(CODES))
    graded = [case for case in built if case.name.startswith("graded, target between")]
    # a rising curve: a target between the Gm of codes m - 1 and m ends at m - 1, near either
    assert len(graded) == 2 * (CODES - 1)
    assert all(case.result == int(case.name.split("codes ")[1].split(" ")[0]) for case in graded)


def test_table_line_layout():
    case = logic.Case("x", [code == 0 for code in range(CODES)], 5, [32, 16, 8, 4, 6, 5])
    assert logic.table_line(case) == "0000000000000001" + "05" + "201008040605"


def test_a_bench_that_does_not_compile_or_stops_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin nonsense end endmodule\n")
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.icarus(broken, tmp_path / "a")
    fatal = tmp_path / "fatal.sv"
    fatal.write_text("module fatal; initial $fatal(1, \"stopped\"); endmodule\n")
    with pytest.raises(logic.BenchError, match="vvp"):
        logic.icarus(fatal, tmp_path / "b")
