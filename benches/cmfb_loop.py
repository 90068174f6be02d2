"""Phase margin of every common-mode loop: shaper node 1, shaper node 2, the replica's Cr and the
replica's input dummies (their shorted outputs on their own cmfb).

Each loop is broken at its cmfb's output: ctl stays on the cmfb (driving node) and the units' cmc
gates move to the load side of a Middlebrook probe. The shaper and replica netlists are read from
spice/ and rewired here, so the bench follows them. The shaper runs at the vtune that calibration
would reach at this corner; the replica integrates (int high, rst and chop low).
Figures: pm_deg (worst of the four), pm_node1_deg, pm_node2_deg, pm_replica_deg,
pm_replica_dummies_deg, and their unity-gain frequencies in MHz.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

from lugsail import loop, measure, ngspice, tuning

VTUNE_WINDOW = (0.50, 1.05)


def body(path, name):
    """The inside of subcircuit `name` in path, its lines and the node names of its .subckt line."""
    text = Path(path).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise ngspice.SimulationError(f"{path} holds no subcircuit {name}")
    return match.group(1).split(), match.group(2).splitlines()


def rewire(lines, unit_cell, ctl, load, ports):
    """Lines with every instance of unit_cell taking `load` where it took `ctl` (its cmc port), and
    every node named in ports (a subcircuit port) renamed to the bench's net; ctl None moves no cmc."""
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower().startswith(("x", "c")):
            fields = [ports.get(f, f) for f in fields]
            if unit_cell in [f.lower() for f in fields]:
                fields = [load if f == ctl else f for f in fields]
            line = " ".join(fields)
        out.append(line)
    return out


def shaper_setup(corner, vtune):
    """What surrounds the shaper's body in a loop bench: bias, vtune, the CSA's Cz and the detector."""
    return [corner.preamble(), tuning.bias_block({"ib_shaper"}), "vvss vss 0 0",
            f"vvt vtune 0 {vtune:.6f}", "vsub sub_en 0 {vdd}",
            "* the CSA's Cz from node 1+ to its output, an ac ground here", "xcz inp 0 cap_cmim w=65.3u l=65.3u",
            "cloadp outp 0 100f", "cloadn outn 0 100f"]


# The shaper's operating point from a settled transient: at ss_cold its first DC solution can be an
# unstable one, with node 1 at 0.16 or 0.42 V and node 1's cmfb control at a rail
SETTLE = 60e-6


def shaper_loop(corner, vtune, ctl):
    _, lines = body(corner.root / "spice/shaper.sp", "shaper")
    lines = rewire(lines, "transconductor", ctl, f"{ctl}_load", {"ib": "ib_shaper"})
    moved = sum(f"{ctl}_load" in line for line in lines)
    if moved == 0:
        raise ngspice.SimulationError(f"no unit of the shaper takes {ctl}")
    circuit = "\n".join([
        *shaper_setup(corner, vtune),
        "* shaper body, its units' cmc moved to the probe's load side", *lines,
        f"vbrk0 {ctl}_load {ctl} dc 0 ac {{av0}}", f"ibrk0 0 {ctl} dc 0 ac {{ai0}}"])
    return loop.margin(corner, circuit, f"cm_{ctl}", [(ctl, f"{ctl}_load", 1)], fstart=1.0, fstop=1e9,
                       settle=SETTLE)


def replica_loop(corner, vtune, ctl):
    """The replica's loop on ctl: Cr's cmfb (ctl) or the input dummies' cmfb on their shorted outputs (ctld)."""
    _, lines = body(corner.root / "spice/replica.sp", "replica")
    # the unit's inputs both at vcm2 and 10 MOhm across Cr hold the integrator's differential DC,
    # which would otherwise run to a rail; a differential resistor leaves the common mode alone
    lines = rewire(lines, "transconductor", ctl, f"{ctl}_load",
                   {"ib": "ib_replica", "vrefp": "vcm2", "vrefn": "vcm2"})
    moved = sum(f"{ctl}_load" in line for line in lines)
    if moved == 0:
        raise ngspice.SimulationError(f"no unit of the replica takes {ctl}")
    circuit = "\n".join([
        corner.preamble(stdcells=True), tuning.bias_block({"ib_replica"}), "vvss vss 0 0",
        f"vvt vtune 0 {vtune:.6f}", "vsub sub_en 0 {vdd}",
        "vrst rst 0 0", "vint int 0 {vdd}", "vchop chop 0 0", "rdiff outp outn 10meg",
        "* replica body, its units' cmc moved to the probe's load side", *lines,
        f"vbrk0 {ctl}_load {ctl} dc 0 ac {{av0}}", f"ibrk0 0 {ctl} dc 0 ac {{ai0}}"])
    return loop.margin(corner, circuit, f"cm_replica_{ctl}", [(ctl, f"{ctl}_load", 1)], fstart=1.0, fstop=1e9)


def main():
    corner = ngspice.Corner()
    vtune = tuning.target_vtune(corner, VTUNE_WINDOW)
    # each loop's figures as soon as it is measured, so a later loop's failure leaves the earlier ones read
    found = {}
    for key, measure_loop in (("node1", lambda: shaper_loop(corner, vtune, "ctl1")),
                              ("node2", lambda: shaper_loop(corner, vtune, "ctl2")),
                              ("replica", lambda: replica_loop(corner, vtune, "ctl")),
                              ("replica_dummies", lambda: replica_loop(corner, vtune, "ctld"))):
        pm, unity = found[key] = measure_loop()
        print(f"pm_{key}_deg = {pm:.2f}")
        print(f"ugf_{key}_mhz = {unity / 1e6:.4f}", flush=True)
    print(f"pm_deg = {min(pm for pm, _ in found.values()):.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"cmfb_loop: {error}", file=sys.stderr)
        sys.exit(1)
