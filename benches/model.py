"""The channel model at the corner that the sign-off run sets, against the transistor shaper.

Parameters, each from a block run here (benches/model_blocks.py): the unit's Gm and input-to-output
capacitance at every DAC code with its inputs, outputs and common-mode control where the shaper holds
those of G21, G12 and G22 (the shaper's own operating point at five codes, interpolated); each node's
capacitance from the shaper driven there with the other node held, and their losses; Cz and Cf; a3
from the unit's HD3 transient; the replica's held voltage after one bit's sequence at two codes (its line
in Gm gives Cr as integrated and Vth as the comparator sees it); the comparator's noise (.noise); the
units' current noise (gm_unit's noise deck). The comparator's offset is a mismatch figure and enters
through model_mismatch's samples (the cmp_offset deck on each); at a corner without mismatch the
comparator is symmetric (-0.012 mV at tt in the cmp_offset deck without mismatch) and the model
takes no offset.

Figures: tpeak_agreement_pct, the largest difference of the model's peaking time from the transistor
shaper's (the shaper and tune DAC at forced codes, the CSA's 10 fC step through Cz) over CODES;
inl_pct over 0 to 40 fC in 1 fC steps at the calibrated code; cal_error_pct, the worst peaking time
against 1.0 us over RECORD calibrations with the comparator's noise. tp_code.csv holds the model's tp at
every code and the transistors' at CODES.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

import numpy as np

from lugsail import measure, model, model_params, ngspice

import model_blocks as blocks

CODES = (0, 16, 32, 48, 63)
REPLICA_CODES = (8, 56)
RECORD = 2000
CHARGES = np.arange(0, 41) * 1e-15
TP_GOAL = 1.0e-6
T_INT = 6 * blocks.CLOCK


def build(corner):
    """(Channel model, its parameters as printable figures, vtune at each code)."""
    vtunes, gm2, _, _, _ = blocks.gm_against_code(corner, vcm1=False)
    middle = float(vtunes[32])
    levels = blocks.shaper_levels(corner)
    node1, node2, ctl1, ctl2 = blocks.levels_at_every_code(levels)
    gm21, cf21 = blocks.unit_gm_at_levels(corner, vtunes, node1, node2, ctl2, "unit_gm_g21")
    gm12, cf12 = blocks.unit_gm_at_levels(corner, vtunes, node2, node1, ctl1, "unit_gm_g12")
    gm22, _ = blocks.unit_gm_at_levels(corner, vtunes, node2, node2, ctl2, "unit_gm_g22")
    cz = blocks.mim_capacitance(corner, [blocks.CZ], "cz")
    cf = blocks.csa_feedback_capacitance(corner)
    c1, c2, g1, g2 = blocks.node_capacitances(corner, middle, cz)
    a3, hd3 = blocks.cubic(corner, middle)
    units = model_params.shaper_units((corner.root / "spice/shaper.sp").read_text())
    shaper = model.Shaper(gm21, gm12, c1=c1, c2=c2, cz=cz, g1=g1, g2=g2, a3=a3, units=units,
                          cf1=cf21, cf2=cf12, gm22=gm22)

    runs = [blocks.replica_held(corner, code, f"replica_{code}") for code in REPLICA_CODES]
    slope, vth = model_params.replica_line([gm2[code] for code in REPLICA_CODES], [run["held_v"] for run in runs])
    dvref = runs[0]["dvref_v"]
    cr = 2 * dvref * T_INT / slope
    replica = model.Replica(gm2, cr=cr, dvref=dvref, vth=vth, t_int=T_INT, units=2)

    cmp_noise = blocks.comparator_noise(corner)
    unit_noise = blocks.unit_current_noise(corner, middle, gm2[32])
    noise = model.decision_noise(cr, corner.temp, 2 * unit_noise, T_INT, cmp_noise)
    channel = model.Channel(shaper, replica, cf=cf, noise_rms=noise,
                            edge=blocks.EDGE, resistance=blocks.SOURCE_R,
                            rng=np.random.default_rng(int(os.environ.get("SIGNOFF_SEED") or 1)))
    figures = {"model_cf_code32_ff": cf21[32] * 1e15, "model_c1_pf": c1 * 1e12, "model_c2_pf": c2 * 1e12, "model_cz_pf": cz * 1e12,
               "model_cf_ff": cf * 1e15, "model_g1_ns": g1 * 1e9, "model_g2_ns": g2 * 1e9,
               "model_a3_per_v2": a3, "model_hd3_dbc": hd3, "model_w0_code32_krad": shaper.w0(32) * 1e-3,
               "model_q_code32": shaper.q(32), "model_cr_pf": cr * 1e12, "model_vth_mv": vth * 1e3,
               "model_vth_bias_mv": runs[0]["vth_v"] * 1e3, "model_dvref_mv": dvref * 1e3,
               "model_decision_noise_uv": noise * 1e6,
               "model_cmp_noise_uv": cmp_noise * 1e6}
    for code, (n1, n2, _, _) in levels.items():
        figures[f"model_node1_code{code}_v"] = n1
        figures[f"model_node2_code{code}_v"] = n2
    return channel, figures


def main():
    corner = ngspice.Corner()
    channel, figures = build(corner)
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    shaper = channel.shaper
    source = model.Source(step=blocks.STEP, edge=blocks.EDGE, resistance=blocks.SOURCE_R)
    tp_model, refused = [], {}
    for code in range(model.CODES):
        try:
            tp_model.append(shaper.peak(code, source)[0])
        except model.ModelError as error:
            tp_model.append(None)
            refused[code] = str(error)
    tp_transistor = {}
    worst = 0.0
    for code in CODES:
        tp, height = blocks.shaper_tp(corner, code, f"shaper_{code}")
        tp_transistor[code] = tp
        print(f"tp_code{code}_transistor_us = {tp * 1e6:.4f}")
        if tp_model[code] is None:
            continue
        difference = 100 * (tp_model[code] / tp - 1)
        print(f"tp_code{code}_model_us = {tp_model[code] * 1e6:.4f}")
        print(f"tp_code{code}_difference_pct = {difference:.3f}")
        worst = max(worst, abs(difference))
    with open(corner.folder / "tp_code.csv", "w") as out:
        out.write("code,tp_model_us,tp_transistor_us\n")
        for code in range(model.CODES):
            modelled = "" if tp_model[code] is None else f"{tp_model[code] * 1e6:.5f}"
            measured = f"{tp_transistor[code] * 1e6:.5f}" if code in tp_transistor else ""
            out.write(f"{code},{modelled},{measured}\n")
    print(f"model_refused_codes = {len(refused)}")
    unmodelled = [code for code in CODES if tp_model[code] is None]
    if not unmodelled:
        print(f"tpeak_agreement_pct = {worst:.3f}")

    code = model.search(channel.replica.crossed)[0]
    print(f"model_code = {code}")
    if tp_model[code] is not None:
        print(f"model_tp_calibrated_us = {channel.peaking_time(code) * 1e6:.4f}")
        heights = channel.linearity(code, CHARGES)
        _, _, inl = measure.charge_line(CHARGES * 1e15, heights)
        print(f"inl_pct = {inl:.3f}")
        codes = np.array([channel.calibrate() for _ in range(RECORD)])
        tp_at = {c: channel.peaking_time(c) for c in np.unique(codes)}
        errors = np.array([100 * (tp_at[c] / TP_GOAL - 1) for c in codes])
        print(f"cal_codes_seen = {len(tp_at)}")
        print(f"cal_code_min = {codes.min()}")
        print(f"cal_code_max = {codes.max()}")
        print(f"cal_error_pct = {np.max(np.abs(errors)):.3f}")
    if unmodelled or tp_model[code] is None:
        for where in sorted({*unmodelled, code} & {*refused}):
            print(f"model: {refused[where]}", file=sys.stderr)
        print("model: the model's equations do not hold at the codes above, so it cannot be held to the "
              "transistors there", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, model.ModelError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
