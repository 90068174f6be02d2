import pytest

from lugsail import crossings


def write_logs(folder, value_of):
    for corner in crossings.CROSSINGS:
        (folder / f"{corner}.log").write_text(
            f"servo_loop {corner}: dc_out_v=0.58, pm_deg={value_of(corner)}, servo_offset_mv=-1.5\n"
            f"row servo_phase_margin, met on the schematic at {corner}\n")


def test_each_crossing_in_its_column(tmp_path):
    write_logs(tmp_path, lambda corner: crossings.CROSSINGS.index(corner) * 10 + 45)
    table = crossings.tables(tmp_path, ["servo_loop"]).splitlines()
    header = table[2].split(" | ")
    pm = table[4].split(" | ")
    assert pm[0] == "| pm_deg"
    for column, corner in enumerate(crossings.CROSSINGS, start=1):
        assert corner in header[column]
        assert pm[column].strip(" |") == str(crossings.CROSSINGS.index(corner) * 10 + 45)


def test_missing_crossing_fails(tmp_path):
    write_logs(tmp_path, lambda corner: 60)
    (tmp_path / "x_ss_bcs.log").unlink()
    with pytest.raises(crossings.CrossingsError, match="x_ss_bcs"):
        crossings.tables(tmp_path, ["servo_loop"])


def test_missing_figure_fails(tmp_path):
    write_logs(tmp_path, lambda corner: 60)
    with pytest.raises(crossings.CrossingsError, match="gm_hd3 printed no hd3_dbc"):
        crossings.tables(tmp_path, ["gm_hd3"])


def test_garbled_line_fails():
    with pytest.raises(crossings.CrossingsError, match="unparsed"):
        crossings.read_log("dac_loop x_ff_wcs: pm_deg=71.1, garbled\n")
