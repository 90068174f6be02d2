"""The vtune and DAC code that start-up calibration would pick at a corner, found by block runs."""

import re

import numpy as np

from lugsail import measure, ngspice

# Calibration sets N Gu / Cr = Vth / (dVref T) for the replica's N integrating units: 201.8 mV / (67.1 mV x 3 us)
GM_PER_FARAD = 0.2018 / (0.0671 * 3e-6)

BIAS = ("xbias vdd 0 iref ib_csa ib_servo ib_shaper ib_replica ib_dac ib_cmp vref vcm1 vcm2 vrefp vrefn vthp vthn vdref bias\n"
        "vdd vdd 0 {vdd}\nvrefsup refsup 0 {vdd}\niiref refsup iref dc 10u\nrrefsrc iref 0 10meg\n")

# Bench copies of the node levels for the sources that hold a unit's outputs and bias its inputs: the
# unit's common-mode and even-order output currents would otherwise flow into the bias block's taps
HOLD = "ehold1 hold1 0 vcm1 0 1\nehold2 hold2 0 vcm2 0 1\n"

# A kit diode as the consumer of each bias output that a deck leaves unused
UNUSED = "xload_{0} {0} {0} 0 0 sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u\n"


def bias_block(used):
    """The bias block with its bench reference, the node levels vcm1, vcm2 and vdref, and a diode on
    each current output not in used."""
    outputs = ["ib_csa", "ib_servo", "ib_shaper", "ib_replica", "ib_dac", "ib_cmp"]
    return BIAS + HOLD + "".join(UNUSED.format(name) for name in outputs if name not in used)


def integrating_units(corner):
    """How many unit transconductors of the replica integrate onto Cr: those whose inputs are the chopper's."""
    text = (corner.root / "spice/replica.sp").read_text()
    count = len(re.findall(r"(?im)^x\w+\s+vdd\s+vss\s+ina\s+inb\s+.*\stransconductor\s*(?:;.*)?$", text))
    if count == 0:
        raise ngspice.SimulationError("spice/replica.sp holds no unit transconductor on ina, inb")
    return count


def replica_capacitance(corner):
    """Cr of one side at this corner: the replica's MIMs on outp, simulated."""
    text = (corner.root / "spice/replica.sp").read_text()
    mims = re.findall(r"(?im)^(x\w+)\s+outp\s+vss\s+cap_cmim\s+(.*?)\s*(?:;.*)?$", text)
    if not mims:
        raise ngspice.SimulationError("spice/replica.sp holds no cap_cmim on outp")
    lines = [f"{name} top 0 cap_cmim {size}" for name, size in mims]
    deck = "\n".join(["* Cr at the corner", corner.preamble(), *lines, "vtop top 0 dc 0 ac 1",
                      ".control", "ac lin 1 1meg 1meg", "let c = -imag(i(vtop)) / (2 * pi * 1e6)",
                      'echo "cr_farad = $&c"', ".endc", ".end"])
    log = ngspice.run(deck, corner.folder, "cr")
    return ngspice.values(log, "cr_farad")["cr_farad"]


def unit_lines(vtune, sub_en=True):
    """One unit transconductor with its own cmfb, fed from the bias block's replica current, at vtune:
    the harness of every block bench of the unit (outputs and inputs are the caller's)."""
    enable = "{vdd}" if sub_en else "0"
    return ["xgm vdd 0 inp inn outp outn vtune ctl sub_en ib_replica vdref transconductor",
            "xcm vdd 0 outp outn vcm2 ctl ib_replica cmfb",
            f"vsub sub_en 0 {enable}", f"vvt vtune 0 {vtune:.6f}"]


