#!/usr/bin/env python3
"""Types out spice/tune_dac.sp: graded rppd string, NMOS switch tree, buffer with a gain of GAIN.

The window and its grading are set here:
  V_LO, V_HI  vtune at code 0 and code 63 at tt
  V_T         threshold of the grading: each step is the same fraction of (vtune - V_T)
  GAIN        the buffer's gain (two equal rppd halves for 2): the string works at vtune / GAIN,
              low enough for NMOS switches, a PMOS input pair and a PMOS string source with
              headroom at 1.08 V, while vtune reaches 1.05 V
  OFFSET_LO, OFFSET_HI  measured at tt (dac_loop): vtune - GAIN * tap at code 0 and code 63
  I_STRING    string current at tt as simulated (the PMOS source's 2 uA nominal)
Run `python3 spice/gen_tune_dac.py` from the repository root after changing them, then check
the window with dac_loop at tt (vtune_min_v, vtune_max_v) and refit OFFSET_* / I_STRING if needed.
The window is I_STRING x rppd x GAIN: it follows the rppd sheet (+-10% at wcs/bcs) and its tc.
"""

from pathlib import Path

# Window and grading
V_LO = 0.608            # vtune at code 0, tt
V_HI = 0.945            # vtune at code 63, tt
V_T = 0.360             # unit Gm ~ (vtune - V_T), V_T 0.33 to 0.41 V over the corners
CODES = 64
GAIN = 2                # buffer gain, integer: feedback of GAIN equal rppd units (GAIN-1 above, 1 below)
# Measured at tt (dac_loop bench): vtune minus GAIN x tap at each end, and the string's current
OFFSET_LO = 0.00275
OFFSET_HI = 0.0015
I_STRING = 2.2034e-6    # string current at tt

# rppd, fitted at tt 25 C: R = R_HEAD + R_PER_UM * l (w = 1 um); w = 0.5 um for the feedback units
RPPD_W = 1.0
R_HEAD = 70.3
R_PER_UM = 256.8
R_HEAD_05 = 140.0       # w = 0.5 um: 2 x 35 um-ohm / 0.5 um heads
R_PER_UM_05 = 260.0 / 0.506
BOTTOM_PIECES = 10      # the bottom resistor (vss to code 0) as equal pieces
R_FB_UNIT = 500e3       # feedback unit: GAIN units, GAIN x 500 k across vtune (<= 1.05 uA at 1.05 V):
                        # little of the load's current goes to the divider near the rail

# Kit MOS junction geometry (the kit's own defaults): end diffusion z1, shared z2
Z1, Z2 = 0.34, 0.38


def junctions(w, ng):
    """as, ad, ps, pd in um and um^2 for total width w over ng fingers, as the kit computes them."""
    wf = w / ng
    if ng % 2:
        a = wf * (Z1 + (ng - 1) / 2 * Z2)
        p = 2 * (wf * ((ng - 1) / 2 + 1) + Z1 + (ng - 1) / 2 * Z2)
        return a, a, p, p
    a_s = wf * (2 * Z1 + max(0, (ng - 2) / 2) * Z2)
    a_d = wf * Z2 / 2 * ng
    p_s = 2 * (wf * (2 + max(ng - 2, 0) / 2) + 2 * Z1 + max(ng - 2, 0) / 2 * Z2)
    p_d = (wf + Z2) * ng
    return a_s, a_d, p_s, p_d


def mos(name, kind, d, g, s, b, w, l, ng=1, why=""):
    a_s, a_d, p_s, p_d = junctions(w, ng)
    line = (f"x{name} {d} {g} {s} {b} sg13_lv_{kind} w={w:g}u l={l:g}u ng={ng} "
            f"as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u")
    return line + (f" $ {why}" if why else "")


def rppd(name, a, b, resistance, why=""):
    length = (resistance - R_HEAD) / R_PER_UM
    line = f"x{name} {a} {b} vss rppd w={RPPD_W:g}u l={length:.4f}u"
    return line + (f" $ {why}" if why else ""), length


def rppd05(name, a, b, resistance, why=""):
    length = (resistance - R_HEAD_05) / R_PER_UM_05
    line = f"x{name} {a} {b} vss rppd w=0.5u l={length:.2f}u"
    return line + (f" $ {why}" if why else "")


def cap(name, a, b, farad, why=""):
    side = (farad / 1.5e-15) ** 0.5
    return f"x{name} {a} {b} cap_cmim w={side:.2f}u l={side:.2f}u" + (f" $ {why}" if why else "")


def taps():
    """Buffer output wanted at each code: equal steps of log(vtune - V_T)."""
    ratio = ((V_HI - V_T) / (V_LO - V_T)) ** (1 / (CODES - 1))
    return [V_T + (V_LO - V_T) * ratio ** k for k in range(CODES)], ratio


