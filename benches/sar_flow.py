"""The search through the stock flow, timed at the slow and fast corners: sar_flow.py [RUN]"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

import os
import subprocess

from lugsail import flow_reports
from lugsail.flow_reports import FlowReportError

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
THREADS = 2  # the machine's share

# Liberty, and the flow's extraction rules scaled 11% up at the slow corner and down at the fast one
STDCELL_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNERS = {
    "slow": (STDCELL_LIB / "sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": (STDCELL_LIB / "sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


def run(command, log, env):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowReportError(f"{command[0]} exited {done.returncode}; see {log}")


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    run_dir = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build/sar_flow"))
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")  # abc hangs under a long TMPDIR

    # Stock flow, every result in the run folder
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={run_dir}", f"NUM_CORES={THREADS}", "FLOW_VARIANT=base"], run_dir / "flow.log", env)
    design = "ihp-sg13g2/sar/base"
    results, reports, logs = (run_dir / kind / design for kind in ("results", "reports", "logs"))
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowReportError(f"the flow left no {odb}")

    failed = []
    setup, hold = [], []
    for corner, (liberty, rc_scale) in CORNERS.items():
        log = run_dir / f"timing_{corner}.log"
        corner_env = dict(env, ODB=str(odb), LIBERTY=str(liberty), SDC=str(FLOW / "sar.sdc"),
                          RC_RULES=str(flow_home / "platforms/ihp-sg13g2/rcx_patterns.rules"),
                          RC_SCALE=str(rc_scale), SPEF=str(run_dir / f"6_final_{corner}.spef"))
        try:
            run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "timing.tcl")],
                log, corner_env)
            text = flow_reports.read(log)
            corner_setup = flow_reports.worst_slack(text, "max")
            corner_hold = flow_reports.worst_slack(text, "min")
        except FlowReportError as error:
            failed.append(f"{corner}: {error}")
            continue
        print(f"# {corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", flush=True)
        setup.append(corner_setup)
        hold.append(corner_hold)

    if len(setup) == len(CORNERS):
        print(f"setup_slack_ns = {flow_reports.worst(setup):.4f}")
        print(f"hold_slack_ns = {flow_reports.worst(hold):.4f}")

    try:
        violations = flow_reports.route_violations(flow_reports.read(reports / "5_route_drc.rpt"),
                                                   flow_reports.read(logs / "5_2_route.log"))
        print(f"route_violations = {violations}")
    except FlowReportError as error:
        failed.append(f"routing: {error}")

    for reason in failed:
        print(f"sar_flow: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowReportError, OSError) as error:
        sys.exit(f"sar_flow: {error}")
