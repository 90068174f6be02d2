"""Tables of the crossings run: each bench's figures at every crossing, read from build/crossings/CORNER.log.

`make crossings` writes one log a crossing; `python3 -m lugsail.crossings` prints a markdown table a bench
(the figures named in FIGURES), and fails if a crossing's log or a figure is missing.
"""

import re
import sys
from pathlib import Path

CROSSINGS = ["x_ff_hot_low", "x_ss_bcs", "x_ff_wcs", "x_sf_hot_low", "x_fs_hot_low", "x_sf_cold_high",
             "x_fs_cold_high"]

FIGURES = {
    "csa_loop": ["pm_deg", "out_minus_node1_v", "mz_ratio_error_pct", "reset_pole_krad"],
    "csa_gain": ["a0_db", "a0_top_db"],
    "servo_loop": ["pm_deg", "servo_offset_mv"],
    "dac_loop": ["pm_deg", "vtune_min_v", "vtune_max_v", "settle_big_ns"],
    "cmp_offset": ["offset_mv"],
    "startup": ["bias_error_pct"],
    "gm_unit": ["gm_range_low_pct", "gm_range_high_pct", "gm_step_pct", "unit_noise_factor_30k",
                "gm_cm_pct_per_100mv", "branch_i_over_gu_v"],
    "gm_hd3": ["hd3_dbc"],
    "cmfb_loop": ["pm_deg"],
}

LINE = re.compile(r"^(\w+) (x_\w+): (.*)$")


class CrossingsError(Exception):
    pass


def read_log(text):
    """{bench: {figure: value}} from one crossing's log: every 'bench corner: a=1, b=2' line."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        bench, _, rest = match.groups()
        figures = {}
        for item in rest.split(", "):
            if "=" not in item:
                raise CrossingsError(f"unparsed figure {item!r} in {line!r}")
            name, value = item.split("=", 1)
            figures[name] = value
        found[bench] = figures
    return found


def tables(folder, benches=None):
    logs = {}
    for corner in CROSSINGS:
        path = Path(folder) / f"{corner}.log"
        if not path.is_file():
            raise CrossingsError(f"no log for {corner}: {path}")
        logs[corner] = read_log(path.read_text())
    out = []
    for bench in benches or FIGURES:
        out += [f"### {bench}", "", "| figure | " + " | ".join(CROSSINGS) + " |",
                "|---|" + "---|" * len(CROSSINGS)]
        for figure in FIGURES[bench]:
            cells = []
            for corner in CROSSINGS:
                value = logs[corner].get(bench, {}).get(figure)
                if value is None:
                    raise CrossingsError(f"{bench} printed no {figure} at {corner}")
                cells.append(value)
            out.append(f"| {figure} | " + " | ".join(cells) + " |")
        out.append("")
    return "\n".join(out)


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/crossings"
    benches = argv[2:] or None
    try:
        print(tables(folder, benches))
    except (CrossingsError, KeyError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