def string_lines():
    wanted, ratio = taps()
    # buffer offset taken out linearly between the ends, then divided by the buffer's gain
    span = V_HI - V_LO
    tap_v = [(v - (OFFSET_LO + (OFFSET_HI - OFFSET_LO) * (v - V_LO) / span)) / GAIN for v in wanted]
    lines = [f"* string: {CODES} taps at vtune / {GAIN}; vtune at code k = {V_T:g} + {V_LO - V_T:g} * "
             f"{ratio:.5f}^k V (each step {100 * (ratio - 1):.2f}% of vtune - {V_T:g} V), "
             f"{I_STRING * 1e6:g} uA",
             f"* taps {tap_v[0]:.4f} V (code 0) to {tap_v[-1]:.4f} V (code 63) at tt"]
    bottom = tap_v[0] / I_STRING
    piece = bottom / BOTTOM_PIECES
    nodes = ["vss"] + [f"rb{i}" for i in range(1, BOTTOM_PIECES)] + ["t0"]
    total_l = 0.0
    for i in range(BOTTOM_PIECES):
        line, length = rppd(f"rb{i}", nodes[i + 1], nodes[i], piece,
                            f"bottom {bottom / 1e3:.1f}k sets code 0" if i == 0 else "")
        total_l += length
        lines.append(line)
    for k in range(CODES - 1):
        seg = (tap_v[k + 1] - tap_v[k]) / I_STRING
        line, length = rppd(f"rs{k}", f"t{k + 1}", f"t{k}", seg,
                            "graded step" if k in (0, CODES - 2) else "")
        total_l += length
        lines.append(line)
    return lines, tap_v, total_l


