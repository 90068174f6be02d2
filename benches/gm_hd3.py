"""HD3 of one unit transconductor at the vtune that calibration would reach at this corner.

0.4 Vpp differential at 1 MHz on the inputs, outputs held at vcm2 by 0 V sources, the output current
difference analysed by a coherent FFT over the last four periods. The inputs sit at vcm2, as at G12 and
G22, or with --inputs vcm1 at vcm1, as at the six G21 units (bench copies of either level).
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

from lugsail import measure, ngspice, tuning

VTUNE_WINDOW = (0.50, 1.05)
F0 = 1e6
AMPLITUDE = 0.2          # V peak, differential: 0.4 Vpp
INPUTS = ("vcm1", "vcm2")  # the levels that may bias the inputs


def hd3(corner, vtune, sub_en=True, name="gm_hd3_tran", amplitude=AMPLITUDE, inputs="vcm2"):
    """HD3 in dBc of the unit's output current at this vtune, for a differential peak amplitude in V,
    with the inputs' common mode at the level inputs names (vcm1 or vcm2)."""
    if inputs not in INPUTS:
        raise ngspice.SimulationError(f"inputs = {inputs}: expected vcm1 or vcm2")
    hold = inputs.replace("vcm", "hold")
    deck = "\n".join([
        "* unit HD3", corner.preamble(), tuning.bias_block({"ib_replica"}),
        *tuning.unit_lines(vtune, sub_en),
        "vop outp hold2 0", "von outn hold2 0",
        f"vip inp {hold} dc 0 sin(0 {amplitude / 2:g} {F0:g})",
        f"vin inn {hold} dc 0 sin(0 {-amplitude / 2:g} {F0:g})",
        ngspice.OPTIONS,
        ".save i(vop) i(von)",
        ".control", f"tran 2n {6 / F0:g} 0 2n",
        "let idiff = i(vop) - i(von)", f"wrdata {name}.txt idiff", ".endc", ".end"])
    ngspice.run(deck, corner.folder, name)
    time, (idiff,) = measure.read_wrdata(corner.folder / f"{name}.txt", 1)
    keep = time >= 2 / F0
    return measure.hd3_dbc(time[keep], idiff[keep], F0)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--inputs", choices=INPUTS, default="vcm2",
                        help="the level that biases the inputs")
    inputs = parser.parse_args(argv).inputs
    corner = ngspice.Corner()

    # the amplitude sweep's parameters (make hd3-sweep: --at vpp=...,sub_en=...)
    vpp = os.environ.get("SIGNOFF_VPP")
    amplitude = float(vpp) / 2 if vpp else AMPLITUDE
    if not 0 < amplitude < 0.5:
        raise ngspice.SimulationError(f"vpp = {vpp}: expected 0 to 1 V")
    level = float(os.environ.get("SIGNOFF_SUB_EN", "1"))
    if level not in (0.0, 1.0):
        raise ngspice.SimulationError(f"sub_en = {level:g}: expected 0 or 1")
    sub_en = level == 1.0

    vtune = tuning.target_vtune(corner, VTUNE_WINDOW, sub_en=sub_en)
    name = "gm_hd3_tran" if inputs == "vcm2" else f"gm_hd3_tran_{inputs}"
    print(f"hd3_dbc = {hd3(corner, vtune, sub_en, name, amplitude, inputs):.2f}")
    print(f"hd3_vtune_v = {vtune:.4f}")
    if vpp or "SIGNOFF_SUB_EN" in os.environ:
        print(f"hd3_vpp = {2 * amplitude:.3f}")
        print(f"hd3_sub_en = {int(sub_en)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"gm_hd3: {error}", file=sys.stderr)
        sys.exit(1)
