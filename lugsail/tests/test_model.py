"""The channel model on cases with known answers."""

from pathlib import Path

import numpy as np
import pytest

from lugsail import model, model_params

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases/model"


def critical(gu=2.4e-6):
    """Q = 0.5 exactly: G12 = Gu, G21 = 6 Gu, G22 = 4 Gu, C1 = 7.2 pF, C2 = 4.8 pF, no loss."""
    return model.Shaper(np.full(64, gu), np.full(64, gu), c1=7.2e-12, c2=4.8e-12, cz=6.4e-12)


def test_w0_and_q_follow_the_equations():
    shaper = critical()
    assert shaper.w0(0) == pytest.approx(2.4e-6 * np.sqrt(6 / (7.2e-12 * 4.8e-12)), rel=1e-12)
    assert shaper.q(0) == pytest.approx(0.5, rel=1e-12)
    assert critical(4 * 2.4e-6).w0(0) == pytest.approx(4 * shaper.w0(0), rel=1e-12)


def test_peaking_time_of_a_critically_damped_pulse_is_one_over_w0():
    shaper = critical()
    tp, height = shaper.peak(0, model.Source(step=0.05, edge=1e-9, resistance=10.0))
    assert tp == pytest.approx(1 / shaper.w0(0), rel=0.005)
    # 0.05 V x 6.4 pF onto 7.2 pF, then G21 / (C2 w0) x 1/e at the peak
    v1 = 0.05 * 6.4e-12 / 7.2e-12
    assert height == pytest.approx(v1 * 6 * 2.4e-6 / (4.8e-12 * shaper.w0(0)) / np.e, rel=0.01)


def test_twice_the_gm_halves_the_peaking_time():
    slow = critical().peak(0, model.Source(step=0.05))[0]
    fast = critical(2 * 2.4e-6).peak(0, model.Source(step=0.05))[0]
    assert fast == pytest.approx(slow / 2, rel=0.02)


def test_a_compressive_cubic_changes_a_large_pulse_and_not_a_small_one():
    shaper = critical()
    shaper.a3 = 0.5
    small = model.Source(step=0.002)
    large = model.Source(step=0.2)
    assert shaper.peak(0, small, large=True)[1] == pytest.approx(shaper.peak(0, small)[1], rel=1e-3)
    assert abs(shaper.peak(0, large, large=True)[1] / shaper.peak(0, large)[1] - 1) > 0.002


def test_negative_loss_and_short_tables_fail():
    with pytest.raises(model.ModelError):
        model.Shaper(np.ones(64), np.ones(64), c1=1e-12, c2=1e-12, cz=1e-12, g1=-1e-9)
    with pytest.raises(model.ModelError):
        model.Shaper(np.ones(63), np.ones(64), c1=1e-12, c2=1e-12, cz=1e-12)
    with pytest.raises(model.ModelError):
        model.Replica(np.full(64, np.nan), 1e-12, 0.07, 0.2, 3e-6)


def replica(gm):
    return model.Replica(gm, cr=4.7e-12, dvref=0.067, vth=0.2, t_int=3e-6)


def test_replica_crosses_where_its_integral_passes_vth():
    gm = np.linspace(2.0e-6, 2.6e-6, 64)
    rep = replica(gm)
    target = 0.2 * 4.7e-12 / (2 * 0.067 * 3e-6)
    assert rep.target_gm() == pytest.approx(target, rel=1e-12)
    code, trials = model.search(rep.crossed)
    assert gm[code] <= target < gm[code + 1]
    assert trials[0] == 32 and len(trials) == 6
    assert rep.held(0) == pytest.approx(-0.2 + 2 * 2.0e-6 * 0.067 * 3e-6 / 4.7e-12, rel=1e-12)


def test_search_ends_at_both_ends_of_the_range():
    assert model.search(replica(np.full(64, 1e-6)).crossed)[0] == 63
    assert model.search(replica(np.full(64, 1e-5)).crossed)[0] == 0


def test_comparator_offset_moves_the_code_its_own_way():
    gm = np.linspace(2.0e-6, 2.6e-6, 64)
    plain = model.search(replica(gm).crossed)[0]
    high = model.Replica(gm, cr=4.7e-12, dvref=0.067, vth=0.2, t_int=3e-6, offset=0.01)
    low = model.Replica(gm, cr=4.7e-12, dvref=0.067, vth=0.2, t_int=3e-6, offset=-0.01)
    assert model.search(high.crossed)[0] > plain > model.search(low.crossed)[0]


def test_decision_noise_adds_its_parts_in_power():
    kt = model.BOLTZMANN * 300.0
    noise = model.decision_noise(4.7e-12, 300.0 - 273.15, 0.0, 3e-6, 0.0)
    assert noise == pytest.approx(np.sqrt(2 * kt / 4.7e-12), rel=1e-9)
    assert model.decision_noise(4.7e-12, 26.85, 0.0, 3e-6, 1e-3) == pytest.approx(
        np.hypot(noise, 1e-3), rel=1e-9)


