"""The unit's triode-drain common-mode loop: a kick's response that must die away, and its phase margin.

The loop: xcc and xcr on the xtac tail, the xmcd and xmcu mirror, cu on the gates of xsup, xsun and
xsur, and the replica chain (xur, then xhr) from xsur back to xcr's gate. It runs on gm_hd3's harness:
the bias block from the 10 uA reference, the unit and its cmfb on ib_replica, the outputs held at vcm2
by 0 V sources, vtune where calibration would put it at this corner. The inputs sit at vcm1 (the six
G21 units) and then at vcm2 (G12, G22), each a bench copy of the level.

1. Kick: 20 mV of common mode on both inputs for 20 ns at 1 us, then back, so the loop is left at the
   operating point under test; 2 ns steps to 31 us. What swings 19 to 29 us after it in the output
   common-mode current, i(vop) + i(von), a parabola taken off, is given as a share of that current's
   swing in the first 2 us (measure.ring_left): a loop that settles leaves nearly nothing, a limit
   cycle about its whole swing. cu's swing in the late window is printed.
2. Phase margin: a Middlebrook probe at xcr's gate (the net on it drives, xcr's gate is the load), in
   a copy of the unit's netlist (schematic or extracted) with that one gate moved.

Figures, for L = vcm1 and vcm2: ring_L_pct, cu_late_L_mv, pm_L_deg, ugf_L_mhz.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

from lugsail import loop, measure, ngspice, tuning

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cmfb_loop import body  # noqa: E402
from gm_hd3 import VTUNE_WINDOW  # noqa: E402  (the unit at gm_hd3's vtune)

LEVELS = ("vcm1", "vcm2")
KICK_AT, KICK_V, KICK_WIDTH, KICK_EDGE = 1e-6, 0.02, 20e-9, 2e-9
EARLY, LATE = (0.0, 2e-6), (19e-6, 29e-6)  # after the kick
STOP = 31e-6

# xcr, the amplifier's input on the replica side, by its drain and source in the unit (schematic or
# extracted): its gate is where the loop is broken
XCR_DRAIN, XCR_SOURCE = "cd", "ec"


def harness(vtune, inputs):
    """The unit's surroundings but for its own instance line: bias, cmfb, sub_en, vtune, held outputs."""
    lines = tuning.unit_lines(vtune)
    if not lines[0].startswith("xgm "):
        raise ngspice.SimulationError("tuning.unit_lines no longer starts with the unit's instance xgm")
    return lines[0], [tuning.bias_block({"ib_replica"}), *lines[1:], "vop outp hold2 0", "von outn hold2 0",
                      f"* inputs at a copy of {inputs}"]


def kick(corner, vtune, inputs):
    """(ring share, cu's late swing in V) after the common-mode kick with the inputs at this level."""
    unit, lines = harness(vtune, inputs)
    hold = inputs.replace("vcm", "hold")
    name = f"cm_kick_{inputs}"
    deck = "\n".join([
        "* unit triode-drain CM loop, input CM kick", corner.preamble(), unit, *lines,
        # a source on each input, as gm_hd3's (the two in series with one kick source leave KLU's
        # first time point singular)
        *(f"v{pin} {pin} {hold} dc 0 pwl(0 0 {KICK_AT:g} 0 {KICK_AT + KICK_EDGE:g} {KICK_V:g} "
          f"{KICK_AT + KICK_EDGE + KICK_WIDTH:g} {KICK_V:g} {KICK_AT + 2 * KICK_EDGE + KICK_WIDTH:g} 0)"
          for pin in ("inp", "inn")), ngspice.OPTIONS,
        ".save i(vop) i(von) v(xgm.cu)",
        ".control", f"tran 2n {STOP:g} 0 2n",
        "let icm = i(vop) + i(von)", f"wrdata {name}.txt icm v(xgm.cu)", ".endc", ".end"])
    ngspice.run(deck, corner.folder, name)
    time, (icm, cu) = measure.read_wrdata(corner.folder / f"{name}.txt", 2)
    share = measure.ring_left(time, icm, KICK_AT, EARLY, LATE)
    late = (time >= KICK_AT + LATE[0]) & (time <= KICK_AT + LATE[1])
    return share, float(np.ptp(cu[late]))


def broken_unit(netlist):
    """The unit's subcircuit as transconductor_cmbrk, with xcr's gate net and xcr's gate itself (cm_load
    inside) as two more ports."""
    ports, lines = body(netlist, "transconductor")
    out, gates = [], []
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[1] == XCR_DRAIN and fields[3] == XCR_SOURCE:
            gates.append(fields[2])
            fields[2] = "cm_load_inside"
            line = " ".join(fields)
        out.append(line)
    if len(gates) != 1:
        raise ngspice.SimulationError(f"{netlist}: {len(gates)} devices from {XCR_DRAIN} to {XCR_SOURCE}, "
                                      "expected xcr alone")
    return [f".subckt transconductor_cmbrk {' '.join(ports)} {gates[0]} cm_load_inside", *out,
            ".ends transconductor_cmbrk"]


def margin(corner, vtune, inputs):
    """(phase margin in deg, unity-gain frequency in Hz) of the loop with the inputs at this level."""
    unit, lines = harness(vtune, inputs)
    hold = inputs.replace("vcm", "hold")
    fields = unit.split()
    if fields[-1] != "transconductor":
        raise ngspice.SimulationError("the unit's instance line does not end in its cell")
    unit = " ".join([*fields[:-1], "cm_drive", "cm_load", "transconductor_cmbrk"])
    circuit = "\n".join([
        corner.preamble(), *broken_unit(corner.netlist), unit, *lines,
        f"vip inp {hold} 0", f"vin inn {hold} 0",
        "vbrk0 cm_load cm_drive dc 0 ac {av0}", "ibrk0 0 cm_drive dc 0 ac {ai0}"])
    return loop.margin(corner, circuit, f"cm_loop_{inputs}", [("cm_drive", "cm_load", 1)],
                       fstart=1e2, fstop=1e9)


def main():
    corner = ngspice.Corner()
    vtune = tuning.target_vtune(corner, VTUNE_WINDOW)
    print(f"cm_vtune_v = {vtune:.4f}")
    for inputs in LEVELS:
        share, cu = kick(corner, vtune, inputs)
        print(f"ring_{inputs}_pct = {100 * share:.3f}")
        print(f"cu_late_{inputs}_mv = {1e3 * cu:.3f}", flush=True)
    for inputs in LEVELS:
        pm, unity = margin(corner, vtune, inputs)
        print(f"pm_{inputs}_deg = {pm:.2f}")
        print(f"ugf_{inputs}_mhz = {unity / 1e6:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"unit_cm_loop: {error}", file=sys.stderr)
        sys.exit(1)
