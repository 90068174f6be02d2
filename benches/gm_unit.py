"""Figures of one unit transconductor at the vtune that calibration would reach at this corner.

Noise factor F = i_n^2 / (4 k T Gu) of the differential output current at 30 kHz, 160 kHz and 1 MHz;
Gm against the input common mode about vcm1 and vcm2, and at vcm1 against vcm2; Gm 0.1 us after a
90 mV, 5 ns step of the input common mode against Gm before it; Gm at the tune DAC's codes 0 and 63
against the calibration target, and its largest step per code; output resistance; the current of an
output branch and of the whole unit.

The common-mode step is read by two copies of the unit in one transient, one with a constant +5 mV
differential input and one with -5 mV, both on the same common-mode step at node 1's level:
Gm(t) = (idiff+(t) - idiff-(t)) / 10 mV, compared 50 ns before the step and 0.1 us after its end.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

import numpy as np

from lugsail import measure, ngspice, tuning

VTUNE_WINDOW = (0.50, 1.05)
BOLTZMANN = 1.380649e-23
NOISE_FREQS = {"30k": 30e3, "160k": 160e3, "1m": 1e6}
STEP_AT = 1e-6
STEP = 0.09
PROBE = 0.005


def noise_factors(corner, vtune):
    """F at each frequency of NOISE_FREQS: the outputs held at vcm2 by 0 V sources whose currents a
    1 MOhm transresistance turns into the noise output."""
    lines = ["* unit noise factor", corner.preamble(), tuning.bias_block({"ib_replica"}),
             *tuning.unit_lines(vtune), "vop outp hold2 0", "von outn hold2 0",
             "hop xop 0 vop 1meg", "hon xon 0 von 1meg",
             "vip inp hold2 dc 0 ac 0.5", "vin inn hold2 dc 0 ac -0.5",
             ngspice.NOISE_OPTIONS, ".control", "op", "ac lin 1 1k 1k",
             "let gm = abs(v(xop) - v(xon)) / 1e6", 'echo "unit_gm = $&gm"']
    for key, freq in NOISE_FREQS.items():
        lines += [f"noise v(xop,xon) vip lin 1 {freq:g} {freq:g}", "let vn = onoise_spectrum",
                  f'echo "vn_{key} = $&vn"', "destroy all"]
    lines += [".endc", ".end"]
    log = ngspice.run("\n".join(lines), corner.folder, "unit_noise")
    found = ngspice.values(log, "unit_gm", *(f"vn_{key}" for key in NOISE_FREQS))
    kelvin = corner.temp + 273.15
    return {key: (found[f"vn_{key}"] / 1e6) ** 2 / (4 * BOLTZMANN * kelvin * found["unit_gm"])
            for key in NOISE_FREQS}


def cm_step(corner, vtune):
    """Gm before and 0.1 us after the common-mode step, by two units on +-PROBE differential inputs."""
    rise = 5e-9
    copies = []
    for name, sign in (("a", 1), ("b", -1)):
        copies += [f"xgm{name} vdd 0 ip{name} in{name} op{name} on{name} vtune ctl{name} sub_en ib_replica vdref transconductor",
                   f"xcm{name} vdd 0 op{name} on{name} vcm2 ctl{name} ib_replica cmfb",
                   f"vop{name} op{name} hold2 0", f"von{name} on{name} hold2 0",
                   f"vip{name} ip{name} icm {sign * PROBE / 2:g}", f"vin{name} in{name} icm {-sign * PROBE / 2:g}"]
    deck = "\n".join([
        "* unit common-mode step", corner.preamble(), tuning.bias_block({"ib_replica"}), *copies,
        f"vstep icm hold1 pwl(0 0 {STEP_AT} 0 {STEP_AT + rise} {STEP})",
        "vsub sub_en 0 {vdd}", f"vvt vtune 0 {vtune:.6f}",
        ngspice.OPTIONS, ".save i(vopa) i(vona) i(vopb) i(vonb)",
        ".control", f"tran 1n {STEP_AT + 0.4e-6:g} 0 1n",
        "let gmt = ((i(vopa) - i(vona)) - (i(vopb) - i(vonb))) / " + f"{2 * PROBE:g}",
        "wrdata unit_cm_step.txt gmt", ".endc", ".end"])
    ngspice.run(deck, corner.folder, "unit_cm_step")
    time, (gm,) = measure.read_wrdata(corner.folder / "unit_cm_step.txt", 1)
    before = float(np.interp(STEP_AT - 50e-9, time, gm))
    after = float(np.interp(STEP_AT + rise + 0.1e-6, time, gm))
    return before, after


def output_conductance(corner, vtune):
    """Differential output conductance: outputs driven +-0.5 V AC about vcm2, inputs still."""
    deck = "\n".join([
        "* unit output conductance", corner.preamble(), tuning.bias_block({"ib_replica"}),
        *tuning.unit_lines(vtune), "vop outp hold2 dc 0 ac 0.5", "von outn hold2 dc 0 ac -0.5",
        "vip inp hold2 0", "vin inn hold2 0", ngspice.OPTIONS,
        ".control", "ac lin 1 1k 1k", "let go = abs(real(i(vop) - i(von)))",
        'echo "unit_go = $&go"', ".endc", ".end"])
    return ngspice.values(ngspice.run(deck, corner.folder, "unit_go"), "unit_go")["unit_go"]


def currents(corner, vtune):
    """(output branch current, whole unit current) in A: the branch as the current that one output
    sinks with the unit's sources off (cmc at vdd), the unit from its own supply."""
    deck = "\n".join([
        "* unit currents", corner.preamble(), tuning.bias_block({"ib_replica"}),
        "xgm vddu 0 inp inn outp outn vtune cmcoff sub_en ib_replica vdref transconductor",
        "vddu vddu 0 {vdd}", "vcmc cmcoff 0 {vdd}", "vop outp hold2 0", "von outn hold2 0",
        "vip inp hold2 0", "vin inn hold2 0", "vsub sub_en 0 {vdd}", f"vvt vtune 0 {vtune:.6f}",
        ngspice.OPTIONS,
        ".control", "op", "let branch = -(i(vop) + i(von)) / 2", 'echo "unit_branch = $&branch"',
        ".endc", ".end"])
    branch = ngspice.values(ngspice.run(deck, corner.folder, "unit_branch"), "unit_branch")["unit_branch"]
    deck = "\n".join([
        "* unit supply current", corner.preamble(), tuning.bias_block({"ib_replica"}),
        "xgm vddu 0 inp inn outp outn vtune ctl sub_en ib_replica vdref transconductor",
        "xcm vdd 0 outp outn vcm2 ctl ib_replica cmfb", "vddu vddu 0 {vdd}",
        "vop outp hold2 0", "von outn hold2 0", "vip inp hold2 0", "vin inn hold2 0",
        "vsub sub_en 0 {vdd}", f"vvt vtune 0 {vtune:.6f}", ngspice.OPTIONS,
        ".control", "op", "let total = -i(vddu)", 'echo "unit_total = $&total"', ".endc", ".end"])
    total = ngspice.values(ngspice.run(deck, corner.folder, "unit_total"), "unit_total")["unit_total"]
    return branch, total


