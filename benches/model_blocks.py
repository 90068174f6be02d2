"""Block runs at one corner that give the channel model its parameters, and the transistor shaper that
the model is held to. Every run includes the sign-off run's $SIGNOFF_HEADER and $SIGNOFF_NETLIST."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

import numpy as np

from lugsail import measure, model_params, ngspice, tuning

import enc  # .nodeset lines for a set of node voltages (benches/enc.py)
import gm_hd3  # the unit's HD3 deck (benches/gm_hd3.py)
import gm_unit  # the unit's noise deck (benches/gm_unit.py)

BOLTZMANN = 1.380649e-23
F0 = 160e3                  # the shaper's w0 / 2 pi: the frequency of the nodes' admittances
CLOAD = 100e-15             # the peak detector's load a side, nominal
CZ = "w=65.3u l=65.3u"      # one MIM of the CSA's Cz (32 of Cf's 11.5 um units)
STEP = 0.05                 # V: the CSA's step for 10 fC (Cf 200 fF)
EDGE = 10e-9
SOURCE_R = 1e3
STEP_AT = 0.3e-6
RECORD = 3.8e-6
CLOCK = 500e-9              # the search's clock
REST_DRIFT = 0.1e-3         # V: the two runs' largest difference before the step


def bits(corner, code):
    return [f"vd{bit} d{bit} 0 {corner.vdd if code >> bit & 1 else 0}" for bit in range(6)]


def gm_against_code(corner, vcm1=True):
    """vtune at the 64 DAC codes, and the unit's Gm and input-to-output capacitance there with its
    inputs at vcm2 and (unless vcm1 is False) at vcm1: (vtune, gm2, cf2, gm1, cf1)."""
    vtunes = tuning.dac_transfer(corner)
    gm2, cf2 = tuning.unit_gm(corner, vtunes, feedthrough=True)
    gm1, cf1 = tuning.unit_gm(corner, vtunes, cm_node="vcm1", feedthrough=True) if vcm1 else (None, None)
    if np.any(np.diff(gm2) <= 0):
        raise ngspice.SimulationError("the unit's Gm does not rise with the DAC code")
    return vtunes, gm2, cf2, gm1, cf1


LEVEL_CODES = (0, 16, 32, 48, 63)


def shaper_levels(corner, codes=LEVEL_CODES):
    """The shaper's own operating point with the tune DAC at each of these codes, from a 20 us
    transient: {code: (node 1's common mode, node 2's, ctl1, ctl2)}, V. Its nodes sit off vcm1 and vcm2
    by what their common-mode loops leave (tens of mV at the corners' ends), and its units with them."""
    lines = [f"* shaper levels", corner.preamble("spice/shaper.sp"),
             tuning.bias_block({"ib_shaper", "ib_dac"}),
             "xdac vdd 0 d0 d1 d2 d3 d4 d5 vtune ib_dac tune_dac", *bits(corner, 0),
             "vsub sub_en 0 {vdd}",
             "xshaper vdd 0 n1p n1n outp outn vtune sub_en vcm1 vcm2 ib_shaper vdref shaper",
             f"xcz n1p czin cap_cmim {CZ}", "vs czin 0 0.58",
             f"cloadp outp 0 {CLOAD:g}", f"cloadn outn 0 {CLOAD:g}",
             ngspice.OPTIONS, ".control", "optran 0 0 0 100n 20u 0"]
    for code in codes:
        lines += [f"alter vd{bit} = {corner.vdd if code >> bit & 1 else 0}" for bit in range(6)]
        lines += ["op", "let n1 = (v(n1p) + v(n1n)) / 2", "let n2 = (v(outp) + v(outn)) / 2",
                  f'echo "n1_{code} = $&n1"', f'echo "n2_{code} = $&n2"',
                  f'echo "ctl1_{code} = $&v(xshaper.ctl1)"', f'echo "ctl2_{code} = $&v(xshaper.ctl2)"']
    lines += [".endc", ".end"]
    text = ngspice.run("\n".join(lines), corner.folder, "shaper_levels", minutes=20)
    names = [f"{kind}_{code}" for code in codes for kind in ("n1", "n2", "ctl1", "ctl2")]
    found = ngspice.values(text, *names)
    return {code: tuple(found[f"{kind}_{code}"] for kind in ("n1", "n2", "ctl1", "ctl2")) for code in codes}


def levels_at_every_code(levels):
    """The measured levels interpolated over the 64 codes: four arrays (n1, n2, ctl1, ctl2)."""
    codes = sorted(levels)
    return [np.interp(np.arange(64), codes, [levels[code][k] for code in codes]) for k in range(4)]


def unit_gm_at_levels(corner, vtunes, inputs, outputs, cmc, name):
    """A unit's Gm and input-to-output capacitance at each vtune with its inputs, outputs and cmc held
    where the shaper holds them (arrays over the codes): (gm, cf). Its cmfb is kept for its share of the
    bias current, its control output left on a node of its own."""
    lines = [f"* unit Gm at the shaper's levels", corner.preamble(), tuning.bias_block({"ib_replica"}),
             "xgm vdd 0 inp inn outp outn vtune cmc sub_en ib_replica vdref transconductor",
             "xcm vdd 0 outp outn vcm2 ctl_spare ib_replica cmfb", "rspare ctl_spare 0 1meg",
             "vsub sub_en 0 {vdd}", "vvt vtune 0 0.8", "vcmc cmc 0 0.2",
             "vop outp 0 0.4", "von outn 0 0.4", "vicm icm 0 0.4",
             "vip inp icm dc 0 ac 0.5", "vin inn icm dc 0 ac -0.5", ngspice.OPTIONS, ".control"]
    for k, vtune in enumerate(vtunes):
        lines += [f"alter vvt = {vtune:.6f}", f"alter vcmc = {cmc[k]:.6f}", f"alter vop = {outputs[k]:.6f}",
                  f"alter von = {outputs[k]:.6f}", f"alter vicm = {inputs[k]:.6f}", "ac lin 1 1k 1k",
                  "let g = i(vop) - i(von)", "let gr = real(g)", "let cf = imag(g) / (2 * pi * 1e3)",
                  f'echo "gm_{k} = $&gr"', f'echo "cf_{k} = $&cf"']
    lines += [".endc", ".end"]
    text = ngspice.run("\n".join(lines), corner.folder, name)
    found = ngspice.values(text, *(f"{kind}_{k}" for k in range(len(vtunes)) for kind in ("gm", "cf")))
    gm = np.array([found[f"gm_{k}"] for k in range(len(vtunes))])
    if np.any(gm <= 0):
        raise ngspice.SimulationError(f"{name}: a unit's Gm at the shaper's levels is not positive")
    return gm, np.array([found[f"cf_{k}"] for k in range(len(vtunes))])


def output_conductance(corner, vtune, level):
    """A unit's differential output conductance a side with its cmfb (gates only), outputs driven
    +-0.5 V AC at F0 about this level ('hold1' or 'hold2'), inputs held there, S."""
    cm = "vcm2" if level == "hold2" else "vcm1"
    lines = ["* unit output conductance", corner.preamble(), tuning.bias_block({"ib_replica"}),
             f"vvt vtune 0 {vtune:.6f}", "vsub sub_en 0 {vdd}",
             "xgm vdd 0 inp inn outp outn vtune ctl sub_en ib_replica vdref transconductor",
             f"xcm vdd 0 outp outn {cm} ctl ib_replica cmfb",
             f"vop outp {level} dc 0 ac 0.5", f"von outn {level} dc 0 ac -0.5",
             f"vip inp {level} 0", f"vin inn {level} 0",
             ngspice.OPTIONS, ".control", f"ac lin 1 {F0:g} {F0:g}",
             "let g = -real(i(vop) - i(von))", 'echo "unit_g = $&g"', ".endc", ".end"]
    text = ngspice.run("\n".join(lines), corner.folder, f"unit_g_{level}")
    return ngspice.values(text, "unit_g")["unit_g"]


def node_admittance(corner, vtune, driven):
    """(G, C) a side of one node pair of the shaper at F0, driven +-0.5 V AC about its level with the
    other pair held at its own: every unit, cmfb, MIM and wire on it, Cz and the load excepted."""
    level = {1: ("hold1", "hold2"), 2: ("hold2", "hold1")}[driven]
    nets = {1: ("n1p", "n1n"), 2: ("outp", "outn")}
    drive, hold = nets[driven], nets[3 - driven]
    lines = ["* shaper node admittance", corner.preamble("spice/shaper.sp"), tuning.bias_block({"ib_shaper"}),
             f"vvt vtune 0 {vtune:.6f}", "vsub sub_en 0 {vdd}",
             "xshaper vdd 0 n1p n1n outp outn vtune sub_en vcm1 vcm2 ib_shaper vdref shaper",
             f"vdp {drive[0]} {level[0]} dc 0 ac 0.5", f"vdn {drive[1]} {level[0]} dc 0 ac -0.5",
             f"vhp {hold[0]} {level[1]} 0", f"vhn {hold[1]} {level[1]} 0",
             ngspice.OPTIONS, ".control", f"ac lin 1 {F0:g} {F0:g}",
             "let y = -(i(vdp) - i(vdn))", "let yr = real(y)", f"let yc = imag(y) / (2 * pi * {F0:g})",
             'echo "node_g = $&yr"', 'echo "node_c = $&yc"', ".endc", ".end"]
    text = ngspice.run("\n".join(lines), corner.folder, f"node{driven}_admittance")
    found = ngspice.values(text, "node_g", "node_c")
    if not 1e-12 < found["node_c"] < 20e-12:
        raise ngspice.SimulationError(f"node {driven} of the shaper reads {found['node_c']:.3g} F a side")
    return found["node_g"], found["node_c"]


def mim_capacitance(corner, sizes, name):
    """Total capacitance of these cap_cmim instances (parameter text each) at the corner, F."""
    if not sizes:
        return 0.0
    lines = [f"xc{k} top 0 cap_cmim {size}" for k, size in enumerate(sizes)]
    deck = "\n".join(["* MIM capacitance", corner.preamble(), *lines, "vtop top 0 dc 0 ac 1",
                      ".control", f"ac lin 1 {F0:g} {F0:g}", f"let c = -imag(i(vtop)) / (2 * pi * {F0:g})",
                      'echo "c_farad = $&c"', ".endc", ".end"])
    return ngspice.values(ngspice.run(deck, corner.folder, name), "c_farad")["c_farad"]


def csa_feedback_capacitance(corner):
    """Cf of the CSA at the corner: its MIM between out and in."""
    text = (corner.root / "spice/csa.sp").read_text()
    found = re.findall(r"(?im)^x\w+\s+out\s+in\s+cap_cmim\s+(.*?)\s*(?:;.*)?$", text)
    if len(found) != 1:
        raise ngspice.SimulationError("spice/csa.sp holds no single cap_cmim from out to in (Cf)")
    return mim_capacitance(corner, found, "cf")


def node_capacitances(corner, vtune, cz):
    """(C1, C2, g1, g2) a side, as the model takes them (C1 with Cz's half, C2 with its load): the
    capacitances from the shaper's own nodes, node
    1's loss from its admittance (no unit senses and drives node 1 at once), node 2's from its units'
    output conductance (its admittance holds G22's 4 Gu besides), counted from spice/shaper.sp."""
    nodes = model_params.shaper_nodes((corner.root / "spice/shaper.sp").read_text())
    g1, c1 = node_admittance(corner, vtune, 1)
    _, c2 = node_admittance(corner, vtune, 2)
    g2 = nodes[2]["outputs"] * output_conductance(corner, vtune, "hold2")
    return c1 + cz / 2, c2 + CLOAD, g1, g2


def cubic(corner, vtune):
    """(a3, HD3 dBc) of one unit at this vtune, from gm_hd3's transient."""
    gm_hd3.hd3(corner, vtune, name="model_hd3")
    time, (current,) = measure.read_wrdata(corner.folder / "model_hd3.txt", 1)
    keep = time >= 2 / gm_hd3.F0
    return model_params.cubic_from_record(time[keep], current[keep], gm_hd3.F0, gm_hd3.AMPLITUDE)


def shaper_tp(corner, code, name):
    """Peaking time of the transistor shaper with the tune DAC at this code, from the CSA's 10 fC step
    (a source through 1 kOhm into Cz, 10 ns edge), and the peak, V: the run with the step less the same
    run without it, both from the same 20 us transient's operating point, so that what is left of the
    start's settling cancels (at ss_cold Newton's operating point sat 0.38 V off node 2's rest, and the
    20 us transient's 4 mV off it)."""
    deck = "\n".join([
        f"* shaper and tune DAC at code {code}", corner.preamble("spice/shaper.sp"),
        tuning.bias_block({"ib_shaper", "ib_dac"}),
        "xdac vdd 0 d0 d1 d2 d3 d4 d5 vtune ib_dac tune_dac", *bits(corner, code),
        "vsub sub_en 0 {vdd}",
        "xshaper vdd 0 n1p n1n outp outn vtune sub_en vcm1 vcm2 ib_shaper vdref shaper",
        f"xcz n1p czin cap_cmim {CZ}", f".param step={STEP:g}",
        f"vs czs 0 pwl(0 0.58 {STEP_AT:g} 0.58 {STEP_AT + EDGE:g} {{0.58 + step}})",
        f"rs czs czin {SOURCE_R:g}",
        f"cloadp outp 0 {CLOAD:g}", f"cloadn outn 0 {CLOAD:g}",
        ngspice.OPTIONS, ".save v(outp) v(outn)",
        ".control", "optran 0 0 0 100n 20u 0",
        f"tran 2n {STEP_AT + RECORD:g} 0 2n", "let vout = v(outp) - v(outn)", f"wrdata {name}.txt vout",
        "alterparam step = 0", "reset", "optran 0 0 0 100n 20u 0",
        f"tran 2n {STEP_AT + RECORD:g} 0 2n", "let vrest = v(outp) - v(outn)",
        f"wrdata {name}_rest.txt vrest", ".endc", ".end"])
    ngspice.run(deck, corner.folder, name, minutes=20)
    time, (vout,) = measure.read_wrdata(corner.folder / f"{name}.txt", 1)
    rest_time, (rest,) = measure.read_wrdata(corner.folder / f"{name}_rest.txt", 1)
    pulse = vout - np.interp(time, rest_time, rest)
    before = np.abs(pulse[time <= STEP_AT]).max()
    if before > REST_DRIFT:
        raise ngspice.SimulationError(f"{name}: the runs with and without the step part by "
                                      f"{before * 1e3:.2f} mV before it")
    return measure.peaking_time(time, pulse, STEP_AT + EDGE / 2, STEP_AT + RECORD - 0.1e-6)


def replica_held(corner, code, name):
    """The replica's held difference at the strobe after one bit's sequence at this code, V: reset 2
    cycles, integrate 3, hold 1 with the chop, integrate 3, then sample; the strobe half a cycle on.
    Controls from 2 ns edges through kit buffers, as the logic's reach the replica in the channel."""
    t = CLOCK
    edges = {"l_rst": [(0, 1), (2 * t, 0)],
             "l_int": [(0, 0), (2 * t, 1), (5 * t, 0), (6 * t, 1), (9 * t, 0)],
             "l_chop": [(0, 0), (5 * t, 1)],
             "l_sample": [(0, 0), (9 * t, 1)],
             "l_strobe": [(0, 0), (9.5 * t, 1)]}
    sources = []
    for net, changes in edges.items():
        points = ["0", f"{{{changes[0][1]}*vdd}}"]
        for when, level in changes[1:]:
            before = 1 - level
            points += [f"{when + 1e-9:g}", f"{{{before}*vdd}}", f"{when + 3e-9:g}", f"{{{level}*vdd}}"]
        sources.append(f"v{net} {net} 0 pwl({' '.join(points)})")
    deck = "\n".join([
        f"* replica at code {code}", corner.preamble("spice/replica.sp", stdcells=True),
        tuning.bias_block({"ib_replica", "ib_dac", "ib_cmp"}), *bits(corner, code),
        "xdac vdd 0 d0 d1 d2 d3 d4 d5 vtune ib_dac tune_dac",
        "xreplica vdd 0 vtune sub_en vcm2 vrefp vrefn vthp vthn rep_rst rep_int rep_chop ib_replica "
        "rep_outp rep_outn vdref replica",
        "xcmp vdd 0 rep_outp rep_outn vcm2 sample strobe cmp_outp cmp_outn ib_cmp comparator",
        "vsub sub_en 0 {vdd}", *sources,
        "xbr rep_rst l_rst vdd 0 sg13g2_buf_1", "xbi rep_int l_int vdd 0 sg13g2_buf_1",
        "xbh rep_chop l_chop vdd 0 sg13g2_buf_1", "xbm sample l_sample vdd 0 sg13g2_buf_1",
        "xbs strobe l_strobe vdd 0 sg13g2_buf_1",
        ".options reltol=1e-4 rshunt=1e12 klu",
        ".nodeset v(rep_outp)=0.30 v(rep_outn)=0.50",
        ".save v(rep_outp) v(rep_outn) v(strobe) v(vrefp) v(vrefn) v(vthp) v(vthn)",
        ".control", f"tran 2n {10 * t:g} 0 2n",
        "let vheld = v(rep_outp) - v(rep_outn)", "let vref = v(vrefp) - v(vrefn)",
        "let vthd = v(vthp) - v(vthn)", "let half = vecmax(v(strobe)) / 2", "set halfs = $&half",
        "meas tran tstrobe when v(strobe)=$halfs rise=1",
        "meas tran held find vheld at=tstrobe",
        "meas tran dvref find vref at=tstrobe",
        "meas tran vth find vthd at=tstrobe",
        'echo "held_v = $&held"', 'echo "dvref_v = $&dvref"', 'echo "vth_v = $&vth"',
        ".endc", ".end"])
    text = ngspice.run(deck, corner.folder, name, minutes=20)
    return ngspice.values(text, "held_v", "dvref_v", "vth_v")


def deck_body(corner, path):
    """A bench deck of the project as the sign-off run would read it: its title, then this corner's
    preamble with the kit's standard cells, then its lines with the project's .include files typed in."""
    lines = (corner.root / path).read_text().splitlines()
    kept = []
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            kept += (corner.root / line.split()[1]).read_text().splitlines()
        else:
            kept.append(line)
    return "\n".join([lines[0], corner.preamble(stdcells=True), *kept])


def comparator_offset(corner):
    """The cmp_offset deck at this corner (and sample): offset_mv."""
    text = ngspice.run(deck_body(corner, "benches/cmp_offset.sp"), corner.folder, "cmp_offset", minutes=20)
    return ngspice.values(text, "offset_mv")["offset_mv"]


# The gm_ratio deck's operating point: a 20 us transient (Newton and gmin stepping fail on its extracted
# units). Each of its four ac analyses finds its own point, so the runs below find it once by the transient,
# then give every node's voltage there to Newton as a .nodeset (about 10 s a point, against 60)
GM_RATIO_SETTLE = "optran 0 0 0 100n 20u 0"
GM_RATIO_NEWTON = "optran 1 0 0 100n 20u 0"
GM_RATIO_FIGURES = ("cr_farad", "known_shift_pct", "known_reading_pct", "w0_rad_s", "k_rad_s", "ratio_error_pct")


def gm_ratio_figures(corner):
    """The gm_ratio deck at this corner (and sample), as GM_RATIO_FIGURES: one run finds the operating
    point by the deck's transient and writes it; a second runs the deck's analyses from it."""
    body = deck_body(corner, "benches/gm_ratio.sp")
    circuit, control = body.split("\n.control\n", 1)
    if control.count(GM_RATIO_SETTLE) != 1 or "\n.control" in control:
        raise ngspice.SimulationError("the gm_ratio deck has not one .control block starting from "
                                      f"'{GM_RATIO_SETTLE}'")
    ngspice.run("\n".join([circuit, ".control", GM_RATIO_SETTLE, "op", "set filetype=ascii",
                           "write gm_ratio_op.raw", ".endc", ".end"]), corner.folder, "gm_ratio_op", minutes=20)
    nodes = ngspice.node_voltages(corner.folder / "gm_ratio_op.raw")
    deck = "\n".join([circuit, enc.nodeset(nodes, "the operating point of gm_ratio_op"),
                      ".control", control.replace(GM_RATIO_SETTLE, GM_RATIO_NEWTON)])
    text = ngspice.run(deck, corner.folder, "gm_ratio", minutes=20)
    return ngspice.values(text, *GM_RATIO_FIGURES)


def bias_levels(corner):
    """The bias block's differential reference and threshold, V: (vrefp - vrefn, vthp - vthn)."""
    deck = "\n".join(["* bias levels", corner.preamble(), tuning.bias_block(set()), ngspice.OPTIONS,
                       ".control", "op", "let dvref = v(vrefp) - v(vrefn)", "let vth = v(vthp) - v(vthn)",
                       'echo "dvref_v = $&dvref"', 'echo "vth_v = $&vth"', ".endc", ".end"])
    found = ngspice.values(ngspice.run(deck, corner.folder, "bias_levels"), "dvref_v", "vth_v")
    return found["dvref_v"], found["vth_v"]


def comparator_noise(corner):
    """The comparator preamp's output noise, 1 kHz to 1 GHz, over its gain at 1 kHz: its input-referred
    rms noise, V, with sample high and the strobe low (the latch's own noise is left out)."""
    deck = "\n".join([
        "* comparator noise", corner.preamble(stdcells=True), tuning.bias_block({"ib_cmp"}),
        "xcmp vdd 0 cinp cinn vcm2 sample strobe outp outn ib_cmp comparator",
        "xbo1 bo1 outp vdd 0 sg13g2_buf_1", "xbo2 bo2 outn vdd 0 sg13g2_buf_1",
        "vsample sample 0 {vdd}", "vstrobe strobe 0 0",
        "vip cinp hold2 dc 0 ac 1", "vin cinn hold2 0",
        ngspice.NOISE_OPTIONS, ".control", "ac lin 1 1k 1k",
        "let gain = abs(v(xcmp.ap) - v(xcmp.an))", "set gain_text = $&gain",
        "noise v(xcmp.ap, xcmp.an) vip dec 20 1k 1g",
        "setplot noise2", "let vn = onoise_total / $gain_text",
        'echo "cmp_gain = $gain_text"', 'echo "cmp_noise_v = $&vn"', ".endc", ".end"])
    text = ngspice.run(deck, corner.folder, "cmp_noise")
    found = ngspice.values(text, "cmp_gain", "cmp_noise_v")
    if found["cmp_gain"] < 1:
        raise ngspice.SimulationError(f"the comparator's preamp reads a gain of {found['cmp_gain']:.3g}")
    return found["cmp_noise_v"]


def unit_current_noise(corner, vtune, gm):
    """One unit's differential output current noise density, A^2/Hz, at 1 MHz (gm_unit's noise deck)."""
    factors = gm_unit.noise_factors(corner, vtune)
    return factors["1m"] * 4 * BOLTZMANN * (corner.temp + 273.15) * gm
