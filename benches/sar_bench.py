"""The search's self-checking Icarus bench, its comparator answering from the channel model's replica."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the lugsail package at the root

import os

from lugsail import logic


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", logic.ROOT / "build" / "sar_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    built = logic.cases()
    table = folder / "sar_cases.hex"
    logic.write_table(built, table)
    log = logic.icarus(logic.ROOT / "tb" / "sar_bench.sv", folder,
                       [f"+cases={table.resolve()}", f"+count={len(built)}"])
    failures = logic.count(log, "failures")
    if logic.checked(log, "cases") != len(built):
        raise logic.BenchError(f"the bench checked {logic.checked(log, 'cases')} of {len(built)} cases")
    print("\n".join(logic.bench_lines(log, [case.name for case in built])))
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (logic.BenchError, OSError) as error:
        print(f"sar_bench: {error}", file=sys.stderr)
        sys.exit(1)
