"""HD3 of one unit transconductor at the vtune that calibration would reach at this corner.

0.4 Vpp differential at 1 MHz on the inputs (common mode vcm2), outputs held at vcm2 by 0 V sources,
the output current difference analysed by a coherent FFT over the last four periods.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

from lugsail import measure, ngspice, tuning

VTUNE_WINDOW = (0.50, 1.05)
F0 = 1e6
AMPLITUDE = 0.2          # V peak, differential: 0.4 Vpp


def hd3(corner, vtune, sub_en=True, name="gm_hd3_tran", amplitude=AMPLITUDE):
    """HD3 in dBc of the unit's output current at this vtune, for a differential peak amplitude in V."""
    deck = "\n".join([
        "* unit HD3", corner.preamble(), tuning.bias_block({"ib_replica"}),
        *tuning.unit_lines(vtune, sub_en),
        "vop outp hold2 0", "von outn hold2 0",
        f"vip inp hold2 dc 0 sin(0 {amplitude / 2:g} {F0:g})",
        f"vin inn hold2 dc 0 sin(0 {-amplitude / 2:g} {F0:g})",
        ngspice.OPTIONS,
        ".save i(vop) i(von)",
        ".control", f"tran 2n {6 / F0:g} 0 2n",
        "let idiff = i(vop) - i(von)", f"wrdata {name}.txt idiff", ".endc", ".end"])
    ngspice.run(deck, corner.folder, name)
    time, (idiff,) = measure.read_wrdata(corner.folder / f"{name}.txt", 1)
    keep = time >= 2 / F0
    return measure.hd3_dbc(time[keep], idiff[keep], F0)


def main():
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
    print(f"hd3_dbc = {hd3(corner, vtune, sub_en=sub_en, amplitude=amplitude):.2f}")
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