def tree_lines():
    lines = ["* binary switch tree of NMOS switches (taps <= 0.6 V: >= 0.48 V of gate drive at 1.08 V),",
             "* d0 picks within a pair, d5 last; l = 0.25 um for low leakage at 85 C"]
    below = [f"t{k}" for k in range(CODES)]
    for bit in range(6):
        above = [f"s{bit + 1}_{j}" for j in range(len(below) // 2)] if bit < 5 else ["vsel"]
        for j, node in enumerate(above):
            low, high = below[2 * j], below[2 * j + 1]
            first = bit == 0 and j == 0
            lines.append(mos(f"n{bit}_{j}l", "nmos", node, f"db{bit}", low, "vss", 0.5, 0.25,
                             why="on when the bit is 0" if first else ""))
            lines.append(mos(f"n{bit}_{j}h", "nmos", node, f"d{bit}", high, "vss", 0.5, 0.25,
                             why="on when the bit is 1" if first else ""))
        below = above
    lines.append("* bit complements")
    for bit in range(6):
        lines.append(mos(f"ni{bit}", "nmos", f"db{bit}", f"d{bit}", "vss", "vss", 0.5, 0.13,
                         why="inverter" if bit == 0 else ""))
        lines.append(mos(f"pi{bit}", "pmos", f"db{bit}", f"d{bit}", "vdd", "vdd", 1.0, 0.13))
    return lines


def bias_lines():
    return [
        "* bias: ib 2 uA into a diode; mirrors in whole unit fingers (narrow-width effects track)",
        "* NMOS mirrors stacked (two 2 um lengths in series, gates common): the halo-doped 2 um",
        "* device alone gave 19% more current at 0.8 V than its diode at 0.3 V",
        mos("mb1", "nmos", "ib", "ib", "ibm", "vss", 2, 2, ng=2, why="ib diode 2 uA, two 1u fingers: mirrors in whole 1u fingers"),
        mos("mb2", "nmos", "ibm", "ib", "vss", "vss", 2, 2, ng=2, why="lower half of the diode"),
        mos("mr1", "nmos", "pr", "ib", "prm", "vss", 1, 2, why="1 uA to the string's PMOS diode"),
        mos("mr2", "nmos", "prm", "ib", "vss", "vss", 1, 2, why="lower half"),
        mos("mpr", "pmos", "pr", "pr", "vdd", "vdd", 8, 2, ng=2, why="PMOS diode 1 uA, weak inversion"),
        mos("mps", "pmos", f"t{CODES - 1}", "pr", "vdd", "vdd", 16, 2, ng=4,
            why="2 x diode: 2 uA into the string; top tap <= 0.6 V leaves it > 0.4 V"),
        cap("cf", f"t{CODES - 1}", "vss", 2e-12, "2 pF: string top, shunts the source's noise above ~300 kHz"),
        f"xbuf vdd vss vsel fb fb vtune ib tune_dac_buf $ gain {GAIN}",
        "* wire estimates",
        "cw1 vsel vss 10f $ wire estimate: tree output",
        "cw2 vtune vss 50f $ wire estimate: vtune to the channel",
    ]


def buffer_lines():
    fb = []
    nodes = ["out"] + [f"f{i}" for i in range(1, GAIN - 1)] + ["fbout", "vss"]
    for i in range(GAIN):
        fb.append(rppd05(f"rf{i}", nodes[i], nodes[i + 1], R_FB_UNIT,
                         f"feedback unit {R_FB_UNIT / 1e3:g}k: fbout = out / {GAIN}" if i == 0 else "matches"))
    return [
        f"* vtune buffer, gain {GAIN} (a subcircuit so that dac_loop can break its loop between fbout",
        "* and fbin): PMOS pair (input CM = tap <= 0.6 V) into an NMOS mirror, then an NMOS common",
        "* source with a PMOS load that reaches 1.05 V at 1.08 V (in triode there, gain ~1),",
        "* Miller compensated; the 5 to 10 pF on out is the second pole",
        ".subckt tune_dac_buf vdd vss inp fbin fbout out nb",
        mos("mnb1", "nmos", "pb", "nb", "pbm", "vss", 1, 2, why="1 uA from the DAC's ib diode (stacked like it)"),
        mos("mnb2", "nmos", "pbm", "nb", "vss", "vss", 1, 2, why="lower half"),
        mos("mpb", "pmos", "pb", "pb", "vdd", "vdd", 8, 2, ng=2, why="PMOS diode 1 uA"),
        mos("mpt", "pmos", "cs", "pb", "vdd", "vdd", 8, 2, ng=2, why="tail 1 uA: gm1 ~15 uS, UGF gm1 / Cc ~3 MHz"),
        mos("m1", "pmos", "a", "fbin", "cs", "cs", 8, 1, ng=2, why="pair, bulk at source (headroom), weak inversion"),
        mos("m2", "pmos", "o1", "inp", "cs", "cs", 8, 1, ng=2, why="matches m1; inp up -> o1 down -> out up"),
        mos("m3", "nmos", "a", "a", "vss", "vss", 2, 2, why="mirror diode"),
        mos("m4", "nmos", "o1", "a", "vss", "vss", 2, 2, why="mirror; o1 sits near one NMOS Vgs"),
        mos("m6", "nmos", "out", "o1", "vss", "vss", 8, 1, ng=2, why="second stage ~8 uA, gm ~200 uS: pole gm6 / CL"),
        mos("m7", "pmos", "out", "pb", "vdd", "vdd", 80, 2, ng=20,
            why="load 10 uA, weak inversion: ~6 uA left at 30 mV from vdd, m6 keeps gm"),
        rppd05("rz", "o1", "cz", 30e3, "nulling resistor ~ 1/gm6 .. (CL + Cc) / (gm6 Cc)"),
        cap("cc", "cz", "out", 0.7e-12, "Miller 0.7 pF: loop crossover gm1 / (2 pi Cc GAIN) ~1.5 MHz"),
    ] + fb + [
        cap("cff", "out", "fbout", 0.1e-12 * (GAIN - 1),
            "feed-forward across the upper feedback units: cancels the divider's pole on m1's gate"),
        "cw1 o1 vss 3f $ wire estimate",
        "cw2 a vss 3f $ wire estimate",
        "cw3 cs vss 3f $ wire estimate",
        "cw4 pb vss 3f $ wire estimate",
        "cw5 fbout vss 3f $ wire estimate",
        ".ends tune_dac_buf",
    ]


def main():
    here = Path(__file__).resolve().parent
    string, tap_v, total_l = string_lines()
    body = bias_lines() + string + tree_lines()
    buffer = buffer_lines()
    devices = sum(1 for line in body + buffer if line.startswith("x") and not line.startswith("xbuf"))
    header = [
        "* generated by spice/gen_tune_dac.py (do not edit by hand): 6-bit graded rppd string DAC,",
        f"* NMOS switch tree, buffer with gain {GAIN}",
        f"* code 0 -> {V_LO:.3f} V, code 63 -> {V_HI:.3f} V at tt; {devices} devices; "
        f"string {total_l:.0f} um of 1 um rppd",
        "* ports: d0..d5 code bits (0 / vdd, d0 the LSB); vtune the buffer's output (5 to 10 pF of",
        "* gates); ib 2 uA sourced into the pin",
        ".subckt tune_dac vdd vss d0 d1 d2 d3 d4 d5 vtune ib",
    ]
    text = "\n".join(header + body + [".ends tune_dac", ""] + buffer + [""])
    (here / "tune_dac.sp").write_text(text)


if __name__ == "__main__":
    main()
