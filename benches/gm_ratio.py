"""The replica's 2 Gu / Cr against the shaper's w0 at this corner (and sample): the gm_ratio deck
(benches/gm_ratio.sp, its measurement and known answer), its operating point found once by the deck's
20 us transient and given to each of its analyses as a .nodeset (benches/model_blocks.py).

Figures: ratio_error_pct, with w0_rad_s, k_rad_s, cr_farad and the known answer's known_shift_pct and
known_reading_pct.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

from lugsail import ngspice

import model_blocks as blocks


def main():
    figures = blocks.gm_ratio_figures(ngspice.Corner())
    for name in blocks.GM_RATIO_FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, OSError) as error:
        print(f"gm_ratio: {error}", file=sys.stderr)
        sys.exit(1)