def unit_gm(corner, vtunes, sub_en=True, cm_offset=0.0, cm_node="vcm2", feedthrough=False):
    """Gm of one unit transconductor against vtune, with its cmfb, outputs held at vcm2 (a bench copy).

    Gm = (i(outp) - i(outn)) / (v(inp) - v(inn)) with currents into the outputs, from a small-signal
    analysis at each vtune (inputs at cm_node + cm_offset, 1 V differential AC). With feedthrough, also
    the capacitance that couples the inputs to the outputs alongside Gm, Im(i) / w: returns (gm, cf).
    """
    lines = ["* unit Gm against vtune", corner.preamble(), bias_block({"ib_replica"}),
             *unit_lines(0.8, sub_en),
             "vop outp hold2 0", "von outn hold2 0",
             f"vicm icm {cm_node.replace('vcm', 'hold')} {cm_offset:g}",
             "vip inp icm dc 0 ac 0.5", "vin inn icm dc 0 ac -0.5",
             ngspice.OPTIONS,
             ".control"]
    for k, vtune in enumerate(vtunes):
        lines += [f"alter vvt = {vtune:.6f}", "ac lin 1 1k 1k",
                  "let gm = real(i(vop) - i(von))",
                  f'echo "gm_{k} = $&gm"']
        if feedthrough:
            lines += ["let cf = imag(i(vop) - i(von)) / (2 * pi * 1e3)", f'echo "cf_{k} = $&cf"']
    lines += [".endc", ".end"]
    name = ("unit_gm" if sub_en else "unit_gm_off") + (f"_cm{cm_offset * 1e3:+.0f}mv" if cm_offset else "")
    name += "" if cm_node == "vcm2" else f"_{cm_node}"
    log = ngspice.run("\n".join(lines), corner.folder, name)
    found = ngspice.values(log, *(f"gm_{k}" for k in range(len(vtunes))))
    gm = np.array([found[f"gm_{k}"] for k in range(len(vtunes))])
    if not feedthrough:
        return gm
    found = ngspice.values(log, *(f"cf_{k}" for k in range(len(vtunes))))
    return gm, np.array([found[f"cf_{k}"] for k in range(len(vtunes))])


def dac_transfer(corner):
    """vtune at each of the 64 codes."""
    lines = ["* DAC transfer", corner.preamble(), bias_block({"ib_dac"}),
             "xdac vdd 0 d0 d1 d2 d3 d4 d5 vtune ib_dac tune_dac",
             *(f"vd{bit} d{bit} 0 0" for bit in range(6)), ".control"]
    for code in range(64):
        lines += [f"alter vd{bit} = {corner.vdd if code >> bit & 1 else 0}" for bit in range(6)]
        lines += ["op", f'echo "vtune_{code} = $&v(vtune)"']
    lines += [".endc", ".end"]
    log = ngspice.run("\n".join(lines), corner.folder, "dac")
    found = ngspice.values(log, *(f"vtune_{code}" for code in range(64)))
    return np.array([found[f"vtune_{code}"] for code in range(64)])


def gm_target(corner):
    """The unit Gm that calibration aims at here: Cr Vth / (N dVref T)."""
    return GM_PER_FARAD * replica_capacitance(corner) / integrating_units(corner)


def target_vtune(corner, window, sub_en=True):
    """The vtune at which one unit's Gm meets the calibration target Gu = Cr Vth / (N dVref T) here.

    Where the target lies beyond the unit's Gm over the window, calibration would end at that end of
    its range: the window's end is returned and a line 'vtune_at_window_end = 1' is printed, so the
    bench's figures are those of the channel as it would be, and the miss is visible.
    """
    target = gm_target(corner)
    vtunes = np.linspace(window[0], window[1], 12)
    gms = unit_gm(corner, vtunes, sub_en)
    if target > gms.max() or target < gms.min():
        print("vtune_at_window_end = 1")
        print(f"gm_target_over_reach = {target / (gms.max() if target > gms.max() else gms.min()):.4f}")
        return float(window[1] if target > gms.max() else window[0])
    return measure.vtune_for_target(vtunes, gms, target)


def calibrated_point(corner, window):
    """(code, vtune at that code, target vtune) that calibration would reach at this corner; a target
    beyond the window ends at the nearest code, as the search would."""
    vtune_target = target_vtune(corner, window)
    ladder = dac_transfer(corner)
    code = int(np.argmin(np.abs(ladder - vtune_target)))
    return code, float(ladder[code]), vtune_target
