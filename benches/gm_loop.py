"""Phase margin of the loop that the unit transconductors form: the shaper's two integrators.

G21 carries node 1 to node 2, G22 damps node 2 and G12 returns node 2 to node 1 with its outputs
crossed. The loop is broken differentially at G12's outputs (a Middlebrook probe on each side, driven
in opposite phase), so the units' own excess phase and the real node loads are in the figure. The
unit has no local loop of its own (its level shifter is open), so this is the loop its phase shows in.
An ideal two-integrator loop with Q = 0.5 has a margin of about 76 deg.
Figures: pm_deg, ugf_mhz, at the vtune that calibration would reach at this corner.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

from lugsail import loop, measure, ngspice, tuning

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cmfb_loop import SETTLE, VTUNE_WINDOW, body, rewire, shaper_setup  # noqa: E402


def main():
    corner = ngspice.Corner()
    vtune = tuning.target_vtune(corner, VTUNE_WINDOW)
    _, lines = body(corner.root / "spice/shaper.sp", "shaper")
    out = []
    found = 0
    for line in rewire(lines, "transconductor", None, None, {"ib": "ib_shaper"}):
        fields = line.split()
        if fields and fields[0].lower() == "xg12":
            # ports: vdd vss inp inn outp outn ...: G12's outputs (to node 1) move to the probe's drive side
            fields[5], fields[6] = "brk_" + fields[5], "brk_" + fields[6]
            line = " ".join(fields)
            found += 1
        out.append(line)
    if found != 1:
        raise ngspice.SimulationError("spice/shaper.sp holds no single instance xg12")
    g12 = next(l for l in out if l.lower().startswith("xg12")).split()
    drive_p, drive_n = g12[5], g12[6]
    load_p, load_n = drive_p[4:], drive_n[4:]
    circuit = "\n".join([
        *shaper_setup(corner, vtune), *out,
        f"vbrk0 {load_p} {drive_p} dc 0 ac {{av0}}", f"ibrk0 0 {drive_p} dc 0 ac {{ai0}}",
        f"vbrk1 {load_n} {drive_n} dc 0 ac {{av1}}", f"ibrk1 0 {drive_n} dc 0 ac {{ai1}}"])
    pm, unity = loop.margin(corner, circuit, "gm_loop", [(drive_p, load_p, 1), (drive_n, load_n, -1)],
                            fstart=1e2, fstop=1e9, settle=SETTLE)
    print(f"pm_deg = {pm:.2f}")
    print(f"ugf_mhz = {unity / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"gm_loop: {error}", file=sys.stderr)
        sys.exit(1)