def main():
    corner = ngspice.Corner()
    target = tuning.gm_target(corner)
    vtune = tuning.target_vtune(corner, VTUNE_WINDOW)
    gm = tuning.unit_gm(corner, [vtune])[0]
    print(f"gm_target_us = {target * 1e6:.4f}")
    print(f"unit_vtune_v = {vtune:.4f}")

    for key, value in noise_factors(corner, vtune).items():
        print(f"unit_noise_factor_{key} = {value:.3f}")

    # input common mode: per 100 mV about each node's level, and node 1 against node 2
    moves = []
    for node in ("vcm1", "vcm2"):
        low, high = (tuning.unit_gm(corner, [vtune], cm_offset=shift, cm_node=node)[0] for shift in (-0.05, 0.05))
        moves.append(abs(high / low - 1) * 100)
    print(f"gm_cm_pct_per_100mv = {max(moves):.3f}")
    at_vcm1 = tuning.unit_gm(corner, [vtune], cm_node="vcm1")[0]
    print(f"gm_vcm1_vcm2_pct = {abs(at_vcm1 / gm - 1) * 100:.3f}")
    before, after = cm_step(corner, vtune)
    print(f"gm_cm_step_pct = {abs(after / before - 1) * 100:.3f}")

    # tuning range through the real DAC
    ladder = tuning.dac_transfer(corner)
    gms = tuning.unit_gm(corner, list(ladder))
    print(f"gm_range_low_pct = {(target / gms[0] - 1) * 100:.3f}")
    print(f"gm_range_high_pct = {(gms[-1] / target - 1) * 100:.3f}")
    steps = gms[1:] / gms[:-1] - 1
    if np.any(steps <= 0):
        raise measure.MeasureError("Gm does not rise at every code")
    print(f"gm_step_pct = {steps.max() * 100:.3f}")

    go = output_conductance(corner, vtune)
    print(f"rout_x_gu = {gm / go:.1f}")
    branch, total = currents(corner, vtune)
    print(f"branch_current_ua = {branch * 1e6:.4f}")
    print(f"branch_i_over_gu_v = {branch / gm:.4f}")
    print(f"unit_current_ua = {total * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"gm_unit: {error}", file=sys.stderr)
        sys.exit(1)