def test_shaper_netlist_counts():
    nodes = model_params.shaper_nodes((ROOT / "spice/shaper.sp").read_text())
    assert (nodes[1]["outputs"], nodes[1]["inputs"], nodes[1]["cmfb"]) == (1, 6, 1)
    assert (nodes[2]["outputs"], nodes[2]["inputs"], nodes[2]["cmfb"]) == (10, 5, 1)
    assert len(nodes[1]["mim"]["inp"]) == 1 and len(nodes[1]["mim"]["inn"]) == 4
    assert len(nodes[2]["mim"]["outp"]) == 2 and len(nodes[2]["mim"]["outn"]) == 2
    assert nodes[2]["fixed"]["outp"] == pytest.approx(40e-15)


def test_a_netlist_without_the_shaper_fails():
    with pytest.raises(model.ModelError):
        model_params.shaper_nodes((CASES / "no_shaper.sp").read_text())
    with pytest.raises(model.ModelError):
        model_params.shaper_nodes((CASES / "shaper_short_unit.sp").read_text())


def test_spice_numbers():
    assert model_params.spice_number("100f") == pytest.approx(1e-13)
    assert model_params.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model_params.spice_number("2e-12") == pytest.approx(2e-12)
    with pytest.raises(model.ModelError):
        model_params.spice_number("ten")


@pytest.mark.parametrize("a3", [0.5, -0.5])
def test_cubic_from_a_known_record_keeps_its_sign(a3):
    amplitude, f0 = 0.2, 1e6
    t = np.linspace(0, 4 / f0, 4001)
    v = amplitude * np.sin(2 * np.pi * f0 * t + 0.3)
    found, hd3 = model_params.cubic_from_record(t, 2e-6 * (v - a3 * v ** 3), f0, amplitude)
    assert found == pytest.approx(a3, rel=1e-3)
    ratio = abs(a3) * amplitude ** 2 / 4 / (1 - 3 * a3 * amplitude ** 2 / 4)
    assert hd3 == pytest.approx(20 * np.log10(ratio), abs=0.01)


def test_a_garbled_record_fails():
    with pytest.raises(model.ModelError):
        model_params.cubic_from_record([0, 1e-7], [0, 1], 1e6, 0.2)
    t = np.linspace(0, 4e-6, 400)
    with pytest.raises(model.ModelError):
        model_params.cubic_from_record(t, np.full(400, np.nan), 1e6, 0.2)


def test_replica_line_in_both_orders():
    assert model_params.replica_line([1e-6, 2e-6], [-0.1, 0.1]) == pytest.approx((2e5, 0.3))
    assert model_params.replica_line([2e-6, 1e-6], [0.1, -0.1]) == pytest.approx((2e5, 0.3))
    with pytest.raises(model.ModelError):
        model_params.replica_line([1e-6, 2e-6], [0.1, -0.1])
    with pytest.raises(model.ModelError):
        model_params.replica_line([1e-6], [0.1])


def test_shaper_unit_counts():
    assert model_params.shaper_units((ROOT / "spice/shaper.sp").read_text()) == (1, 6, 4)
    with pytest.raises(model.ModelError):
        model_params.shaper_units((CASES / "shaper_short_unit.sp").read_text())


def test_feedthrough_enters_the_characteristic_polynomial_as_written():
    gu, cf = 2.4e-6, 35e-15
    shaper = model.Shaper(np.full(64, gu), np.full(64, gu), c1=7.2e-12, c2=4.8e-12, cz=6.4e-12,
                          g1=4e-9, g2=60e-9, cf1=np.full(64, cf), cf2=np.full(64, cf))
    g12, g21, g22 = gu, 6 * gu, 4 * gu
    a2 = 7.2e-12 * 4.8e-12 + 6 * cf * cf
    a1 = 7.2e-12 * (g22 + 60e-9) + 4.8e-12 * 4e-9 + cf * g21 + 6 * cf * g12
    a0 = g12 * g21 + 4e-9 * (g22 + 60e-9)
    assert shaper.characteristic(0) == pytest.approx((a2, a1, a0), rel=1e-12)
    assert shaper.w0(0) == pytest.approx(np.sqrt(a0 / a2), rel=1e-12)
    assert shaper.q(0) == pytest.approx(np.sqrt(a0 * a2) / a1, rel=1e-12)
    # the poles of the state space are the polynomial's (and the source filter's)
    poles = np.sort_complex(np.linalg.eigvals(shaper.state_space(0, 1e3).A))
    roots = np.sort_complex(np.append(np.roots([a2, a1, a0]), -1 / (1e3 * 6.4e-12)))
    assert poles == pytest.approx(roots, rel=1e-9)


def test_an_unstable_shaper_is_refused():
    shaper = critical()
    shaper.cf2 = np.full(64, -1e-9)         # a feedthrough no unit has: poles in the right half-plane
    with pytest.raises(model.ModelError):
        shaper.peak(0, model.Source(step=0.05))
