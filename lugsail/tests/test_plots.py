import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "plots"

spec = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def make_run(folder, temp, figures):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 benches/enc.py\n")
    (folder / "header.spice").write_text(f"* tt temp={temp}\n.temp {temp}\n.param vdd=1.2\n")
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def enc_figures(total):
    return {"enc_e": total, "enc_parallel_e": total / 2, "enc_csa_e": total / 3, "enc_shaper_e": total / 4,
            "enc_other_e": total / 5}


# tp against code

def test_tp_code_curve():
    codes, model, simulated, transistor = plots.read_tp_code(CASES / "tp_code.csv")
    assert list(codes) == list(range(8))
    assert model == pytest.approx(1.20 - 0.05 * np.arange(8))
    assert list(simulated) == [0, 4, 7]
    assert transistor == pytest.approx([1.21, 0.99, 0.86])


@pytest.mark.parametrize("name", ["tp_code_garbled.csv", "tp_code_gap.csv", "tp_code_header.csv", "absent.csv"])
def test_tp_code_bad_file_fails(name):
    with pytest.raises(plots.PlotError):
        plots.read_tp_code(CASES / name)


def test_tp_code_table_keeps_each_corner(tmp_path):
    for corner in ("ss_hot", "tt"):
        run = tmp_path / corner
        run.mkdir()
        (run / "tp_code.csv").write_text((CASES / "tp_code.csv").read_text())
    table = tmp_path / "tp_code.csv"
    plots.write_table(table, plots.TP_CODE_TABLE, plots.tp_code_table([tmp_path / "ss_hot", tmp_path / "tt"]))
    curves = plots.read_tp_code_table(table)
    assert list(curves) == ["ss_hot", "tt"]
    assert list(curves["tt"][2]) == [0, 4, 7]
    assert curves["ss_hot"][1][4] == pytest.approx(1.00)


def test_tp_code_without_transistor_points_fails(tmp_path):
    path = tmp_path / "tp_code.csv"
    path.write_text("code,tp_model_us,tp_transistor_us\n0,1.1,\n1,1.0,\n")
    with pytest.raises(plots.PlotError):
        plots.read_tp_code(path)


# HD3 and ENC sweeps

def test_hd3_table_sorted_by_amplitude():
    curves = plots.read_hd3_table(CASES / "hd3.csv")
    vpp, hd3 = curves[1]
    assert list(vpp) == [0.1, 0.2, 0.4]
    assert list(hd3) == [-77.0, -65.0, -51.0]
    assert list(curves[0][1]) == [-79.5, -52.0]


def test_hd3_table_needs_both_states(tmp_path):
    path = tmp_path / "hd3.csv"
    path.write_text("vpp,sub_en,hd3_dbc,vtune_v\n0.1,1,-77,0.71\n0.4,1,-51,0.71\n0.4,0,-52,0.72\n")
    with pytest.raises(plots.PlotError):
        plots.read_hd3_table(path)


def test_enc_table_sorted_by_temperature():
    table = plots.read_enc_table(CASES / "enc.csv")
    assert list(table["temp_c"]) == [0, 25, 85]
    assert list(table["enc_e"]) == [200, 250, 400]
    assert list(table["enc_parallel_e"]) == [90, 130, 300]


def test_enc_runs_give_their_temperatures(tmp_path):
    make_run(tmp_path / "tt_temp_85.0", 85.0, enc_figures(480.0))
    make_run(tmp_path / "tt_temp_0.0", 0.0, enc_figures(250.0))
    rows = plots.enc_table(tmp_path)
    assert [row[0] for row in rows] == [0.0, 85.0]
    assert rows[1][1:] == pytest.approx([480, 160, 240, 120, 96])


def test_enc_run_without_its_figures_fails(tmp_path):
    make_run(tmp_path / "tt_temp_0.0", 0.0, enc_figures(250.0))
    make_run(tmp_path / "tt_temp_85.0", 85.0, {"enc_e": 480.0})
    with pytest.raises(plots.PlotError):
        plots.enc_table(tmp_path)


def test_hd3_runs_read_what_each_printed(tmp_path):
    for vpp, state, value in ((0.4, 0, -52.0), (0.1, 1, -77.0), (0.4, 1, -51.0)):
        make_run(tmp_path / f"tt_sub_en_{state}.0_vpp_{vpp}", 25,
                 {"hd3_dbc": value, "hd3_vtune_v": 0.71, "hd3_vpp": vpp, "hd3_sub_en": state})
    assert plots.hd3_table(tmp_path) == [(0.4, 0, -52.0, 0.71), (0.1, 1, -77.0, 0.71), (0.4, 1, -51.0, 0.71)]


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.hd3_table(tmp_path)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "enc.csv"
    path.write_text((CASES / "enc.csv").read_text().replace("250.0", "nan"))
    with pytest.raises(plots.PlotError):
        plots.read_enc_table(path)
    path.write_text((CASES / "enc.csv").read_text().replace(",80.0", ""))
    with pytest.raises(plots.PlotError):
        plots.read_enc_table(path)


def test_tp_code_keeps_the_codes_the_model_refuses_as_gaps(tmp_path):
    codes, model, simulated, transistor = plots.read_tp_code(CASES / "tp_code_refused.csv")
    assert list(codes) == [0, 1, 2, 3]
    assert model[:2] == pytest.approx([1.20, 1.15]) and np.isnan(model[2]) and np.isnan(model[3])
    assert list(simulated) == [0, 3]
    run = tmp_path / "ss_cold"
    run.mkdir()
    (run / "tp_code.csv").write_text((CASES / "tp_code_refused.csv").read_text())
    table = tmp_path / "tp_code.csv"
    plots.write_table(table, plots.TP_CODE_TABLE, plots.tp_code_table([run]))
    assert np.isnan(plots.read_tp_code_table(table)["ss_cold"][1][2])


def test_tp_code_without_any_model_point_fails(tmp_path):
    path = tmp_path / "tp_code.csv"
    path.write_text("code,tp_model_us,tp_transistor_us\n0,,1.1\n1,,\n")
    with pytest.raises(plots.PlotError):
        plots.read_tp_code(path)
