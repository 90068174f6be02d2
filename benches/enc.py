"""ENC of the front end with the diode, at the code that calibration would reach at this corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

import math
import re

import numpy as np

from lugsail import measure, ngspice, noise, tuning

# Window of vtune searched for the calibration target
VTUNE_WINDOW = (0.55, 1.10)

CHARGE = 10e-15

# Breakdown of the same .noise run by instance path: the diode, the reset Mf and its copies Mz, Mz'
# and the I0 sink are the parallel noise; the rest of the CSA and its servo; the shaper's units,
# cmfbs and node-1 sink; bias, DAC and anything else last.
PARALLEL = ("xdet", "xcsa.xfeedback.xmf", "xcsa.xfeedback.xmz", "xcsa.xamp.xm0a", "xcsa.xamp.xp0",
            "xcsa.xamp.xn0")
GROUPS = [("parallel", lambda path: path.startswith(PARALLEL)),
          ("csa", lambda path: path.startswith(("xcsa.", "xservo."))),
          ("shaper", lambda path: path.startswith("xshaper.")),
          ("other", lambda path: True)]
PULSE_AT = 2e-6


# Guesses for the operating point: Newton converges only from near the working state of the CSA's
# loop, which moves with corner and leakage, so each is tried in turn: (in, csa_out, vg, node 1, CSA
# first node or None). The first is the state that csa_loop finds at 85 C (node 1 held at vcm1); at
# ss_hot the whole front end also has a latched solution (CSA railed, in near 0 V) that gmin and source
# stepping fall into from the others. A 1 TOhm shunt on every node (rshunt, noiseless) helps; it adds
# 0.3 pA to the CSA input's 20 pA or more.
GUESSES = ((0.272, 0.5787, 0.2086, 0.3785, None),
           *((0.27, 0.58, vg, 0.38, 0.24) for vg in (0.26, 0.22, 0.20, 0.24, 0.28, 0.18, 0.30, 0.16)))


def front_end(corner, code, guess):
    v_in, v_out, v_g, v_node1, v_n1 = guess
    first = f" v(xcsa.xamp.n1)={v_n1:g}" if v_n1 is not None else ""
    bits = "\n".join(f"vd{bit} d{bit} 0 {corner.vdd if code >> bit & 1 else 0}" for bit in range(6))
    return "\n".join([
        corner.preamble("spice/shaper.sp", "benches/detector.inc"),
        tuning.bias_block({"ib_csa", "ib_servo", "ib_shaper", "ib_dac"}),
        "xcsa vdd 0 in csa_out vg pzp pzn vref ib_csa csa",
        "xservo vdd 0 csa_out vref vg ib_servo servo",
        "xshaper vdd 0 pzp pzn outp outn vtune sub_en vcm1 vcm2 ib_shaper vdref shaper",
        "xdac vdd 0 d0 d1 d2 d3 d4 d5 vtune ib_dac tune_dac", bits,
        "vsub sub_en 0 {vdd}", "xdet in detector", "cloadp outp 0 100f", "cloadn outn 0 100f",
        ".options method=gear reltol=1e-4 rshunt=1e12",
        "* operating-point guesses near the working state (the CSA's loop and the common-mode loops)",
        f".nodeset v(in)={v_in:g} v(csa_out)={v_out:g} v(vg)={v_g:g}{first} v(pzp)={v_node1:g} v(pzn)={v_node1:g} "
        "v(outp)=0.40 v(outn)=0.40",
        "* the CSA's bias filters, and node 1's loop near the state that Mz's hot current gives it (cmfb ctl1",
        "* well above node 2's ctl2, the class-AB sink just conducting): guessing ctl1 at node 2's level or the",
        "* sink off left gmin and source stepping in a state with the CSA railed at ss_hot",
        ".nodeset v(xcsa.xamp.vbaf)=0.5 v(xcsa.xamp.vbpf)=0.8 v(xcsa.xamp.vbcf)=0.5",
        ".nodeset v(xshaper.ctl1)=0.26 v(xshaper.ctl2)=0.19 v(xshaper.ab)=0.1"])


# Stand-ins for the bias block's vref and vcm1 in the CSA-alone deck (the ladder's levels at tt)
VREF = 0.5825
VCM1 = 0.3785


def nodeset(nodes, title):
    """.nodeset lines for {node: volts}, under a comment line."""
    return "\n".join([f"* {title}", *(f".nodeset v({node})={value:.6g}" for node, value in sorted(nodes.items()))])


def op_nodes(corner, circuit, name, dc_only=True, settle=None):
    """Node voltages of one operating point of this circuit (its own lines, no control block); None
    where ngspice fell back to a transient operating point and dc_only is set. With settle (seconds),
    the point is where a transient of that length settles (ngspice's optran)."""
    point = [f"optran 0 0 0 {settle / 600:g} {settle:g} 0"] if settle else []
    log = ngspice.run("\n".join([f"* {name}", circuit, ".control", *point, "op", "set filetype=ascii",
                                 f"write {name}.raw", ".endc", ".end"]), corner.folder, name)
    if dc_only and "Transient op started" in log:
        return None
    return ngspice.node_voltages(corner.folder / f"{name}.raw")


def csa_alone(corner):
    """The CSA and servo alone with node 1 held at vcm1 and stand-ins for the bias (csa_loop's front
    end): Newton converges from its guesses where the whole front end does not (ss_cold)."""
    circuit = "\n".join([
        corner.preamble("benches/detector.inc"), "vdd vdd 0 {vdd}", "xdet in detector",
        "iib vdd ib 10u", "rib vdd ib 50meg", "iibs vdd ibs 1u", "ribs vdd ibs 50meg",
        f"vrefsrc vrefl 0 {VREF}", "rrefsrc vrefl vref 20k", f"vpzp pzp 0 {VCM1}", f"vpzn pzn 0 {VCM1}",
        "xcsa vdd 0 in csa_out vg pzp pzn vref ib csa", "xservo vdd 0 csa_out vref vg ibs servo",
        ".options method=gear reltol=1e-4",
        ".nodeset v(in)=0.28 v(csa_out)=0.58 v(vg)=0.24",
        ".nodeset v(xcsa.xamp.vbaf)=0.5 v(xcsa.xamp.vbpf)=0.8 v(xcsa.xamp.vbcf)=0.5"])
    nodes = op_nodes(corner, circuit, "csa_alone")
    if nodes is None:
        raise ngspice.SimulationError("no DC operating point of the CSA alone")
    return {node: value for node, value in nodes.items()
            if node.startswith(("xcsa.", "xservo.")) or node in ("in", "csa_out", "vg")}


# The pinned front end's state from a settled transient: at ss_cold the shaper's first DC solution can be
# an unstable one (node 1 some 30 mV above vcm1, or near 0.16 V), from which no guess reaches the front end
PINNED_SETTLE = 60e-6


def converging_front_end(corner, code, label="enc"):
    """The front end with guesses from which ngspice finds a DC operating point (not a transient one,
    which would leave the servo unsettled). First, in two steps, the CSA alone with its loop pinned by
    sources in the front end while the rest finds its state, then every node of that as the guess with
    the pins taken out; where that fails, the first of GUESSES that converges. Returns the circuit and
    the node voltages of its operating point."""
    try:
        csa = csa_alone(corner)
    except ngspice.SimulationError:
        csa = None
    if csa is not None:
        bare = re.sub(r"(?m)^\.nodeset.*$", "", front_end(corner, code, GUESSES[0]))
        pins = [f"vpin_{node} {node} 0 {csa[node]:.6g}" for node in ("in", "csa_out", "vg")]
        pinned = op_nodes(corner, "\n".join([bare, *pins, nodeset(csa, "the CSA alone")]),
                          f"{label}_op_pinned", dc_only=False, settle=PINNED_SETTLE)
        circuit = "\n".join([bare, nodeset({**pinned, **csa},
                                            "the front end with its CSA pinned, and the CSA alone")])
        nodes = op_nodes(corner, circuit, f"{label}_op")
        if nodes is not None:
            print(f"{label}_from_csa_alone = 1")
            return circuit, nodes
    for guess in GUESSES:
        circuit = front_end(corner, code, guess)
        nodes = op_nodes(corner, circuit, f"{label}_op")
        if nodes is not None:
            print(f"{label}_vg_guess_v = {guess[2]:g}")
            return circuit, nodes
    raise ngspice.SimulationError("no DC operating point of the front end from the CSA alone, nor from any guess")


def main():
    corner = ngspice.Corner()
    code, vtune, _ = tuning.calibrated_point(corner, VTUNE_WINDOW)
    circuit, _ = converging_front_end(corner, code)

    # one .noise run: the total spectrum and every device's own (pts_per_summary 1), into a raw file
    noise_deck = "\n".join(["* front-end noise", circuit, "iinj in 0 dc 0 ac 1", ".control", "op",
                       "noise v(outp,outn) iinj dec 20 100 100meg 1", "setplot noise1",
                       "set filetype=ascii", "write enc_noise.raw", ".endc", ".end"])
    log = ngspice.run(noise_deck, corner.folder, "enc_noise")
    if "Transient op started" in log:
        raise ngspice.SimulationError("enc_noise: no DC operating point (ngspice fell back to a transient one)")
    vectors = noise.read_ascii_raw(corner.folder / "enc_noise.raw")
    freq, density = vectors["frequency"], vectors["onoise_spectrum"]

    width = 10e-9
    pulse = (f"iinj in 0 pwl(0 0 {PULSE_AT} 0 {PULSE_AT + 1e-9} {CHARGE / width} "
             f"{PULSE_AT + width} {CHARGE / width} {PULSE_AT + width + 1e-9} 0)")
    gain = "\n".join(["* front-end pulse", circuit, pulse, ".save v(outp) v(outn)", ".control",
                      "tran 5n 8u 0 10n", "let vdiff = v(outp) - v(outn)", "wrdata enc_pulse.txt vdiff",
                      ".endc", ".end"])
    ngspice.run(gain, corner.folder, "enc_pulse")
    time, (vdiff,) = measure.read_wrdata(corner.folder / "enc_pulse.txt", 1)
    baseline = float(np.interp(PULSE_AT - 0.1e-6, time, vdiff))
    centroid = PULSE_AT + (width + 1e-9) / 2
    _, height = measure.peaking_time(time, vdiff - baseline, centroid, centroid + 4e-6)

    enc = measure.enc_electrons(freq, density, height / CHARGE)
    print(f"enc_e = {enc:.2f}")
    parts = noise.noise_groups(freq, vectors, GROUPS)
    for name, power in parts.items():
        print(f"enc_{name}_e = {math.sqrt(power) / (height / CHARGE) / measure.ELECTRON:.2f}")
    print(f"enc_code = {code}")
    print(f"enc_vtune_v = {vtune:.4f}")
    print(f"enc_gain_mv_fc = {height / CHARGE * 1e-15 * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"enc: {error}", file=sys.stderr)
        sys.exit(1)
