"""The channel model's calibrated peaking time for one mismatch sample at the typical corner.

The sample's draws reach the model through the gm_ratio and cmp_offset decks, run here on the sample's
own header (the same netlists, so the same draws as those benches' runs of this sample):

- the comparator's offset (cmp_offset);
- the replica-to-shaper ratio error e = k / w0 - 1 (gm_ratio, k = N Gu / Cr of the replica, w0 the
  shaper's, both at the deck's vtune), with the replica's own k there.

The replica integrates as its equation says, v(T) = -Vth + k(code) dVref T with k(code) = k Gu(code) /
Gu(vtune of the deck), Vth and dVref the bias block's (a run of the bias alone on the sample's header).
The replica's transient offset and leak, which the model bench reads at every corner, are left out here:
run in the gm_ratio netlist they put each sample's peaking time about 1.4% later (two samples), at the
cost of over three minutes a sample. The search runs on the replica with the comparator's offset; at the
code it ends on, the shaper's w0 = k(code) / (1 + e), and the peaking time is the model shaper's (its
nodes from this sample's block runs) at that w0, for a 10 fC charge.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

import numpy as np

from lugsail import measure, model, model_params, ngspice

import model_blocks as blocks

RATIO_VTUNE = 0.75            # the gm_ratio deck's vtune_bench
CHARGE = 10e-15
T_INT = 6 * blocks.CLOCK


def ratio_vtune(corner):
    text = (corner.root / "benches/gm_ratio.sp").read_text()
    found = [line for line in text.splitlines() if line.startswith(".param vtune_bench")]
    if len(found) != 1 or abs(model_params.spice_number(found[0].split("=")[1]) - RATIO_VTUNE) > 1e-9:
        raise ngspice.SimulationError(f"the gm_ratio deck's vtune_bench is not {RATIO_VTUNE} V")
    return RATIO_VTUNE


def main():
    corner = ngspice.Corner()
    vtunes, gm2, cf2, _, _ = blocks.gm_against_code(corner, vcm1=False)
    offset = blocks.comparator_offset(corner) * 1e-3
    ratio = blocks.gm_ratio_figures(corner)
    error = ratio["ratio_error_pct"] / 100
    dvref, vth = blocks.bias_levels(corner)
    gm_at_ratio = float(np.interp(ratio_vtune(corner), vtunes, gm2))
    k = ratio["k_rad_s"] * gm2 / gm_at_ratio
    # the replica's equation in the model's terms: N Gu / Cr = k, so Cr = N Gu(code) / k(code)
    replica = model.Replica(gm2, cr=2 * gm_at_ratio / ratio["k_rad_s"], dvref=dvref, vth=vth, t_int=T_INT,
                            offset=offset)
    code = model.search(replica.crossed)[0]

    cz = blocks.mim_capacitance(corner, [blocks.CZ], "cz")
    cf = blocks.csa_feedback_capacitance(corner)
    c1, c2, g1, g2 = blocks.node_capacitances(corner, float(vtunes[32]), cz)
    units = model_params.shaper_units((corner.root / "spice/shaper.sp").read_text())
    shaper = model.Shaper(gm2, gm2, c1=c1, c2=c2, cz=cz, g1=g1, g2=g2, units=units, cf1=cf2, cf2=cf2)
    source = model.Source(step=CHARGE / cf, edge=blocks.EDGE, resistance=blocks.SOURCE_R)
    tp_model = shaper.peak(code, source)[0]

    w0 = k[code] / (1 + error)
    tp = tp_model * shaper.w0(code) / w0
    print(f"mm_ratio_error_pct = {ratio['ratio_error_pct']:.4f}")
    print(f"mm_cmp_offset_mv = {offset * 1e3:.4f}")
    print(f"mm_vth_mv = {vth * 1e3:.3f}")
    print(f"mm_code = {code}")
    print(f"mm_w0_krad = {w0 * 1e-3:.3f}")
    print(f"mm_model_w0_krad = {shaper.w0(code) * 1e-3:.3f}")
    print(f"mm_q = {shaper.q(code):.4f}")
    print(f"tpeak_us = {tp * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, model.ModelError, OSError, KeyError) as error:
        print(f"model_mismatch: {error}", file=sys.stderr)
        sys.exit(1)
